import numpy as np
import pytest

from dootick import model
from dootick.static import INTERVALS_NS

F_HIGH = 0.476   # GHz
F_LOW = 0.007
TC = 0.2         # ns


def ideal(stop_offset=0.0, stages=None, transfer=None):
    intervals, advances = transfer or model.linear_transfer(F_HIGH, F_LOW)
    stages = stages or [1 / (30 * F_HIGH)] * 15
    return model.Parameters([TC * k for k in range(1, 11)], stop_offset, TC, F_LOW, stages, intervals, advances)


# CODES

def test_ideal_codes_lie_on_the_line(tmp_path):
    codes, calibration = model.convert(ideal(), INTERVALS_NS, work=tmp_path)
    assert not calibration.cal_fail
    # one count of shaped error over 16 samples is G / 16 = 0.022 cell
    assert np.max(np.abs(codes - np.array(INTERVALS_NS) / TC)) < 0.03


def test_stop_offset_moves_every_code_up(tmp_path):
    reference, calibration = model.convert(ideal(), INTERVALS_NS, work=tmp_path)
    later, _ = model.convert(ideal(stop_offset=0.04), INTERVALS_NS, calibration.g, calibration.n2,
                             work=tmp_path, name="later")
    assert np.allclose(later - reference, 0.2, atol=0.05)


def test_gain_follows_the_transfer_slope(tmp_path):
    _, calibration = model.convert(ideal(), INTERVALS_NS[:1], work=tmp_path)
    assert calibration.g == pytest.approx(1 / (30 * (F_HIGH - F_LOW) * TC), rel=0.01)
    slower = model.linear_transfer(0.75 * F_HIGH, F_LOW)
    _, slow = model.convert(ideal(transfer=slower), INTERVALS_NS[:1], work=tmp_path, name="slow")
    assert slow.g == pytest.approx(calibration.g * (F_HIGH - F_LOW) / (0.75 * F_HIGH - F_LOW), rel=0.01)


# RING

def test_advance_past_half_a_cycle_is_decoded(tmp_path):
    # the tap-4 advance is near 20 transitions, where a popcount of ph_x would fold
    fast = 1.0
    table = model.linear_transfer(fast, F_LOW)
    assert max(table[1]) > 18
    codes, calibration = model.convert(ideal(stages=[1 / (30 * fast)] * 15, transfer=table), INTERVALS_NS,
                                       work=tmp_path)
    assert calibration.g == pytest.approx(1 / (30 * (fast - F_LOW) * TC), rel=0.01)
    assert np.max(np.abs(codes - np.array(INTERVALS_NS) / TC)) < 0.03


def test_known_transfer_gives_its_mean_advance(tmp_path):
    # 0.55 ns gives boundary 2 and selects tap 4 (0.8 ns), so the interval is 0.25 ns and the advance
    # 4 + 10 (0.25 - 0.1) = 5.5 transitions a frame
    table = ([0.1, 0.7], [4.0, 10.0])
    stages = [0.06 + 0.001 * k for k in range(15)]
    # a sum is off its mean by less than one threshold gap at either end
    gap = 30 * max(stages) / (2 * sum(stages))
    frames = [0.55] * 64
    records, _ = model.simulate(ideal(stages=stages, transfer=table), frames, "load", g=0.3, n2=4.0,
                                work=tmp_path)
    counts = [record.transitions for record in records if record.line >= 0]
    assert len(counts) == 64
    assert np.mean(counts) == pytest.approx(5.5, abs=2 * gap / 64)


def test_frame_without_stop_advances_at_il(tmp_path):
    records, _ = model.simulate(ideal(), [None] * 40, "load", g=0.3, n2=4.0, work=tmp_path)
    counts = [record.transitions for record in records if record.line >= 0]
    assert np.sum(counts) == pytest.approx(40 * 30 * F_LOW * 5.0, abs=1.0)
    assert not any(record.valid for record in records[-30:])


def test_stop_after_start_fell_is_overrange(tmp_path):
    # Start is high for 2.5 ns, so at 4.6 ns every tap has fallen again; the Stop flags over, sets no
    # pulse and is never valid
    records, _ = model.simulate(ideal(), [4.6] * 40, "load", g=0.3, n2=4.0, work=tmp_path)
    kept = [record for record in records if record.line >= 0]
    assert all(record.over and record.code == 0 for record in kept[1:])
    assert np.sum([record.transitions for record in kept]) == pytest.approx(40 * 30 * F_LOW * 5.0, abs=1.0)
    assert not any(record.valid for record in records[-30:])


# CALIBRATION

def test_gain_agrees_with_its_own_sums(tmp_path):
    stages = [0.07 - 0.002 * k for k in range(15)]
    _, calibration = model.convert(ideal(stages=stages), INTERVALS_NS[:1], cal_samples=16, settle=8,
                                   work=tmp_path)
    samples = calibration.samples
    assert samples == 16
    assert calibration.g == pytest.approx(2 * samples / (calibration.sum_tap4 - calibration.sum_tap2),
                                          abs=1 / 65536)
    assert calibration.n2 == pytest.approx(calibration.sum_tap2 / samples, abs=1 / 256)


def test_resolution_of_sixteen_samples():
    assert model.resolution(16) == pytest.approx(0.125 + 1 / 256)
    assert model.resolution(256) < model.resolution(16)


def test_calibration_check_fails_either_way():
    reference = model.Calibration(0.27, 4.75, 76, 194, 16, False)
    assert model.check_calibration(0.27, 4.80, reference) == pytest.approx(0.05)
    for g, n2 in ((0.27, 4.75 + 0.2), (0.27, 4.75 - 0.2), (1 / (1 / 0.27 + 0.2), 4.75),
                  (1 / (1 / 0.27 - 0.2), 4.75)):
        with pytest.raises(model.ModelError):
            model.check_calibration(g, n2, reference)


# PARAMETER FILE

def _run_file(tmp_path, text):
    path = tmp_path / "broken.par"
    if text is not None:
        path.write_text(text)
    return model.simulate(path, [0.5] * 4, "load", g=0.3, n2=4.0, work=tmp_path)


def test_good_file_runs(tmp_path):
    records, _ = _run_file(tmp_path, ideal().text())
    assert records


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("stage 7 ", "# stage 7 "),
    lambda text: text.replace("tap 3 0.600000", "tap 3 0.6x"),
    lambda text: text.replace("f_low", "f_lower"),
    lambda text: text + "tap 2 0.4\n",
    lambda text: text.replace("tap 5 1.000000", "tap 5 0.100000"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("transfer")),
])
def test_garbled_file_fails(tmp_path, edit):
    with pytest.raises(model.ModelError):
        _run_file(tmp_path, edit(ideal().text()))


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        _run_file(tmp_path, None)


def test_interval_outside_the_table_fails(tmp_path):
    # 0.5 ns selects tap 4 and an interval of 0.3 ns, 0.05 ns past the table and its 0.02 ns extension
    with pytest.raises(model.ModelError, match="outside the transfer table"):
        model.simulate(ideal(transfer=([0.15, 0.25], [6.0, 7.0])), [0.5] * 4, "load", g=0.3, n2=4.0,
                       work=tmp_path)
    records, _ = model.simulate(ideal(transfer=([0.15, 0.29], [6.0, 7.4])), [0.5] * 20, "load", g=0.3,
                                n2=4.0, work=tmp_path)
    counts = [record.transitions for record in records if record.line >= 0]
    assert np.mean(counts) == pytest.approx(7.5, abs=2 / 20)


# BLOCK BENCH READING

def _square_waves(stage_ns, switch_ns, il_step_ns, supply=1.8):
    """Ring node waves: IH with the given stage delays up to switch_ns, then IL with even steps."""
    time_ns = np.arange(0.0, model.RING_END_NS, 0.002)
    events, at, node = [], 1.0, 0
    while at < model.RING_END_NS:
        events.append((at, node))
        step = stage_ns[(node + 1) % 15] if at < switch_ns else il_step_ns
        at += step
        node = (node + 1) % 15
    waves = {"time": time_ns * 1e-9}
    for k in range(15):
        flips = np.array([when for when, stage in events if stage == k])
        level = (np.searchsorted(flips, time_ns) % 2).astype(float)
        waves[f"v(p{k})"] = level * supply
    return waves


def test_ring_figures_read_stage_delays_and_il_rate():
    stages = [0.06 + 0.001 * k for k in range(15)]
    waves = _square_waves(stages, model.RING_SWITCH_NS, 4.0)
    found, f_low = model.ring_figures(waves, 1.8)
    assert np.allclose(found, stages, atol=0.003)
    assert f_low == pytest.approx(1 / (30 * 4.0), rel=0.01)


def test_ring_figures_fail_on_a_stalled_ring():
    waves = _square_waves([0.066] * 15, model.RING_SWITCH_NS, 4.0)
    for k in range(15):
        name = f"v(p{k})"
        waves[name] = np.where(waves["time"] > model.RING_SWITCH_NS * 1e-9, 0.9, waves[name])
    with pytest.raises(model.ModelError):
        model.ring_figures(waves, 1.8)


def test_subckt_ports_join_continuation_lines(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(".subckt top a b\n+ c d\n* body\nx1 a b c d inner\n.ends\n")
    assert model.subckt_ports(path, "top") == ["a", "b", "c", "d"]
    with pytest.raises(model.ModelError):
        model.subckt_ports(path, "other")


def _front_end_waves(setup_ns=0.05, stop_offset_ns=0.01, cal_offset_ns=0.21, flip=None, supply=1.8):
    """Front-end waves with known edges: taps every 0.2 ns after s0, code 3 set when sd follows t3 by setup."""
    _, starts, intervals = model.front_end_deck("", supply, 1.0)
    time_ns = np.arange(0.0, starts[-1] + 3.0, 0.002)
    edges = {name: [] for name in ["clk", "code3", "xdut.s0", "xdut.sd"] + [f"xdut.t{k}" for k in range(1, 11)]}
    for index, start in enumerate(starts):
        s0 = start + 0.4
        edges["xdut.s0"].append((s0, s0 + 2.5))
        for k in range(1, 11):
            edges[f"xdut.t{k}"].append((s0 + 0.2 * k, s0 + 2.5 + 0.2 * k))
        if index == len(starts) - 1:
            sd = s0 + cal_offset_ns
        else:
            sd = s0 + intervals[index] + stop_offset_ns
        edges["xdut.sd"].append((sd, sd + 1.0))
        edges["clk"].append((start + 4.8, start + 7.3))
        caught = sd - (s0 + 0.6) > setup_ns
        if flip == index:
            caught = not caught
        if caught:
            edges["code3"].append((sd + 0.3, start + 4.9))
    waves = {"time": time_ns * 1e-9}
    for name, pairs in edges.items():
        level = np.zeros_like(time_ns)
        for rise, fall in pairs:
            level = np.maximum(level, np.clip((time_ns - rise) / 0.02, 0, 1) * np.clip((fall - time_ns) / 0.02, 0, 1))
        waves[f"v({name})"] = level * supply
    return waves, starts, intervals


def test_front_end_figures_read_offsets_and_setup():
    waves, starts, intervals = _front_end_waves()
    found = model.front_end_figures(waves, 1.8, starts, intervals)
    assert np.allclose(found["taps_ns"], [0.2 * k for k in range(1, 11)], atol=0.001)
    assert found["stop_offset_ns"] == pytest.approx(0.01, abs=0.001)
    assert found["cal_offset_ns"] == pytest.approx(0.21, abs=0.001)
    assert found["code_setup_ns"] == pytest.approx(0.05, abs=0.011)
    later, _, _ = _front_end_waves(setup_ns=0.09, stop_offset_ns=-0.01)
    found = model.front_end_figures(later, 1.8, starts, intervals)
    assert found["code_setup_ns"] == pytest.approx(0.09, abs=0.011)
    assert found["stop_offset_ns"] == pytest.approx(-0.01, abs=0.001)


def test_front_end_figures_fail_on_a_code_that_flips_back():
    waves, starts, intervals = _front_end_waves(flip=7)
    with pytest.raises(model.ModelError, match="does not switch once"):
        model.front_end_figures(waves, 1.8, starts, intervals)
