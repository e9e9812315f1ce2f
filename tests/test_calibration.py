import numpy as np
import pytest

from dootick import calibration, logic_bench, model

F_HIGH = 0.6     # GHz
F_LOW = 0.008
TC = 0.2         # ns


def ideal(f_high=F_HIGH, **keywords):
    return logic_bench.ideal_parameters(f_high, F_LOW, **keywords)


def straight_gain(f_high=F_HIGH):
    return 1 / (30 * (f_high - F_LOW) * TC)


# IDEAL G

def test_straight_transfer_gives_one_over_cell_times_slope():
    gain, left = calibration.ideal_gain(ideal(stop_offset_ns=0.03, code_setup_ns=0.0325))
    assert gain == pytest.approx(straight_gain(), rel=1e-4)
    assert left < 1e-3


def test_ideal_gain_halves_when_the_slope_doubles():
    gain, _ = calibration.ideal_gain(ideal(2 * F_HIGH - F_LOW))
    assert gain == pytest.approx(straight_gain() / 2, rel=1e-4)


def test_bent_transfer_takes_the_operating_slope_not_the_chord():
    # slope 18 counts/ns up to 2 Tc, where every normal residue lies, and 27 above it, which only the
    # forced tap 4 (3 Tc) reaches: ideal 1 / (0.2 x 18), chord 2 / (a(3 Tc) - a(Tc)) = 2 / (3.6 + 5.4)
    parameters = ideal()
    intervals = [0.1, 0.4, 0.64]
    advances = [3.0, 3.0 + 18 * 0.3, 3.0 + 18 * 0.3 + 27 * 0.24]
    parameters.transfer_ns, parameters.transfer_width_ns, parameters.transfer_advance = (
        intervals, list(intervals), advances)
    gain, _ = calibration.ideal_gain(parameters)
    assert gain == pytest.approx(1 / (TC * 18), rel=1e-4)
    assert calibration.chord_gain(parameters) == pytest.approx(2 / 9.0, rel=1e-4)


def test_falling_transfer_has_no_ideal_gain():
    parameters = ideal()
    parameters.transfer_advance = parameters.transfer_advance[::-1]
    with pytest.raises(model.ModelError):
        calibration.ideal_gain(parameters)


def test_error_is_the_distance_either_way():
    assert calibration.error_pct(1.01, 1.0) == pytest.approx(1.0)
    assert calibration.error_pct(0.99, 1.0) == pytest.approx(1.0)
    assert calibration.error_pct(0.2, 0.25) == pytest.approx(20.0)


def test_line_cell_is_the_tap_slope():
    parameters = ideal()
    parameters.taps_ns = [0.01 + 0.201 * k for k in range(1, 11)]
    assert calibration.line_cell_ns(parameters) == pytest.approx(0.201)


# CALIBRATION IN THE MODEL

def test_calibration_finds_the_straight_gain_within_1024_cycles(tmp_path):
    parameters = ideal(spread=0.05)
    result = calibration.calibrate(parameters, tmp_path)
    assert not result.cal_fail
    assert result.cycles <= 1024
    assert result.cycles_from_reset == result.cycles
    # 256 shaped samples at each tap: S4 - S2 is right to two counts in about 1800
    assert result.g == pytest.approx(straight_gain(), rel=0.003)
    assert result.n2 == pytest.approx(30 * (F_HIGH * TC + F_LOW * (5.0 - TC)), abs=0.02)
    assert result.g == pytest.approx(2 * 256 / (result.sum_tap4 - result.sum_tap2), abs=1 / 65536)


def test_failed_calibration_prints_no_error(tmp_path, capsys):
    parameters = ideal(0.2)
    result = calibration.calibrate(parameters, tmp_path)
    assert result.cal_fail
    with pytest.raises(model.ModelError):
        calibration.report(parameters, result)
    assert "g_err_pct" not in capsys.readouterr().out


def test_bench_prints_its_figures(tmp_path, capsys):
    path = ideal().write(tmp_path / "ideal.par")
    calibration.main(["--parameters", str(path), "--workdir", str(tmp_path / "run")])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["g_err_pct"]) < 0.3
    assert float(figures["g_ideal_cells_per_count"]) == pytest.approx(straight_gain(), rel=1e-4)
    assert int(figures["cycles"]) <= 1024


def test_garbled_parameter_file_fails(tmp_path):
    path = ideal().write(tmp_path / "ideal.par")
    path.write_text(path.read_text().replace("f_low", "f_lo"))
    with pytest.raises(model.ModelError):
        calibration.main(["--parameters", str(path), "--workdir", str(tmp_path / "run")])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        calibration.main(["--parameters", str(tmp_path / "none.par"), "--workdir", str(tmp_path / "run")])


def test_stop_outside_the_transfer_table_fails():
    parameters = ideal()
    rows = len(parameters.transfer_advance)
    parameters.transfer_ns = parameters.transfer_width_ns = list(np.linspace(0.25, 0.64, rows))
    with pytest.raises(model.ModelError):
        calibration.ideal_gain(parameters)
