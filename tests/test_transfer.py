import numpy as np
import pytest

from dootick import transfer
from dootick.transfer import (Measurement, TransferError, check_sequence, crossings, idle_ring, linearity,
                              map_check, phase_at, phase_spread, read_table, ring_edges, schedule, table)

SUPPLY = 1.8
STAGES = 15


def synthetic_ring(rate_per_ns, ramp_ns, stop_ns, first_ns=6.0, step_ps=5.0, skew=0.0):
    """A 15-stage ring at a steady rate: linear ramps of ramp_ns centred on known crossing times.

    Falling crossings sit on the uniform grid; rising ones come skew of a transition early, as when the
    ring's rising and falling delays differ.
    """
    time_ns = np.arange(0.0, stop_ns, step_ps / 1000)
    count = max(int((stop_ns - first_ns) * rate_per_ns) + 2, 2 * STAGES)
    crossing_ns = first_ns + np.arange(count) / rate_per_ns
    directions = np.where(np.arange(count) % 2 == 0, 1, -1)
    crossing_ns = crossing_ns - np.where(directions > 0, skew / rate_per_ns, 0.0)
    waves = {}
    for node in range(STAGES):
        mine = np.arange(node, count, STAGES)
        wave = np.full(time_ns.size, SUPPLY if directions[mine[0]] < 0 else 0.0)
        for index in mine:
            ramp = np.clip(0.5 + directions[index] * (time_ns - crossing_ns[index]) / ramp_ns, 0.0, 1.0)
            later = time_ns >= crossing_ns[index] - ramp_ns / 2
            wave[later] = SUPPLY * ramp[later]
        waves[f"v(p{node})"] = wave
    table_ = {"time": time_ns * 1e-9, **waves}
    return table_, crossing_ns, directions


# CROSSINGS

def test_crossings_of_a_triangle():
    time_s = np.linspace(0, 4e-9, 4001)
    wave = SUPPLY * np.interp(time_s, [0, 1e-9, 3e-9, 4e-9], [0, 1, 0, 0.5])
    times, directions = crossings(time_s, wave, SUPPLY / 2, 0.1 * SUPPLY)
    assert times * 1e9 == pytest.approx([0.5, 2.0], abs=1e-6)
    assert list(directions) == [1, -1]


def test_crossings_ignore_a_kick_back_bump():
    # a slow rise that dips back through mid by less than the hysteresis is one transition
    time_s = np.linspace(0, 10e-9, 10001)
    wave = SUPPLY * np.interp(time_s, [0, 5e-9, 5.2e-9, 5.4e-9, 10e-9], [0, 0.52, 0.47, 0.53, 1.0])
    times, directions = crossings(time_s, wave, SUPPLY / 2, 0.1 * SUPPLY)
    assert times.size == 1 and directions[0] == 1


def test_ring_edges_in_order():
    table_, crossing_ns, directions = synthetic_ring(0.2, 3.0, 60.0)
    edges = ring_edges(table_, SUPPLY)
    inside = crossing_ns[crossing_ns < 59.0]
    assert edges.times[:inside.size] * 1e9 == pytest.approx(inside, abs=1e-5)
    assert list(edges.nodes[:5]) == [0, 1, 2, 3, 4]
    assert list(edges.directions[:4]) == [1, -1, 1, -1]
    check_sequence(edges)


def test_out_of_order_ring_fails():
    table_, _, _ = synthetic_ring(0.2, 3.0, 60.0)
    table_["v(p3)"], table_["v(p4)"] = table_["v(p4)"].copy(), table_["v(p3)"].copy()
    with pytest.raises(TransferError):
        check_sequence(ring_edges(table_, SUPPLY))


# CONTINUOUS PHASE

@pytest.mark.parametrize("skew", [0.0, 0.12, -0.12])
def test_phase_of_a_synthetic_ring(skew):
    rate = 0.2  # transitions per ns
    table_, crossing_ns, _ = synthetic_ring(rate, 8.0, 120.0, skew=skew)
    edges = ring_edges(table_, SUPPLY)
    idle = idle_ring(table_, edges, 5e-9, 110e-9)
    assert idle.rate * 1e-9 == pytest.approx(rate, rel=1e-4)
    assert idle.offset == pytest.approx(-skew, abs=2e-3)
    assert map_check(table_, edges, SUPPLY, idle, 30e-9, 90e-9) < 2e-3
    # phase on the uniform grid: falling crossing k (0-based position) at first_ns + k / rate has phase k + 1
    for at_ns in (52.3, 61.9, 77.05):
        expected = 1 + (at_ns - 6.0) * rate
        assert phase_at(table_, edges, SUPPLY, at_ns * 1e-9, idle) == pytest.approx(expected, abs=5e-3)


def test_phase_advance_over_a_known_time():
    rate = 0.25
    table_, _, _ = synthetic_ring(rate, 6.0, 100.0)
    edges = ring_edges(table_, SUPPLY)
    idle = idle_ring(table_, edges, 5e-9, 95e-9)
    advance = phase_at(table_, edges, SUPPLY, 71.3e-9, idle) - phase_at(table_, edges, SUPPLY, 41.3e-9, idle)
    assert advance == pytest.approx(30 * rate, abs=5e-3)


def test_stalled_ring_fails():
    table_, _, _ = synthetic_ring(0.2, 3.0, 60.0)
    stalled = {name: (wave if name == "time" else np.full_like(wave, SUPPLY / 3)) for name, wave in table_.items()}
    edges = ring_edges(stalled, SUPPLY)
    with pytest.raises(TransferError):
        idle_ring(stalled, edges, 5e-9, 55e-9)


# FIGURES

def bent_transfer(slope=15.0, intercept=2.0, bend=0.0, jitter=0.0):
    x = np.array([0.2, 0.2, 0.25, 0.25, 0.3, 0.3, 0.35, 0.35, 0.4, 0.4, 0.6, 0.6])
    y = slope * x + intercept
    y[x > 0.5] += bend
    # equal and opposite at each interval: the fit does not move and the rms residual is the jitter
    fit = x < 0.5
    y[fit] += jitter * np.where(np.arange(x.size)[fit] % 2 == 0, 1.0, -1.0)
    return x, y


def test_linear_transfer_has_no_error():
    figures = linearity(*bent_transfer())
    assert figures["slope"] == pytest.approx(15.0, rel=1e-12)
    assert figures["intercept"] == pytest.approx(2.0, abs=1e-12)
    assert figures["chord_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["residual_ps"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bend", [0.3, -0.3])
def test_chord_error_of_a_known_bend(bend):
    # the 3Tc point moves by bend, so the chord over 0.4 ns moves by bend / 0.4
    chord = 15.0 + bend / 0.4
    figures = linearity(*bent_transfer(bend=bend))
    assert figures["chord"] == pytest.approx(chord, rel=1e-12)
    assert figures["chord_err_pct"] == pytest.approx(100 * (15.0 - chord) / chord, rel=1e-9)


def test_residual_of_a_known_jitter():
    # 0.03 transitions at 15 transitions per ns is 2 ps of interval
    figures = linearity(*bent_transfer(jitter=0.03))
    assert figures["residual_ps"] == pytest.approx(2.0, rel=1e-9)
    assert figures["slope"] == pytest.approx(15.0, rel=1e-12)


def test_linearity_needs_the_chord_ends():
    x, y = bent_transfer()
    keep = x < 0.5
    with pytest.raises(ValueError):
        linearity(x[keep], y[keep])
    with pytest.raises(ValueError):
        linearity(x, y[:-1])
    y[3] = np.nan
    with pytest.raises(ValueError):
        linearity(x, y)


def test_table_groups_by_interval():
    x = np.array([0.401, 0.2, 0.399, 0.202])
    y = np.array([8.0, 5.0, 9.0, 6.0])
    measurement = Measurement(x, y, np.zeros(4), 0.2, 0.0, 0.0, 0.0, 0.0)
    intervals, means = table(measurement)
    assert intervals == pytest.approx([0.201, 0.4])
    assert means == pytest.approx([5.5, 8.5])


def test_schedule_is_shuffled_and_complete():
    intervals = schedule()
    assert len(intervals) == sum(transfer.INTERVALS_TC.values())
    assert intervals.count(0.2) == transfer.INTERVALS_TC[1.0]
    steps = np.diff(intervals)
    assert (steps > 0).any() and (steps < 0).any()
    assert min(intervals) == pytest.approx(min(transfer.INTERVALS_TC) * transfer.TC_NS)
    assert max(intervals) == pytest.approx(3.1 * transfer.TC_NS)


def test_phase_spread_is_the_largest_gap():
    assert phase_spread([0.1, 0.3, 0.6, 0.9]) == pytest.approx(0.3)
    # 1.1 wraps onto 0.1, and the gap across 1.0 counts
    assert phase_spread([0.2, 0.15, 1.1, 0.1]) == pytest.approx(0.9)
    assert phase_spread([0.95, 0.05]) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        phase_spread([])


# INPUT

def test_garbled_table_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("time v(p0)\n0 0\n1e-12 zero\n")
    with pytest.raises(TransferError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TransferError):
        read_table(tmp_path / "transfer.txt")


def test_short_table_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("time v(p0)\n0 0\n1e-12 0.1\n")
    with pytest.raises(TransferError):
        read_table(path)


def test_each_frame_reads_its_own_clk():
    starts = [4.0, 9.0, 14.0]
    time_s = np.arange(0.0, 25.0, 0.005) * 1e-9
    clock = np.zeros_like(time_s)
    for start in starts:
        edge = start + transfer.CLK_AFTER_START_NS
        clock[(time_s >= edge * 1e-9) & (time_s < (edge + 2.5) * 1e-9)] = 1.8
    found = transfer.frame_clocks({"time": time_s, "v(clk)": clock}, 1.8, starts)
    assert found * 1e9 == pytest.approx([start + transfer.CLK_AFTER_START_NS for start in starts], abs=0.006)
