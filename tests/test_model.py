import numpy as np
import pytest

from dootick import converter, model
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


def test_path_shift_moves_the_width_at_the_ring(tmp_path):
    # 0.55 ns selects tap 4 at an interval of 0.25 ns; the table's selector adds 0.1 ns and tap 4's path
    # 0.05 ns more, so the ring sees 0.40 ns and advances 4 + 10 (0.40 - 0.2) = 6.0 transitions a frame
    parameters = ideal(transfer=([0.1, 0.7], [4.0, 10.0]))
    parameters.transfer_width_ns = [0.2, 0.8]
    parameters.path_shift_ns[4] = 0.05
    parameters.path_shift_ns[5] = -0.05
    stages = parameters.stages_ns
    gap = 30 * max(stages) / (2 * sum(stages))
    records, _ = model.simulate(parameters, [0.55] * 64, "load", g=0.3, n2=4.0, work=tmp_path)
    counts = [record.transitions for record in records if record.line >= 0]
    assert np.mean(counts) == pytest.approx(6.0, abs=2 * gap / 64)


def test_calibration_takes_its_own_path_shifts(tmp_path):
    _, reference = model.convert(ideal(), INTERVALS_NS[:1], cal_samples=16, settle=8, work=tmp_path)
    shifted = ideal()
    shifted.cal_shift_ns[2] = 0.02
    shifted.path_shift_ns[2] = -0.02
    _, moved = model.convert(shifted, INTERVALS_NS[:1], cal_samples=16, settle=8, work=tmp_path, name="moved")
    # 20 ps more at tap 2 is 30 (fH - fL) 0.02 = 0.28 transition more in N2, and 1/G falls by half that
    slope = 30 * (F_HIGH - F_LOW)
    assert moved.n2 - reference.n2 == pytest.approx(slope * 0.02, abs=2 / 16 + 1 / 256)
    assert 1 / moved.g - 1 / reference.g == pytest.approx(-slope * 0.01, abs=2 / 16)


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
    lambda text: text.replace("path 7 ", "# path 7 "),
    lambda text: text.replace("cal_path 4 ", "cal_path 3 "),
    lambda text: text.replace("transfer 0.180000 0.180000", "transfer 0.180000"),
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


# TRANSFER TABLE

def test_held_means_drop_the_first_frames_of_each_hold():
    intervals = [0.2] * 4 + [0.4] * 6
    widths = [0.39, 0.38, 0.38, 0.38, 0.6, 0.6, 0.6, 0.58, 0.58, 0.58]
    advances = [9.0, 5.0, 5.2, 5.4, 1.0, 2.0, 3.0, 8.0, 8.0, 8.3]
    holds = [(0.2, 4, 1), (0.4, 6, 3)]
    x, w, a = model.held_means(intervals, widths, advances, holds)
    assert x == pytest.approx([0.2, 0.4])
    assert w == pytest.approx([0.38, 0.58])
    assert a == pytest.approx([5.2, 8.1])
    with pytest.raises(model.ModelError, match="for holds of 10 frames"):
        model.held_means(intervals[:-1], widths[:-1], advances[:-1], holds)
    with pytest.raises(model.ModelError, match="does not hold"):
        model.held_means([0.2, 0.2, 0.3, 0.2] + [0.4] * 6, widths, advances, holds)
    with pytest.raises(model.ModelError, match="cannot drop"):
        model.held_means(intervals, widths, advances, [(0.2, 4, 4), (0.4, 6, 3)])


def test_sorted_table_puts_rows_in_interval_order():
    x, w, a = model.sorted_table(([0.3, 0.1, 0.2], [0.5, 0.3, 0.4], [8.0, 4.0, 6.0]))
    assert x == pytest.approx([0.1, 0.2, 0.3])
    assert w == pytest.approx([0.3, 0.4, 0.5])
    assert a == pytest.approx([4.0, 6.0, 8.0])
    with pytest.raises(model.ModelError, match="do not both rise"):
        model.sorted_table(([0.1, 0.2], [0.4, 0.39], [4.0, 6.0]))


def test_merged_holds_give_way_to_the_targets():
    span = [(0.1, 4, 1), (0.2, 4, 1), (0.3, 4, 1)]
    targets = [(0.201, 12, 6), (0.25, 4, 1)]
    assert model.merged_holds(span, targets) == [(0.1, 4, 1), (0.201, 12, 6), (0.25, 4, 1), (0.3, 4, 1)]
    assert model.merged_holds(span, []) == span
    assert model.merged_holds([], targets) == targets


def test_parameter_file_reads_back(tmp_path):
    parameters = ideal()
    again = model.Parameters.read(parameters.write(tmp_path / "ideal.par"))
    assert again.text() == parameters.text()
    (tmp_path / "garbled.par").write_text(parameters.text().replace("tap 3", "tap three"))
    with pytest.raises(model.ModelError, match="garbled"):
        model.Parameters.read(tmp_path / "garbled.par")
    (tmp_path / "short.par").write_text(parameters.text().replace("f_low", "# f_low"))
    with pytest.raises(model.ModelError):
        model.Parameters.read(tmp_path / "short.par")
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.Parameters.read(tmp_path / "missing.par")


def _line(setup=0.04):
    paths = {tap: (0.3, 0.3 + 0.15 + 0.01 * (tap % 3)) for tap in range(2, 11)}
    return {"taps_ns": [0.2 * k for k in range(1, 11)], "stop_offset_ns": 0.03, "code_setup_ns": setup,
            "paths": paths, "cal_paths": {2: (0.17, 0.3), 4: (0.57, 0.74)}}


def test_residue_widths_follow_the_selected_path():
    intervals, widths = [0.1, 0.7], [0.29, 0.89]
    # 0.45 ns: sd at 0.48 selects tap 4 (interval 0.32, path shift 0.15 + 0.01 - 0.19 = -0.03)
    # 0.8 ns: sd at 0.83 lies 30 ps after tap 4, inside a 40 ps setup, so tap 5 (interval 0.17)
    found = model.residue_widths(_line(), intervals, widths, [0.45, 0.8])
    assert found[0] == pytest.approx(0.32 + 0.19 - 0.03)
    assert found[1] == pytest.approx(0.17 + 0.19 + 0.15 + 0.02 - 0.19)
    assert found[2:] == pytest.approx([0.3, 0.74])
    later = model.residue_widths(_line(setup=0.02), intervals, widths, [0.8])
    assert later[0] == pytest.approx(0.37 + 0.19 + 0.15 - 0.19)


def test_target_holds_give_those_widths_on_the_bench():
    intervals, widths = [0.1, 0.4, 0.7], [0.29, 0.59, 0.89]
    holds = model.target_holds(_line(), intervals, widths, [0.45])
    assert [hold[0] for hold in holds] == pytest.approx(sorted([0.32 - 0.03, 0.3 - 0.19, 0.74 - 0.19]),
                                                         abs=0.0011)
    # the forced taps' widths (0.30 and 0.74 ns) are held longer
    assert [hold[1:] for hold in holds] == [model.CAL_HOLD, model.TRANSFER_HOLD, model.CAL_HOLD]
    with pytest.raises(model.ModelError, match="outside the transfer table"):
        model.target_holds(_line(), [0.1, 0.2], [0.29, 0.39], [0.45])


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


PATH_OFFSETS = {tap: 0.14 + 0.015 * ((tap - 2) % 3) for tap in range(2, 11)}


def _front_end_waves(setup_ns=0.05, stop_offset_ns=0.01, cal_offset_ns=0.21, flip=None, supply=1.8,
                     hold_ns=None):
    """Front-end waves with known edges: taps every 0.2 ns after s0, code k set when sd follows tap k by
    the setup, and res from 1 ns after sd for the selected tap's interval plus its path offset."""
    _, starts, frames = model.front_end_deck("", supply, 1.0)
    time_ns = np.arange(0.0, starts[-1] + 5.0, 0.002)
    names = ["clk", "xdut.s0", "xdut.sd", "xdut.res"] + [f"code{k}" for k in range(1, 9)]
    edges = {name: [] for name in names + [f"xdut.t{k}" for k in range(1, 11)]}
    hold_ns = setup_ns if hold_ns is None else hold_ns
    previous = [False] * 8
    for index, (start, frame) in enumerate(zip(starts, frames)):
        s0 = start + 0.4
        edges["xdut.s0"].append((s0, s0 + 2.5))
        for k in range(1, 11):
            edges[f"xdut.t{k}"].append((s0 + 0.2 * k, s0 + 2.5 + 0.2 * k))
        if frame.stop_ns is None:
            sd = s0 + cal_offset_ns
        else:
            sd = s0 + frame.stop_ns + stop_offset_ns
        edges["xdut.sd"].append((sd, sd + 1.0))
        # each frame's clk comes after the next Start, and its code holds until just past it
        clock = start + converter.CLK_AFTER_START_NS
        edges["clk"].append((clock, clock + 2.5))
        caught = [sd - (s0 + 0.2 * k) > (hold_ns if held else setup_ns)
                  for k, held in zip(range(1, 9), previous)]
        previous = caught
        if flip == index:
            caught[2] = not caught[2]
        for k, bit in enumerate(caught, 1):
            if bit:
                edges[f"code{k}"].append((sd + 0.3, clock + 0.1))
        if frame.kind == "cal" or frame.kind == "switch":
            selected, offset = frame.tap, 0.12 + 0.03 * (frame.tap == 4)
        else:
            selected = sum(caught) + 2
            offset = PATH_OFFSETS[selected]
        # the 20 ps ramps take 20 ps off a pulse's width at mid-level
        edges["xdut.res"].append((sd + 1.0, sd + 1.0 + s0 + 0.2 * selected - sd + offset + 0.02))
    time_ns = np.arange(0.0, starts[-1] + 8.0, 0.002)
    waves = {"time": time_ns * 1e-9}
    for name, pairs in edges.items():
        level = np.zeros_like(time_ns)
        for rise, fall in pairs:
            level = np.maximum(level, np.clip((time_ns - rise) / 0.02, 0, 1) * np.clip((fall - time_ns) / 0.02, 0, 1))
        waves[f"v({name})"] = level * supply
    return waves, starts, frames


def test_front_end_figures_read_offsets_and_setup():
    waves, starts, frames = _front_end_waves()
    found = model.front_end_figures(waves, 1.8, starts, frames)
    assert np.allclose(found["taps_ns"], [0.2 * k for k in range(1, 11)], atol=0.001)
    assert found["stop_offset_ns"] == pytest.approx(0.01, abs=0.001)
    assert found["cal_offset_ns"] == pytest.approx(0.21, abs=0.001)
    assert found["code_setup_ns"] == pytest.approx(0.05, abs=0.003)
    assert found["code_hold_ns"] == pytest.approx(0.05, abs=0.003)
    held, _, _ = _front_end_waves(hold_ns=0.035)
    found = model.front_end_figures(held, 1.8, starts, frames)
    assert found["code_setup_ns"] == pytest.approx(0.05, abs=0.003)
    assert found["code_hold_ns"] == pytest.approx(0.035, abs=0.003)
    later, _, _ = _front_end_waves(setup_ns=0.02, stop_offset_ns=-0.01)
    found = model.front_end_figures(later, 1.8, starts, frames)
    assert found["code_setup_ns"] == pytest.approx(0.02, abs=0.003)
    assert found["stop_offset_ns"] == pytest.approx(-0.01, abs=0.001)


def test_front_end_figures_read_every_path_width():
    waves, starts, frames = _front_end_waves()
    found = model.front_end_figures(waves, 1.8, starts, frames)
    assert sorted(found["paths"]) == list(range(2, 11))
    for tap, (interval, width) in found["paths"].items():
        # sd sits about 0.3 Tc into the cell before tap - 1
        assert 0.2 < interval < 0.35
        assert width - interval == pytest.approx(PATH_OFFSETS[tap], abs=0.002)
    assert found["cal_paths"][2][0] == pytest.approx(0.4 - 0.21, abs=0.001)
    assert found["cal_paths"][2][1] - found["cal_paths"][2][0] == pytest.approx(0.12, abs=0.002)
    assert found["cal_paths"][4][1] - found["cal_paths"][4][0] == pytest.approx(0.15, abs=0.002)


def test_front_end_figures_fail_on_a_code_that_flips_back():
    waves, starts, frames = _front_end_waves(flip=7)
    with pytest.raises(model.ModelError, match="does not switch once"):
        model.front_end_figures(waves, 1.8, starts, frames)


def test_front_end_figures_fail_on_a_path_frame_with_the_wrong_code():
    waves, starts, frames = _front_end_waves()
    path = next(k for k, frame in enumerate(frames) if frame.kind == "path" and frame.tap == 6)
    # the frame's own code4, from its Stop past its clk, which comes after the next Start
    clock = starts[path] + converter.CLK_AFTER_START_NS
    own = (waves["time"] > (starts[path] + 1.0) * 1e-9) & (waves["time"] < (clock + 0.1) * 1e-9)
    waves["v(code4)"] = np.where(own, 0.0, waves["v(code4)"])
    with pytest.raises(model.ModelError, match="the frame for tap 6"):
        model.front_end_figures(waves, 1.8, starts, frames)


def test_front_top_puts_the_sampler_load_in_place_of_the_sampler(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt top a clk\nxring a p ring\nxsample p clk\n+ q vdd vss phase_sampler\n.ends\n")
    include_text = f".include cells.sp\n.include {top}\n"
    changed = model.front_top(include_text, tmp_path, top)
    copy = tmp_path / "front_top.sp"
    assert changed == f".include cells.sp\n.include {copy}\n"
    text = copy.read_text()
    assert "+ q vdd vss phase_sampler_load\n" in text
    assert text.count(".subckt phase_sampler_load ") == 1
    assert "xring a p ring\n" in text


def test_front_top_fails_without_one_sampler_or_include(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt top a\nxring a p ring\n.ends\n")
    with pytest.raises(model.ModelError, match="0 phase_sampler instances"):
        model.front_top(f".include {top}\n", tmp_path, top)
    with pytest.raises(model.ModelError, match="0 times"):
        model.front_top(".include cells.sp\n", tmp_path, top)


def test_front_top_include_resolves_from_a_relative_run_folder(tmp_path, monkeypatch):
    # ngspice runs inside the run folder, so an include relative to the project would not be found there
    top = tmp_path / "top.sp"
    top.write_text(".subckt top a clk\nxsample a clk q vdd vss phase_sampler\n.ends\n")
    (tmp_path / "run").mkdir()
    monkeypatch.chdir(tmp_path)
    changed = model.front_top(f".include {top}\n", "run", top)
    assert changed == f".include {tmp_path / 'run' / 'front_top.sp'}\n"
    assert (tmp_path / "run" / "front_top.sp").is_file()


def test_path_shift_past_the_table_end_gives_the_front_end_width():
    intervals, widths = [0.1, 0.3, 0.55], [0.37, 0.58, 0.83]
    # the forced tap-4 interval lies 19 ps past the table's last interval, within the model's end extension
    line = {"paths": {tap: (0.2, 0.48) for tap in model.PATH_TAPS},
            "cal_paths": {2: (0.09, 0.36), 4: (0.569, 0.8314)}}
    paths, cal = model.path_shifts(line, intervals, widths)
    assert model.table_width(0.569, intervals, widths) == pytest.approx(0.83 + 0.019, abs=1e-9)
    assert model.table_width(0.569, intervals, widths) + cal[4] == pytest.approx(0.8314, abs=1e-9)
    assert model.table_width(0.09, intervals, widths) + cal[2] == pytest.approx(0.36, abs=1e-9)
    assert model.table_width(0.2, intervals, widths) == pytest.approx(0.475, abs=1e-9)
    assert paths[2] == pytest.approx(0.005, abs=1e-9)


def test_width_map_drops_the_first_frame_after_reset(tmp_path, monkeypatch):
    from dootick import transfer
    points = (0.5, 1.0, 2.0)
    run = [0.1, 0.1, 0.2, 0.4]
    starts, first_kept = transfer.frames(run, 0, 1)
    # the first residue after reset is 14 ps short, the others are the interval plus 0.25 ns
    widths = [0.336, 0.35, 0.45, 0.65]
    time_s = np.arange(0.0, starts[-1] + 5.0, 0.002) * 1e-9
    res = np.zeros_like(time_s)
    for start, width in zip(starts[first_kept:], widths):
        res[(time_s >= (start + 2.0) * 1e-9) & (time_s < (start + 2.0 + width) * 1e-9)] = 1.8
    monkeypatch.setattr(model, "run_ngspice", lambda text, folder, name: "")
    monkeypatch.setattr(transfer, "read_table", lambda path: {"time": time_s, "v(res)": res})
    intervals, found = model.width_map(tmp_path, "", 1.8, points)
    assert intervals == [0.1, 0.2, 0.4]
    assert found == pytest.approx([0.35, 0.45, 0.65], abs=0.003)


def test_held_code_keeps_a_one_at_the_shorter_hold_margin():
    taps = [0.2 * k for k in range(1, 11)]
    # sd 50 ps after tap 4, between the 45 ps hold and the 58 ps setup
    assert sum(model.held_code(taps, 0.85, 0.058, 0.045)) == 3
    held = model.held_code(taps, 1.1, 0.058, 0.045)
    assert sum(held) == 5
    assert sum(model.held_code(taps, 0.85, 0.058, 0.045, held)) == 4
    # a hold as long as the setup leaves no memory
    assert sum(model.held_code(taps, 0.85, 0.058, 0.058, held)) == 3


def test_residue_widths_follow_the_flops_that_hold_one():
    intervals, widths = [0.1, 0.7], [0.29, 0.89]
    line = dict(_line(setup=0.04), code_hold_ns=0.02)
    # 0.8 ns puts sd 30 ps after tap 4: from reset tap 5 is selected, after 1.0 ns tap 6
    fresh = model.residue_widths(line, intervals, widths, [None, 0.8])
    after = model.residue_widths(line, intervals, widths, [None, 1.0, 0.8, None, 0.8])
    assert fresh[0] == pytest.approx(0.17 + 0.19 + 0.15 + 0.02 - 0.19)
    assert after[1] == pytest.approx(0.37 + 0.19 + 0.15 - 0.19)
    assert after[2] == pytest.approx(fresh[0])


def test_group_frames_hold_each_interval_in_the_run_order():
    frames, blocks = model.group_frames([0.1, 0.3, 0.5], ((0,), (2, 1)), settle=2, kept=3)
    assert frames == [0.0, 0.1, 0.1, 0.1, 0.1, 0.1, 0.0, 0.5, 0.5, 0.5, 0.5, 0.5, 0.3, 0.3, 0.3, 0.3, 0.3]
    assert blocks == [(3, 6), (14, 17), (9, 12)]
    with pytest.raises(model.ModelError, match="once"):
        model.group_frames([0.1, 0.3, 0.5], ((0, 1),))


def test_model_flop_that_holds_one_keeps_it(tmp_path):
    parameters = ideal(transfer=model.linear_transfer(F_HIGH, F_LOW, span_tc=(0.5, 3.1)))
    parameters.code_setup_ns, parameters.code_hold_ns = 0.06, 0.04
    # Stops 50 ps after tap 4: from code 3 they stay at 3 ones, after a Stop at 1.0 ns they keep 4
    records, _ = model.simulate(parameters, [0.6] * 6 + [0.85] * 6 + [1.0] * 6 + [0.85] * 6, "load", g=0.3,
                                n2=4.0, work=tmp_path)
    codes = [bin(record.code).count("1") for record in records if record.line >= 0]
    assert codes[8:12] == [3] * 4
    assert codes[20:24] == [4] * 4
    parameters.code_hold_ns = 0.06
    records, _ = model.simulate(parameters, [1.0] * 6 + [0.85] * 6, "load", g=0.3, n2=4.0, work=tmp_path,
                                name="no_hold")
    codes = [bin(record.code).count("1") for record in records if record.line >= 0]
    assert codes[8:12] == [3] * 4


def test_grouped_codes_lie_on_the_line(tmp_path):
    groups = ((0, 1, 2), (5, 4, 3), (6, 7, 8))
    codes, calibration = model.convert(ideal(), INTERVALS_NS, work=tmp_path, groups=groups)
    assert not calibration.cal_fail
    assert np.max(np.abs(codes - np.array(INTERVALS_NS) / TC)) < 0.03
