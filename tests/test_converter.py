import re
import numpy as np
import pytest

from dootick import converter, static

SUPPLY = 1.8


def waveform_table(levels, clocks_ns, residues=(), end_ns=None):
    """Square clk edges at clocks_ns, steady node levels, and residue pulses (start, width) in ns."""
    end_ns = end_ns or clocks_ns[-1] + 1.0
    time_s = np.arange(0.0, end_ns, 0.005) * 1e-9
    clock = np.zeros_like(time_s)
    for edge in clocks_ns:
        clock[(time_s >= edge * 1e-9) & (time_s < (edge + 2.5) * 1e-9)] = SUPPLY
    table = {"time": time_s, "v(clk)": clock, "i(vsupply)": np.full_like(time_s, -1e-4)}
    residue = np.zeros_like(time_s)
    for start, width in residues:
        residue[(time_s >= start * 1e-9) & (time_s < (start + width) * 1e-9)] = SUPPLY
    table["v(xdut.res)"] = residue
    for name, value in levels.items():
        table[f"v({name})"] = np.full_like(time_s, value)
    return table


def steady_levels(code_ones=3, over=0, phase_bits=0b000000000000111, hit=1):
    levels = {f"code{k}": SUPPLY * (k <= code_ones) for k in range(1, 9)}
    levels["over"] = SUPPLY * over
    levels["hit"] = SUPPLY * hit
    levels.update({f"phx{k}": SUPPLY * ((phase_bits >> k) & 1) for k in range(15)})
    return levels


def timing(count, first_kept=1):
    starts = [1.0 + 5.0 * k for k in range(count)]
    return {"starts": starts, "clocks": [s + 4.5 for s in starts], "first_kept": first_kept}


def test_capture_lines_hold_code_over_hit_and_phase_msb_first():
    plan = timing(converter.KEPT_SAMPLES + 2)
    table = waveform_table(steady_levels(3, 0, 0b100000000000110, hit=1), plan["clocks"])
    lines, _, _, _, power = converter.extract(table, SUPPLY, plan)
    assert len(lines) == converter.KEPT_SAMPLES + 1
    _, code, over, hit, phase = lines[0].split()
    assert code == "00000111"
    assert over == "0"
    assert hit == "1"
    assert phase == "100000000000110"
    assert power == pytest.approx(0.18, rel=1e-3)


def test_residue_widths_are_kept_window_only():
    plan = timing(converter.KEPT_SAMPLES + 2)
    pulses = [(start + 2.0, 0.3 + 0.01 * k) for k, start in enumerate(plan["starts"])]
    table = waveform_table(steady_levels(), plan["clocks"], pulses)
    _, widths, ends, samples, _ = converter.extract(table, SUPPLY, plan)
    assert widths.size == converter.KEPT_SAMPLES
    assert list(samples) == list(range(1, converter.KEPT_SAMPLES + 1))
    assert widths[0] == pytest.approx(0.31, abs=0.006)
    assert widths[-1] == pytest.approx(0.3 + 0.01 * converter.KEPT_SAMPLES, abs=0.006)
    # each residue ends 2 ns plus its width after its own Start pin edge
    assert ends[0] == pytest.approx(2.31, abs=0.006)
    assert ends[-1] == pytest.approx(2.3 + 0.01 * converter.KEPT_SAMPLES, abs=0.006)



def test_residue_after_the_next_start_belongs_to_its_clk():
    plan = timing(converter.KEPT_SAMPLES + 2)
    plan["clocks"] = [start + 5.5 for start in plan["starts"]]
    # every residue starts 0.1 ns after the next Start pin edge and ends before its own clk
    pulses = [(start + 5.1, 0.25) for start in plan["starts"]]
    table = waveform_table(steady_levels(), plan["clocks"], pulses)
    _, widths, ends, samples, _ = converter.extract(table, SUPPLY, plan)
    assert list(samples) == list(range(1, converter.KEPT_SAMPLES + 1))
    assert ends == pytest.approx(np.full(converter.KEPT_SAMPLES, 5.35), abs=0.006)
    assert widths == pytest.approx(np.full(converter.KEPT_SAMPLES, 0.25), abs=0.006)

def test_undecided_level_fails():
    plan = timing(converter.KEPT_SAMPLES + 2)
    levels = steady_levels()
    levels["phx7"] = SUPPLY / 2
    with pytest.raises(converter.ConverterError, match="phx7"):
        converter.extract(waveform_table(levels, plan["clocks"]), SUPPLY, plan)


def test_missing_clock_edge_fails():
    plan = timing(converter.KEPT_SAMPLES + 2)
    table = waveform_table(steady_levels(), plan["clocks"][:-1], end_ns=plan["clocks"][-1] + 1.0)
    with pytest.raises(converter.ConverterError, match="clk edges"):
        converter.extract(table, SUPPLY, plan)


def test_missing_node_fails():
    plan = timing(converter.KEPT_SAMPLES + 2)
    table = waveform_table(steady_levels(), plan["clocks"])
    del table["v(over)"]
    with pytest.raises(KeyError):
        converter.extract(table, SUPPLY, plan)
    table = waveform_table(steady_levels(), plan["clocks"])
    del table["v(hit)"]
    with pytest.raises(KeyError):
        converter.extract(table, SUPPLY, plan)


def test_deck_needs_one_interval_per_sample():
    _, total = converter.sample_count()
    with pytest.raises(ValueError):
        converter.deck("", SUPPLY, 1.0, [0.5] * (total - 1))


def test_deck_leaves_out_a_missing_stop():
    _, total = converter.sample_count()
    intervals = [0.25] * total
    intervals[6] = None
    text, plan = converter.deck("", SUPPLY, 1.0, intervals)
    stop_line = next(line for line in text.splitlines() if line.startswith("vstop"))
    assert stop_line.count(f" {SUPPLY}") == 2 * (total - 1)
    assert f"{plan['starts'][6] + 0.25:.4f}n" not in stop_line
    assert f"{plan['starts'][7] + 0.25:.4f}n 0 " in stop_line


def test_deck_refuses_overlapping_stops():
    # a Stop 4.4 ns after Start stays high for 1 ns, past the next Stop at 0.3 ns
    _, total = converter.sample_count()
    intervals = [0.3] * total
    intervals[6] = 4.4
    with pytest.raises(ValueError, match="after the last pulse"):
        converter.deck("", SUPPLY, 1.0, intervals)


def test_deck_takes_a_stop_after_a_late_one():
    _, total = converter.sample_count()
    intervals = [0.3] * total
    intervals[6], intervals[7] = 4.4, 1.1
    converter.deck("", SUPPLY, 1.0, intervals)
    intervals[7] = 0.9
    with pytest.raises(ValueError, match="after the last pulse"):
        converter.deck("", SUPPLY, 1.0, intervals)


def test_forced_run_switches_select_once():
    first_kept, total = converter.sample_count("forced")
    assert total == first_kept + 2 * converter.KEPT_SAMPLES + 5
    text, plan = converter.deck("", SUPPLY, 1.0, [0.1] * total, mode="forced")
    select = next(line for line in text.splitlines() if line.startswith("vsel"))
    switch = plan["clocks"][converter.forced_switch_sample() - 1] + converter.FORCE_SWITCH_AFTER_CLK_NS
    assert f"{switch:.4f}n 0 " in select
    assert select.count(f" {SUPPLY}") == 1
    start = plan["starts"][converter.forced_switch_sample()]
    assert start < switch < start + converter.PERIOD_NS


def test_deck_places_stop_after_start_by_the_interval():
    _, total = converter.sample_count()
    text, plan = converter.deck("", SUPPLY, 1.0, [0.25] * total)
    stop_line = next(line for line in text.splitlines() if line.startswith("vstop"))
    assert f"{plan['starts'][3] + 0.25:.4f}n 0 " in stop_line
    assert plan["clocks"][0] == pytest.approx(plan["starts"][0] + converter.CLK_AFTER_START_NS)


def test_static_intervals_step_by_a_ninth_of_a_cell():
    positions = np.array(static.INTERVALS_NS) / static.TC_NS % 1.0
    assert len(set(np.round(positions, 6))) == 9
    assert max(static.INTERVALS_NS) < 1.6


@pytest.mark.parametrize("workers", [None, 0, 2.5])
def test_run_many_needs_a_worker_count(workers):
    # an unbounded pool started every converter run of a corner at once
    with pytest.raises(ValueError):
        converter.run_many([], workers)


def ring_state(transitions):
    return sum((((transitions + 14 - i) // 15) % 2) << i for i in range(15))


def forced_capture(path, advances):
    """Records of a forced run whose record k carries the given ring advance."""
    transitions = 40
    lines = []
    for index, advance in enumerate(advances):
        before = ring_state(transitions)
        transitions += advance
        lines.append(f"{9.0 + 5.0 * index:.3f} 00000000 0 {index % 2} {before ^ ring_state(transitions):015b}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_forced_sums_give_the_logic_g(tmp_path):
    # R19: tap 2 dithers between 6 and 7, tap 4 between 16 and 17, past half a ring cycle
    samples = converter.KEPT_SAMPLES
    rng = np.random.default_rng(2)
    tap2 = list(6 + rng.integers(0, 2, samples + 2))
    tap4 = list(16 + rng.integers(0, 2, samples + 2))
    # the first record only locks, and the first after the switch carries the switching sample
    tap2[0], tap4[0] = 9, 11
    capture = static.measure.parse_capture(forced_capture(tmp_path / "forced.txt", tap2 + tap4 + [6]),
                                           static.COUNT_MIN, static.COUNT_MAX)
    parts = static.forced_parts(capture)
    sum2, sum4 = static.forced_sums(*parts)
    assert (sum2, sum4) == (sum(tap2[1:samples + 1]), sum(tap4[1:samples + 1]))

    result = static.logic.run_calibration(*parts, samples=samples, settle=static.CAL_SETTLE,
                                          work=tmp_path / "work")
    difference = sum4 - sum2
    assert result.g_raw == (2 * samples * 65536 + difference // 2) // difference
    assert result.n2_raw == sum2 * 256 // samples
    assert abs(result.g - 2 * samples / difference) < 1 / 65536


def test_short_forced_capture_fails(tmp_path):
    capture = static.measure.parse_capture(forced_capture(tmp_path / "forced.txt", [6] * 30), 1, 27)
    with pytest.raises(static.measure.CaptureError, match="forced run needs"):
        static.forced_parts(capture)


def front_table(frames_ns, pulses, end_ns):
    """Front-end waveforms: clk a frame, steady code and flags, and res_pre pulses (start, width) in ns."""
    names = ["clk", "over", "hit", *[f"code{k}" for k in range(1, 9)], "xdut.res", "xdut.s0", "xdut.sd",
             "xdut.late", "xdut.xselect.window_d", "xdut.xselect.res_pre", "xdut.xselect.clear_s"]
    time_s = np.arange(0.0, end_ns, 0.005) * 1e-9
    table = {"time": time_s, **{f"v({name})": np.zeros_like(time_s) for name in names}}
    for start in frames_ns:
        clock = (time_s >= (start + converter.CLK_AFTER_START_NS) * 1e-9) & (time_s < (start + 7.3) * 1e-9)
        table["v(clk)"][clock] = SUPPLY
    for start, width in pulses:
        table["v(xdut.xselect.res_pre)"][(time_s >= start * 1e-9) & (time_s < (start + width) * 1e-9)] = SUPPLY
    for k in (1, 2, 3):
        table[f"v(code{k})"][:] = SUPPLY
    table["v(xdut.xselect.clear_s)"][:] = SUPPLY
    return table


def test_front_frames_measure_each_frame():
    from dootick import start_width
    timing = {"starts": [4.0, 9.0, 14.0], "clocks": [8.8, 13.8, 18.8]}
    table = front_table(timing["starts"], [(6.5, 0.30), (11.2, 0.25), (12.0, 0.1)], 20.0)
    frames = start_width.front_frames(table, SUPPLY, timing)
    assert [frame["pulses"] for frame in frames] == [1, 2, 0]
    assert frames[0]["width_ns"] == pytest.approx(0.30, abs=0.006)
    assert frames[1]["width_ns"] == pytest.approx(0.25, abs=0.006)
    assert frames[0]["end_ns"] == pytest.approx(2.8, abs=0.006)
    assert np.isnan(frames[2]["width_ns"])
    assert frames[0]["ones"] == 3 and frames[0]["hit"] == 0


def test_front_frames_need_every_node():
    from dootick import start_width
    timing = {"starts": [4.0], "clocks": [8.8]}
    table = front_table(timing["starts"], [(6.5, 0.3)], 10.0)
    del table["v(xdut.late)"]
    with pytest.raises(KeyError):
        start_width.front_frames(table, SUPPLY, timing)


def test_jump_figures_hold_each_jump_to_its_held_frame(capsys):
    from dootick import start_width
    frames = [dict(pulses=1, width_ns=width) for width in (0.30, 0.30, 0.2995, 0.30, 0.25, 0.30)]
    jumps = [("jump_up1_from0", 2, 3), ("jump_down1_from1", 4, 5), ("jump_up1_from0", 3, 2)]
    assert start_width.jump_figures(frames, jumps) == 1
    printed = capsys.readouterr().out
    assert "jump_up1_from0_shift_ns = -0.0005" in printed
    assert "jump_down1_from1_shift_ns = -0.0500" in printed
    assert "jump_up1_from0_shift_ns = 0.0005" in printed
    assert "jump_failures = 1" in printed


def test_jump_figures_fail_on_a_lost_pulse():
    from dootick import start_width
    frames = [dict(pulses=1, width_ns=0.3), dict(pulses=0, width_ns=np.nan), dict(pulses=1, width_ns=0.3)]
    assert start_width.jump_figures(frames, [("jump_up8_from0", 1, 2)]) == 1
    assert start_width.jump_figures(frames, [("jump_up8_from0", 2, 0)]) == 0


def test_jump_plan_covers_every_jump_size():
    from dootick import start_width
    frames, jumps = start_width.jump_plan()
    sizes = {re.match(r"jump_(up|down)(\d)_", name).groups() for name, _, _ in jumps}
    assert {(way, str(size)) for way in ("up", "down") for size in range(1, 9)} <= sizes
    for name, jumped, held in jumps:
        assert frames[jumped] == frames[held] and frames[jumped - 1] != frames[jumped]
    assert any(frames[jumped - 1][1] == start_width.LATE_NS for _, jumped, _ in jumps)
