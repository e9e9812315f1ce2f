"""Ring transfer: advance per sample against the selector's input interval, read as a continuous phase.

The selector (forced to tap 2), the ring core and the phase sampler run in one transient. Each kept sample
has its own interval (t2 edge minus Stop edge), in an order that is not monotonic, and the carried-over
phase gives every sample a different starting phase.
"""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dootick import converter, kit
from dootick.tables import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("residue_selector", "ring", "phase_sampler")

TC_NS = 0.2
STAGES = 15
PERIOD_NS = 5.0
FIRST_START_NS = 4.0
START_HIGH_NS = 2.5
STOP_HIGH_NS = 1.0
TAP_HIGH_NS = 2.0
# the converter's clk, so that the ring has as long to settle at IL after a residue before the read
CLK_AFTER_START_NS = converter.CLK_AFTER_START_NS
# Stop comes early in the frame, so the latest residue (3.1 Tc at ss) ends well before clk
STOP_AFTER_START_NS = 0.3
RESET_NS = 20.0
# frames after reset with no Stop: the ring runs at IL alone, which sets the IL rate and the phase map
IL_FRAMES = 5
# frames after the last sample with no Stop: the ring settles at IL, and its crossings there check the phase
# read at the last clk edge
TAIL_FRAMES = 4
SETTLED_NS = 8.0
EDGE_PS = 60
SOURCE_OHM = 100
IBIAS_UA = 40.0
LOGIC_LOAD_FF = 2.0
RAMP_NS = 3.0
STEP_PS = 10
# the ring's nodes are read this long before the clk pin edge, ahead of the sampler's kick-back
READ_BEFORE_NS = 0.1
# a crossing this long after res has fallen is taken as one at IL
SETTLE_NS = 0.5

# wire loads of the top level (dootick.sp): the res route and the routes from the ring to the sampler
RES_WIRE_FF = 20.0
ROUTE_WIRE_FF = 2.0

# intervals in Tc and samples at each: Tc and 3Tc carry the chord, Tc to 2Tc the fit
# 0.7 Tc is there for the model's table: a code flop that decides late at its tap shortens the residue by
# its setup time, below Tc.
INTERVALS_TC = {0.7: 1, 0.9: 1, 1.0: 2, 1.2: 2, 1.35: 2, 1.5: 2, 1.65: 2, 1.8: 2, 2.0: 2, 2.5: 1, 3.0: 2,
                3.1: 1}
FIT_TC = (1.0, 2.0)
ORDER_SEED = 7

# a phase map is good for a node reading inside this share of the supply
MAP_SPAN = (0.12, 0.88)


class TransferError(RuntimeError):
    pass


def includes(corner="tt", supply=None, temp=None):
    """Model and cell includes: signoff's when it runs us, the kit's and the circuit files otherwise."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return f".include {header}\n.include {netlist}\n"
    lines = [kit.header(corner, supply, temp)]
    lines += [f".include {ROOT / 'circuit' / (cell + '.sp')}" for cell in CELLS]
    return "\n".join(lines) + "\n"


def schedule(intervals_tc=INTERVALS_TC, seed=ORDER_SEED):
    """Intervals in ns, one a kept sample, in a fixed shuffled order."""
    intervals = []
    for x, samples in intervals_tc.items():
        intervals += [x * TC_NS] * samples
    order = np.random.default_rng(seed).permutation(len(intervals))
    return [round(intervals[k], 6) for k in order]


# DECK

def _pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")"


def _pulses(starts_ns, high_ns, supply):
    edge = EDGE_PS / 1000
    points = [(0.0, 0)]
    for start in starts_ns:
        points += [(start, 0), (start + edge, supply), (start + edge + high_ns, supply),
                   (start + 2 * edge + high_ns, 0)]
    return _pwl(points)


def frames(intervals_ns, il_frames=IL_FRAMES, tail_frames=TAIL_FRAMES):
    """Start times of every frame, and the index of the first kept one."""
    reset_frames = int(np.ceil((RESET_NS - FIRST_START_NS) / PERIOD_NS))
    first_kept = reset_frames + il_frames
    total = first_kept + len(intervals_ns) + tail_frames
    return [FIRST_START_NS + k * PERIOD_NS for k in range(total)], first_kept


def deck(include_text, supply, intervals_ns, step_ps=STEP_PS, sampler=True, il_frames=IL_FRAMES,
         tail_frames=TAIL_FRAMES):
    """The transfer deck; without the sampler it only serves to read res widths."""
    starts, first_kept = frames(intervals_ns, il_frames, tail_frames)
    kept = starts[first_kept:first_kept + len(intervals_ns)]
    stops = [start + STOP_AFTER_START_NS for start in kept]
    taps = [stop + x for stop, x in zip(stops, intervals_ns)]
    clocks = [start + CLK_AFTER_START_NS for start in starts]
    end_ns = clocks[-1] + 0.3
    edge = EDGE_PS / 1000
    ring_nodes = [f"p{k}" for k in range(STAGES)]
    saved = ["clk", "sd", "t2", "res", *ring_nodes]

    lines = [
        "Dootick ring transfer",
        include_text,
        "* SUPPLIES AND BIAS",
        f"vsupply vdd 0 {_pwl([(0, 0), (RAMP_NS, supply)])}",
        f"vring vdd_ring 0 {_pwl([(0, 0), (RAMP_NS, supply)])}",
        f"ibias_source 0 ibias {_pwl([(0, 0), (RAMP_NS, f'{IBIAS_UA}u')])}",
        "rbias ibias 0 5meg",
        "",
        "* EDGES THROUGH THEIR SOURCE IMPEDANCE",
        f"vstart start_source 0 {_pulses(starts, START_HIGH_NS, supply)}",
        f"rstart start_source s0 {SOURCE_OHM}",
        f"vstop stop_source 0 {_pulses(stops, STOP_HIGH_NS, supply)}",
        f"rstop stop_source sd {SOURCE_OHM}",
        f"vtap tap_source 0 {_pulses(taps, TAP_HIGH_NS, supply)}",
        f"rtap tap_source t2 {SOURCE_OHM}",
        f"vclk clk_source 0 {_pulses(clocks, PERIOD_NS / 2, supply)}",
        f"rclk clk_source clk {SOURCE_OHM}",
        f"vrst rst_source 0 {_pwl([(0, 0), (RESET_NS, 0), (RESET_NS + edge, supply)])}",
        f"rrst rst_source rst_n {SOURCE_OHM}",
        f"vforce force_source 0 {_pwl([(0, 0), (RAMP_NS, supply)])}",
        f"rforce force_source force_en {SOURCE_OHM}",
        "",
        "* SELECTOR, TAP 2 FORCED",
        "xselect sd s0 0 0 0 0 0 0 0 0 t2 0 0 0 0 0 0 0 0 0 force_en 0 rst_n res vdd 0 residue_selector",
        f"cw_res res 0 {RES_WIRE_FF}f",
        "",
        "* RING CORE ON ITS OWN SUPPLY",
        "xring res ibias " + " ".join(reversed(ring_nodes)) + " vdd_ring 0 ring",
        *[f"cw_{node} {node} 0 {ROUTE_WIRE_FF}f" for node in ring_nodes],
        "",
        *(["* PHASE SAMPLER AND LOGIC LOAD",
           "xsample " + " ".join(reversed(ring_nodes)) + " clk "
           + " ".join(f"phx{k}" for k in range(STAGES - 1, -1, -1)) + " vdd 0 phase_sampler",
           *[f"cload{k} phx{k} 0 {LOGIC_LOAD_FF}f" for k in range(STAGES)], ""] if sampler else []),
        "* A sample's advance moved by up to 0.3 transition between the default reltol and 1e-4, and by under",
        "* 0.03 between 1e-4 and 1e-5 (doc/notes/ring-transfer.md).",
        ".options klu reltol=1e-4",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({node})" for node in saved) + " i(vring)",
        f"tran {step_ps}p {end_ns:.3f}n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata transfer.txt " + " ".join(f"v({node})" for node in saved) + " i(vring)",
        ".endc",
        ".end",
    ]
    timing = {"starts": starts, "first_kept": first_kept, "clocks": clocks, "end_ns": end_ns}
    return "\n".join(lines) + "\n", timing


# WAVEFORMS

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TransferError(f"{path}: no waveform table")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise TransferError(f"{path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise TransferError(f"{path}: waveform table is empty or ragged")
    if not np.all(np.isfinite(data)):
        raise TransferError(f"{path}: waveform table holds values that are not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(time_s, wave, level, hysteresis):
    """Times and directions (+1 rising, -1 falling) of mid-level crossings.

    A crossing counts only once the wave has been beyond level -/+ hysteresis since the last one, so a
    kick-back bump on a slow edge is not read as two transitions.
    """
    times, directions = [], []
    state = 1 if wave[0] > level else -1
    armed = False
    for k in range(1, len(wave)):
        value = wave[k]
        if not armed:
            if (state > 0 and value > level + hysteresis) or (state < 0 and value < level - hysteresis):
                armed = True
        if armed and ((state > 0 and value < level) or (state < 0 and value > level)):
            before = wave[k - 1]
            fraction = (level - before) / (value - before)
            times.append(time_s[k - 1] + fraction * (time_s[k] - time_s[k - 1]))
            state = -state
            directions.append(state)
            armed = False
    return np.array(times), np.array(directions, dtype=int)


@dataclass
class Edges:
    """Every mid-supply crossing of the ring nodes, in time order."""
    times: np.ndarray      # s
    nodes: np.ndarray      # stage output index
    directions: np.ndarray  # +1 rising, -1 falling


def ring_edges(table, supply, stages=STAGES, hysteresis_share=0.1):
    time_s = table["time"]
    level = supply / 2
    found = [crossings(time_s, table[f"v(p{k})"], level, hysteresis_share * supply) for k in range(stages)]
    times = np.concatenate([item[0] for item in found])
    nodes = np.concatenate([np.full(item[0].size, k) for k, item in enumerate(found)])
    directions = np.concatenate([item[1] for item in found])
    order = np.argsort(times, kind="stable")
    return Edges(times[order], nodes[order], directions[order])


def check_sequence(edges, stages=STAGES, after_s=0.0):
    """A running ring crosses its nodes in order, each in the direction opposite to its input's."""
    keep = edges.times > after_s
    nodes, directions = edges.nodes[keep], edges.directions[keep]
    if nodes.size < 2:
        raise TransferError("the ring made fewer than two transitions")
    step = (nodes[1:] - nodes[:-1]) % stages
    wrong = np.flatnonzero((step != 1) | (directions[1:] == directions[:-1]))
    if wrong.size:
        at = edges.times[keep][wrong[0] + 1]
        raise TransferError(f"ring transitions out of order at {at * 1e9:.3f} ns")


# PHASE READ
# The ring's phase is its asymptotic phase, which runs at a uniform rate at IL, scaled to 30 transitions a
# cycle. Rising and falling crossings are not evenly spaced in it (their IL delays differ), so a rising
# crossing sits at its count plus an offset measured at IL, and a falling one at its count.

@dataclass
class IdleRing:
    """The ring at IL: rate, rising-crossing offset and phase map, all from one stretch of the run."""
    rate: float          # transitions per second
    offset: float        # phase of a rising crossing past its count, transitions
    mapping: dict        # direction: (offsets_s, volts), the node's wave about its own crossing


def idle_ring(table, edges, begin_s, end_s):
    """Rate and rising-crossing offset from the crossings of a stretch at IL, and the phase map."""
    inside = (edges.times >= begin_s) & (edges.times <= end_s)
    times, directions = edges.times[inside], edges.directions[inside]
    if times.size < 3:
        raise TransferError("fewer than three ring transitions in the IL stretch; fL cannot be read")
    last = times.size - 1 if (times.size - 1) % 2 == 0 else times.size - 2
    rate = last / (times[last] - times[0])
    gaps = np.diff(times)
    after_rise = gaps[directions[:-1] > 0]
    after_fall = gaps[directions[:-1] < 0]
    if not after_rise.size or not after_fall.size:
        raise TransferError("the IL stretch lacks a rising or a falling crossing")
    rise_to_fall, fall_to_rise = after_rise.mean(), after_fall.mean()
    offset = (fall_to_rise - rise_to_fall) / (fall_to_rise + rise_to_fall)
    mapping = phase_map(table, edges, begin_s, end_s, span_s=0.9 / rate)
    return IdleRing(rate, offset, mapping)


def phase_map(table, edges, begin_s, end_s, span_s, points=200):
    """Node voltage against time to its own crossing, at IL, for rising and falling crossings.

    Each crossing inside [begin_s, end_s] gives the node's wave over +-span_s about its crossing, cut at the
    ends of the stretch; the waves of one direction are averaged where any is defined. Returns
    {direction: (offsets_s, volts)}, offsets negative before the crossing.
    """
    time_s = table["time"]
    offsets = np.linspace(-span_s, span_s, points)
    waves = {1: [], -1: []}
    for when, node, direction in zip(edges.times, edges.nodes, edges.directions):
        if begin_s <= when <= end_s:
            wave = np.interp(when + offsets, time_s, table[f"v(p{node})"])
            outside = (when + offsets < begin_s) | (when + offsets > end_s)
            waves[int(direction)].append(np.where(outside, np.nan, wave))
    result = {}
    for direction, group in waves.items():
        if not group:
            raise TransferError("no crossing at IL to build the phase map from")
        group = np.array(group)
        defined = np.any(np.isfinite(group), axis=0)
        mean = np.full(points, np.nan)
        mean[defined] = np.nanmean(group[:, defined], axis=0)
        result[direction] = (offsets[defined], mean[defined])
    return result


def _time_to_crossing(volts, direction, mapping, supply):
    """Time from a reading to the node's own crossing at IL (negative once past); None off the map."""
    offsets, wave = mapping[direction]
    if not MAP_SPAN[0] * supply <= volts <= MAP_SPAN[1] * supply:
        return None
    # the part of the map about the crossing that moves steadily toward the far rail
    rising = wave * direction
    middle = int(np.argmin(np.abs(offsets)))
    low = middle
    while low > 0 and rising[low - 1] < rising[low]:
        low -= 1
    high = middle
    while high < len(wave) - 1 and rising[high + 1] > rising[high]:
        high += 1
    target = volts * direction
    if not rising[low] <= target <= rising[high]:
        return None
    return -float(np.interp(target, rising[low:high + 1], offsets[low:high + 1]))


def crossing_phase(position, direction, idle):
    """Phase of the crossing at a position (0 for the run's first) in the run's time order."""
    return position + 1 + (idle.offset if direction > 0 else 0.0)


def phase_at(table, edges, supply, at_s, idle, stages=STAGES):
    """Continuous ring phase at at_s, in transitions, for a ring at IL at that time.

    The node next to cross and the node that crossed last are read through the IL phase map, and the one
    nearer mid-supply sets the phase from its own crossing at the IL rate.
    """
    time_s = table["time"]
    count = int(np.searchsorted(edges.times, at_s))
    if count == 0:
        raise TransferError(f"no ring transition before {at_s * 1e9:.3f} ns")
    last = count - 1
    last_node, last_direction = int(edges.nodes[last]), int(edges.directions[last])
    candidates = ((last_node + 1) % stages, -last_direction, count), (last_node, last_direction, last)
    readings = []
    for node, direction, position in candidates:
        volts = float(np.interp(at_s, time_s, table[f"v(p{node})"]))
        ahead = _time_to_crossing(volts, direction, idle.mapping, supply)
        if ahead is not None:
            readings.append((abs(volts - supply / 2), crossing_phase(position, direction, idle) - ahead * idle.rate))
    if not readings:
        raise TransferError(f"no ring node inside the phase map at {at_s * 1e9:.3f} ns")
    return min(readings)[1]


def map_check(table, edges, supply, idle, begin_s, end_s, tries=12):
    """Worst phase-map error, transitions, at points of an IL stretch between two of its crossings."""
    inside = np.flatnonzero((edges.times >= begin_s) & (edges.times <= end_s))
    if inside.size < 2:
        raise TransferError("the IL stretch has too few crossings to check the phase map")
    worst = 0.0
    for when in np.linspace(edges.times[inside[0]], edges.times[inside[-1]], tries + 2)[1:-1]:
        position = int(np.searchsorted(edges.times, when)) - 1
        exact = crossing_phase(position, edges.directions[position], idle) + (when - edges.times[position]) * idle.rate
        worst = max(worst, abs(phase_at(table, edges, supply, when, idle) - exact))
    return worst


# MEASUREMENT

@dataclass
class Measurement:
    intervals_ns: np.ndarray   # t2 edge minus Stop edge at the selector's pins, per kept sample
    advances: np.ndarray       # transitions per 5 ns frame, IL part included
    start_phases: np.ndarray   # phase at the previous clk edge, in transitions modulo 1
    rate_il: float             # IL transitions per ns
    read_error: float          # worst phase-map error against crossings at IL, transitions
    tail_error: float          # phase read at the last clk edge against the settled ring, transitions
    power_mw: float            # ring core with its drivers, kept frames
    wall_s: float


def _edge_times(table, name, level, begins_s):
    times, directions = crossings(table["time"], table[f"v({name})"], level, 0.1 * 2 * level)
    rises = times[directions > 0]
    found = []
    for begin in begins_s:
        later = rises[rises >= begin]
        if not later.size:
            raise TransferError(f"no {name} edge after {begin * 1e9:.3f} ns")
        found.append(later[0])
    return np.array(found)


def frame_clocks(table, supply, starts_ns):
    """Each frame's own clk edge (s), which comes after the next Start."""
    return _edge_times(table, "clk", supply / 2,
                       [(start + CLK_AFTER_START_NS - PERIOD_NS / 2) * 1e-9 for start in starts_ns])


def analyse(table, supply, timing, intervals_ns):
    """Per-sample intervals and advances from one transfer run's waveforms."""
    starts, first_kept = timing["starts"], timing["first_kept"]
    edges = ring_edges(table, supply)
    il_begin = (RESET_NS + 3.0) * 1e-9
    il_end = starts[first_kept] * 1e-9
    check_sequence(edges, after_s=il_begin)
    idle = idle_ring(table, edges, il_begin, il_end)
    read_error = map_check(table, edges, supply, idle, il_begin, il_end)

    clocks = frame_clocks(table, supply, starts)
    reads = clocks - READ_BEFORE_NS * 1e-9
    last_kept = first_kept + len(intervals_ns)
    phases = np.array([phase_at(table, edges, supply, read, idle) for read in reads[first_kept - 1:last_kept]])
    advances = np.diff(phases)

    # the settled tail: its last crossings give the phase at the last read exactly, at the IL rate
    tail = np.flatnonzero(edges.times > reads[last_kept - 1] + SETTLED_NS * 1e-9)
    if not tail.size:
        raise TransferError("the ring made no transition in the settled tail")
    position = tail[-1]
    settled = (crossing_phase(position, edges.directions[position], idle)
               - (edges.times[position] - reads[last_kept - 1]) * idle.rate)
    tail_error = abs(phases[-1] - settled)

    # where the last crossing before a read came at IL, it gives the phase exactly: check the map there
    times, directions = crossings(table["time"], table["v(res)"], supply / 2, 0.1 * supply)
    res_falls = times[directions < 0]
    for read in reads[first_kept - 1:last_kept]:
        position = int(np.searchsorted(edges.times, read)) - 1
        settled = res_falls[res_falls < read]
        if settled.size and edges.times[position] > settled[-1] + SETTLE_NS * 1e-9:
            exact = (crossing_phase(position, edges.directions[position], idle)
                     + (read - edges.times[position]) * idle.rate)
            read_error = max(read_error, abs(phase_at(table, edges, supply, read, idle) - exact))

    kept_starts = np.array(starts[first_kept:last_kept]) * 1e-9
    stops = _edge_times(table, "sd", supply / 2, kept_starts)
    taps = _edge_times(table, "t2", supply / 2, stops)
    intervals = (taps - stops) * 1e9
    if intervals.size != len(intervals_ns) or np.max(np.abs(intervals - np.array(intervals_ns))) > 0.03:
        raise TransferError("the measured intervals do not follow the schedule")

    window = (reads[first_kept - 1], reads[last_kept - 1])
    inside = (table["time"] >= window[0]) & (table["time"] <= window[1])
    current = -np.trapezoid(table["i(vring)"][inside], table["time"][inside]) / (window[1] - window[0])
    return Measurement(intervals, advances, np.mod(phases[:-1], 1.0), idle.rate * 1e-9, read_error,
                       tail_error, current * supply * 1e3, 0.0)


def measure(workdir, include_text, supply, intervals_ns=None, step_ps=STEP_PS, name="transfer"):
    """Run one transfer transient and return its Measurement.

    workdir: run folder; include_text: model and cell includes (see includes()); supply: volts;
    intervals_ns: one interval a kept sample (default schedule()); step_ps: step ceiling.
    Measurement.intervals_ns and .advances hold one entry a kept sample, the advance in transitions per
    5 ns frame with the IL part included. Raises TransferError when ngspice fails or a figure is missing.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    intervals_ns = schedule() if intervals_ns is None else list(intervals_ns)
    text, timing = deck(include_text, supply, intervals_ns, step_ps)
    began = time.monotonic()
    try:
        log = run_ngspice(text, workdir, f"{name}.sp")
    except RuntimeError as error:
        raise TransferError(str(error)) from error
    (workdir / f"{name}.log").write_text(log)
    table_path = workdir / "transfer.txt"
    result = analyse(read_table(table_path), supply, timing, intervals_ns)
    result.wall_s = time.monotonic() - began
    print(f"# {name}: ngspice and analysis {result.wall_s:.0f} s", file=sys.stderr, flush=True)
    return result


def table(measurement, tolerance_ns=0.01):
    """Mean advance against interval: (intervals_ns, mean_advances), one row per scheduled interval."""
    nominal = np.round(measurement.intervals_ns / tolerance_ns) * tolerance_ns
    rows = []
    for value in np.unique(nominal):
        group = np.abs(nominal - value) < tolerance_ns / 2
        rows.append((measurement.intervals_ns[group].mean(), measurement.advances[group].mean()))
    rows = np.array(rows)
    return rows[:, 0], rows[:, 1]


# FIGURES

def linearity(intervals_ns, advances, tc_ns=TC_NS, tolerance_ns=0.01):
    """Slope and intercept over Tc to 2Tc, the chord error in percent and the rms residual in ps."""
    x = np.asarray(intervals_ns, dtype=float)
    y = np.asarray(advances, dtype=float)
    if x.size != y.size or x.size == 0 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("intervals and advances must be finite and of one length")
    fit = (x >= tc_ns - tolerance_ns) & (x <= 2 * tc_ns + tolerance_ns)
    if np.unique(np.round(x[fit], 3)).size < 3:
        raise ValueError("the fit over Tc to 2Tc needs three or more distinct intervals")
    slope, intercept = np.polyfit(x[fit], y[fit], 1)
    low = np.abs(x - tc_ns) <= tolerance_ns
    high = np.abs(x - 3 * tc_ns) <= tolerance_ns
    if not low.any() or not high.any():
        raise ValueError("the chord needs samples at Tc and at 3Tc")
    chord = (y[high].mean() - y[low].mean()) / (x[high].mean() - x[low].mean())
    residual = y[fit] - (slope * x[fit] + intercept)
    return {
        "slope": slope,
        "intercept": intercept,
        "chord": chord,
        "chord_err_pct": 100.0 * (slope - chord) / chord,
        "residual_ps": 1e3 * float(np.sqrt(np.mean(residual ** 2))) / abs(slope),
    }


def phase_spread(start_phases):
    """Largest gap between the starting phases on a unit circle, in transitions; small when they are spread."""
    phases = np.sort(np.mod(np.asarray(start_phases, dtype=float), 1.0))
    if phases.size == 0:
        raise ValueError("no starting phases")
    gaps = np.diff(np.concatenate([phases, phases[:1] + 1.0]))
    return float(gaps.max())


# COMMAND

def settings(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--fine", action="store_true",
                        help="fine sweep at two step ceilings, telling numerical pulling from the circuit's")
    parser.add_argument("--ceilings", default="10,5", help="step ceilings of the fine sweep, ps")
    args = parser.parse_args(argv)
    process = os.environ.get("SIGNOFF_PROCESS", args.corner)
    if process not in kit.CORNERS:
        parser.error(f"unknown corner {process!r}")
    supply = float(os.environ.get("SIGNOFF_VDD", kit.CORNERS[process][1]))
    workdir = Path(args.workdir or Path("build") / "transfer" / args.corner)
    workdir.mkdir(parents=True, exist_ok=True)
    return args, process, supply, workdir


def report(measurement):
    figures = linearity(measurement.intervals_ns, measurement.advances)
    print(f"slope = {figures['slope']:.4f}")
    print(f"intercept = {figures['intercept']:.4f}")
    print(f"chord_slope = {figures['chord']:.4f}")
    print(f"chord_err_pct = {abs(figures['chord_err_pct']):.4f}")
    print(f"chord_err_signed_pct = {figures['chord_err_pct']:.4f}")
    print(f"residual_ps = {figures['residual_ps']:.4f}")
    print(f"advance_max = {measurement.advances.max():.4f}")
    print(f"advance_min = {measurement.advances.min():.4f}")
    print(f"il_rate_per_ns = {measurement.rate_il:.5f}")
    print(f"phase_read_err = {measurement.read_error:.5f}")
    print(f"phase_settled_err = {measurement.tail_error:.5f}")
    print(f"start_phase_gap = {phase_spread(measurement.start_phases):.4f}")
    print(f"ring_power_mw = {measurement.power_mw:.4f}")
    return figures


def fine_sweep(workdir, include_text, supply, ceilings_ps):
    """Intervals 1.0 to 2.0 Tc in 5 ps steps plus the chord ends, once at each step ceiling."""
    grid = np.round(np.arange(TC_NS, 2 * TC_NS + 1e-9, 0.005), 6)
    intervals = list(grid) + [3 * TC_NS] * 4 + [TC_NS] * 3
    order = np.random.default_rng(ORDER_SEED).permutation(len(intervals))
    intervals = [float(intervals[k]) for k in order]
    for ceiling in ceilings_ps:
        result = measure(workdir / f"fine_{ceiling:g}ps", include_text, supply, intervals, ceiling,
                         name=f"fine_{ceiling:g}ps")
        figures = linearity(result.intervals_ns, result.advances)
        label = f"{ceiling:g}ps".replace(".", "p")
        print(f"fine_{label}_slope = {figures['slope']:.4f}")
        print(f"fine_{label}_chord_err_pct = {figures['chord_err_pct']:.4f}")
        print(f"fine_{label}_residual_ps = {figures['residual_ps']:.4f}")
        print(f"fine_{label}_phase_read_err = {result.read_error:.5f}")
        np.savetxt(workdir / f"fine_{label}.txt", np.column_stack([result.intervals_ns, result.advances,
                                                                  result.start_phases]),
                   header="interval_ns advance start_phase", fmt="%.6f")


def main(argv=None):
    args, process, supply, workdir = settings(argv)
    temp = os.environ.get("SIGNOFF_TEMP")
    include_text = includes(process, supply, None if temp is None else float(temp))
    try:
        if args.fine:
            fine_sweep(workdir, include_text, supply, [float(c) for c in args.ceilings.split(",")])
        else:
            measurement = measure(workdir, include_text, supply)
            report(measurement)
            np.savetxt(workdir / "samples.txt", np.column_stack([measurement.intervals_ns,
                                                                 measurement.advances,
                                                                 measurement.start_phases]),
                       header="interval_ns advance start_phase", fmt="%.6f")
            print(f"run_s = {measurement.wall_s:.1f}")
    except (TransferError, ValueError) as error:
        print(f"transfer failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
