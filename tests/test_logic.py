import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dootick import logic
from dootick.measure import CaptureError, parse_capture, ring_advances

ROOT = Path(__file__).resolve().parent.parent
TC = 200.0      # ps
TS = 5000.0     # ps
F_HIGH = 500e6
F_LOW = 5e6
GAIN = 30 * (F_HIGH - F_LOW) * TC * 1e-12   # counts per cell
N2 = 30 * F_LOW * TS * 1e-12 + GAIN

def ring_state(transitions):
    return sum((((transitions + 14 - i) // 15) % 2) << i for i in range(15))


def ideal_capture(path, intervals, residues=None, phase=0.37, missing=()):
    """Ideal converter records: line j holds code(j) and the ring advance of sample j - 1.

    A sample listed in missing has no Stop: code, over and hit keep their last values.
    """
    states = [ring_state(int(np.floor(phase)))] * 2
    lines = []
    code, over, hit = 0, False, 0
    for index, x in enumerate(intervals):
        n = min(int(np.floor(x / TC)), 8)
        residue = 0.0 if x >= 9 * TC else (n + 2) * TC - x
        if index in missing:
            residue = 0.0
        else:
            code, over, hit = (1 << n) - 1, x >= 9 * TC, hit ^ 1
        if residues is not None:
            residue = residues[index]
        lines.append(f"{4.0 + 5.0 * index:.3f} {code:08b} {int(over)} {hit} "
                     f"{states[-1] ^ states[-2]:015b}")
        phase += 30 * (F_LOW * TS + (F_HIGH - F_LOW) * residue) * 1e-12
        states.append(ring_state(int(np.floor(phase))))
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_dout(capture, g_raw, n2_raw):
    offset = (g_raw * n2_raw + 128) >> 8
    dout = np.zeros(len(capture))
    for index in range(len(capture) - 1):
        level = ((capture.ones[index] + 1) << 16) + offset - g_raw * capture.counts[index + 1]
        dout[index] = min(max((level + 128) >> 8, 0), 4095) / 256
    return dout


def test_logic_bench(tmp_path):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "rtl/dootick_logic.sv",
                    "rtl/tb/dootick_logic_tb.sv"], cwd=ROOT, check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, capture_output=True,
                            text=True, timeout=120, check=True)
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.M))
    assert set(figures) == {"failures", "unknown_outputs"}, result.stdout[-2000:]
    assert int(figures["failures"]) == 0, result.stdout[-2000:]
    assert int(figures["unknown_outputs"]) == 0, result.stdout[-2000:]


def test_converter_known_answer(tmp_path):
    intervals = [560.0, 585.0, 610.0, 635.0, 610.0, 585.0, 2050.0, 1390.0, 1410.0, 90.0] * 3
    path = ideal_capture(tmp_path / "steps.txt", intervals)
    capture = parse_capture(path, 0, 13, records=len(intervals))
    g = logic.g_raw(1 / GAIN) / logic.G_ONE
    n2 = logic.n2_raw(N2) / logic.N2_ONE
    result = logic.run_converter(path, g, n2, work=tmp_path / "work")

    expected = expected_dout(capture, logic.g_raw(g), logic.n2_raw(n2))
    valid_expected = ~capture.over
    valid_expected[-1] = False
    np.testing.assert_array_equal(result.valid, valid_expected)
    np.testing.assert_array_equal(result.dout[result.valid], expected[result.valid])
    error = result.dout[result.valid] - np.array(intervals)[result.valid] / TC
    assert np.max(np.abs(error)) < 0.35


def test_converter_average(tmp_path):
    paths = [ideal_capture(tmp_path / f"static_{x:.0f}.txt", [x] * 17) for x in (100.0, 1500.0)]
    results = logic.run_converter(paths, 1 / GAIN, N2, work=tmp_path / "work")
    assert len(results) == 2
    for x, result in zip((100.0, 1500.0), results):
        assert result.valid.sum() == 16
        assert abs(result.dout[result.valid].mean() - x / TC) < 0.05


def test_calibration_known_answer(tmp_path):
    samples, settle = 16, 3
    length = settle + samples + 4
    # unsettled records at the start and a long tail make a shifted window visible
    residues2 = [0.0] * settle + [TC] * samples + [6 * TC] * 4
    residues4 = [0.0] * settle + [3 * TC] * samples + [0.0] * 4
    tap2 = parse_capture(ideal_capture(tmp_path / "tap2.txt", [TC] * length, residues2), 0, 29)
    tap4 = parse_capture(ideal_capture(tmp_path / "tap4.txt", [TC] * length, residues4), 0, 29)
    result = logic.run_calibration(tap2, tap4, samples=samples, settle=settle,
                                   work=tmp_path / "work")

    sum2 = tap2.counts[settle + 1:settle + samples + 1].sum()
    sum4 = tap4.counts[settle + 1:settle + samples + 1].sum()
    difference = sum4 - sum2
    assert not result.cal_fail
    assert result.g_raw == (2 * samples * 65536 + difference // 2) // difference
    assert result.n2_raw == sum2 * 256 // samples
    assert result.g == result.g_raw / 65536
    assert abs(result.g * GAIN - 1) < 0.05
    assert abs(result.n2 - N2) < 0.1


def test_calibration_reads_long_tap4_advances(tmp_path):
    # tap 2 advances about 9.7 transitions and tap 4 about 21.5, past the fold at 15
    samples, settle = 16, 3
    length = settle + samples + 4
    paths = [ideal_capture(tmp_path / f"tap{tap}.txt", [TC] * length, [residue] * length)
             for tap, residue in ((2, 3 * TC), (4, 7 * TC))]
    tap2 = parse_capture(paths[0], 0, 29, long_allowed=False)
    tap4 = parse_capture(paths[1], 0, 29, long_allowed=True)
    result = logic.run_calibration(*paths, samples=samples, settle=settle, work=tmp_path / "work")

    window = slice(settle + 1, settle + samples + 1)
    sum2, sum4 = tap2.counts[window].sum(), tap4.counts[window].sum()
    assert tap4.counts[window].min() >= 21
    assert not result.cal_fail
    assert result.g_raw == (2 * samples * 65536 + (sum4 - sum2) // 2) // (sum4 - sum2)
    assert result.n2_raw == sum2 * 256 // samples


def test_calibration_flags_weak_ring(tmp_path):
    residues2 = [TC] * 20
    residues4 = [1.2 * TC] * 20
    tap2 = ideal_capture(tmp_path / "tap2.txt", [TC] * 20, residues2)
    tap4 = ideal_capture(tmp_path / "tap4.txt", [TC] * 20, residues4)
    result = logic.run_calibration(tap2, tap4, samples=16, settle=0, work=tmp_path / "work")
    assert result.cal_fail
    assert result.g_raw == 0


def test_short_calibration_capture_fails(tmp_path):
    tap = ideal_capture(tmp_path / "tap.txt", [TC] * 10)
    with pytest.raises(ValueError):
        logic.run_calibration(tap, tap, samples=16, settle=0, work=tmp_path / "work")


def test_garbled_capture_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("4.000 00000111 0 00000001110000\n")
    with pytest.raises(CaptureError):
        logic.run_converter(path, 1 / GAIN, N2, work=tmp_path / "work")


def test_unknown_output_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("x 0 0 0 0 0 0 0 0\n")
    with pytest.raises(logic.LogicError):
        logic._read_outputs(path)


def test_missing_stop_holds_valid_low(tmp_path):
    intervals = [700.0, 300.0, 300.0, 1100.0, 1100.0, 500.0, 500.0]
    path = ideal_capture(tmp_path / "missing.txt", intervals, missing=(2, 4))
    result = logic.run_converter(path, 1 / GAIN, N2, work=tmp_path / "work")
    assert list(result.valid) == [True, True, False, True, False, True, False]
    assert abs(result.dout[5] - 2.5) < 0.35


def random_arcs(count, seed):
    """ph_x of a ring advancing 1 to 28 transitions a sample, with bubbles and stray records."""
    rng = np.random.default_rng(seed)
    transitions = 0
    state = 0
    phases = []
    for _ in range(count):
        transitions += int(rng.integers(1, 29))
        sampled = ring_state(transitions)
        if rng.random() < 0.2:
            sampled ^= 1 << ((transitions - 1) % 15) | 1 << (transitions % 15)
        if rng.random() < 0.05:
            sampled ^= int(rng.integers(1, 1 << 15))
        phases.append(sampled ^ state)
        state = sampled
    return phases


# coefficients of a ring whose count reaches 28 at the top of the range, where long readings are allowed
FAST_GAIN = 30 * (2.2e9 - F_LOW) * TC * 1e-12
FAST_N2 = 30 * F_LOW * TS * 1e-12 + FAST_GAIN


@pytest.mark.parametrize("g, n2, long_allowed", [(1 / FAST_GAIN, FAST_N2, True), (1 / GAIN, N2, False)])
def test_logic_decodes_arcs_as_the_parser(tmp_path, g, n2, long_allowed):
    assert logic.long_advances(g, n2) == long_allowed
    phases = random_arcs(600, seed=3)
    path = tmp_path / "arcs.txt"
    path.write_text("".join(f"{4.0 + 5.0 * k:.3f} 00000011 0 {k % 2} {ph:015b}\n"
                            for k, ph in enumerate(phases)))
    result = logic.run_converter(path, g, n2, work=tmp_path / "work")
    counts, locked = ring_advances(phases, long_allowed)
    assert (~locked).sum() > 20
    assert counts.max() >= 26 if long_allowed else counts.max() == 15
    np.testing.assert_array_equal(result.counts, counts)
    np.testing.assert_array_equal(result.locked, locked)


@pytest.mark.parametrize("n2_counts, long_allowed", [(6.0, False), (9.99, False), (10.0, True), (12.0, True)])
def test_long_readings_follow_the_top_count(n2_counts, long_allowed):
    # G = 0.25 cells per count puts the top of the range 4 counts above N2, against 14
    assert logic.long_advances(0.25, n2_counts) == long_allowed
