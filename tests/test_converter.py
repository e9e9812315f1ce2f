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


def steady_levels(code_ones=3, over=0, phase_bits=0b000000000000111):
    levels = {f"code{k}": SUPPLY * (k <= code_ones) for k in range(1, 9)}
    levels["over"] = SUPPLY * over
    levels.update({f"phx{k}": SUPPLY * ((phase_bits >> k) & 1) for k in range(15)})
    return levels


def timing(count, first_kept=1):
    starts = [1.0 + 5.0 * k for k in range(count)]
    return {"starts": starts, "clocks": [s + 4.5 for s in starts], "first_kept": first_kept}


def test_capture_lines_hold_code_over_and_phase_msb_first():
    plan = timing(converter.KEPT_SAMPLES + 2)
    table = waveform_table(steady_levels(3, 0, 0b100000000000110), plan["clocks"])
    lines, _, _, power = converter.extract(table, SUPPLY, plan)
    assert len(lines) == converter.KEPT_SAMPLES + 1
    _, code, over, phase = lines[0].split()
    assert code == "00000111"
    assert over == "0"
    assert phase == "100000000000110"
    assert power == pytest.approx(0.18, rel=1e-3)


def test_residue_widths_are_kept_window_only():
    plan = timing(converter.KEPT_SAMPLES + 2)
    pulses = [(start + 2.0, 0.3 + 0.01 * k) for k, start in enumerate(plan["starts"])]
    table = waveform_table(steady_levels(), plan["clocks"], pulses)
    _, widths, ends, _ = converter.extract(table, SUPPLY, plan)
    assert widths.size == converter.KEPT_SAMPLES
    assert widths[0] == pytest.approx(0.31, abs=0.006)
    assert widths[-1] == pytest.approx(0.3 + 0.01 * converter.KEPT_SAMPLES, abs=0.006)
    # each residue ends 2 ns plus its width after its own Start pin edge
    assert ends[0] == pytest.approx(2.31, abs=0.006)
    assert ends[-1] == pytest.approx(2.3 + 0.01 * converter.KEPT_SAMPLES, abs=0.006)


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


def test_deck_needs_one_interval_per_sample():
    _, total = converter.sample_count()
    with pytest.raises(ValueError):
        converter.deck("", SUPPLY, 1.0, [0.5] * (total - 1))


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
