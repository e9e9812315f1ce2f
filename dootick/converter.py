"""Whole-converter transistor runs: deck, ngspice, and the capture the logic reads."""

import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dootick import kit
from dootick.tables import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ("conditioner", "delay_cell", "residue_selector", "ring", "phase_sampler")
PARENT_CELLS = ("flash_line", "dootick")

PERIOD_NS = 5.0
# the first Start comes after the supply ramp (RAMP_NS), so no input rises above the supply
FIRST_START_NS = 4.0
START_HIGH_NS = 2.5
STOP_HIGH_NS = 1.0
# the flops that Stop clocks miss an edge after a shorter low time
MIN_LOW_NS = 0.5
# clk rises 0.5 ns after the next Start pin edge: after the latest residue (5.37 ns after its Start at ss on
# the kit cells' extracted layouts, interval 8) with 0.1 ns for the ring to leave IH, and before the next
# code change (the next Stop plus 0.62 ns at ff)
CLK_AFTER_START_NS = 5.5
RESET_NS = 20.0
# samples that start before this are discarded, the ring having started at IH under reset
DISCARD_NS = 25.0
KEPT_SAMPLES = 16
EDGE_PS = 60
SOURCE_OHM = 100
IBIAS_UA = 40.0
LOGIC_LOAD_FF = 2.0
# The step ceiling follows the print step. Coarser steps lock the ring's slow IL edges to the sample
# clock, and the counts stop dithering (doc/notes/converter-run-time.md).
STEP_PS = 10

# The supply, bias and trim sources ramp up from zero at power-up; the transient starts from all nodes at
# zero (uic), because the whole converter's operating point does not converge: a ring oscillator has no
# stable one, and ngspice's fallback pseudo-transient took minutes (doc/notes/converter-run-time.md).
RAMP_NS = 3.0

# a logic level is read this long before the clk pin edge, as a flop would register it
SAMPLE_BEFORE_PS = 20
# a sampled level inside this share of the supply is neither 0 nor 1
UNDECIDED = (0.25, 0.75)

MODES = {"normal": (0, 0, 0), "tap2": (1, 1, 0), "tap4": (1, 1, 1), "forced": (1, 1, 0)}
# force_sel rises this long after a clk edge, as the logic's own flop would raise it
FORCE_SWITCH_AFTER_CLK_NS = 0.5


class ConverterError(RuntimeError):
    pass


def includes(corner="tt"):
    """Model and cell includes: signoff's when it runs us, the kit's otherwise."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    lines = []
    if header and netlist:
        lines += [f".include {header}", f".include {netlist}"]
    else:
        lines.append(kit.header(corner))
        lines += [f".include {ROOT / 'circuit' / (cell + '.sp')}" for cell in LEAF_CELLS]
    lines += [f".include {ROOT / 'circuit' / (cell + '.sp')}" for cell in PARENT_CELLS]
    return "\n".join(lines) + "\n"


def sample_count(mode="normal", kept=KEPT_SAMPLES):
    """Samples simulated: reset and discarded ones, the kept ones, and one that carries the last count.

    A forced-tap run takes one sample more, because the logic's calibration switches taps one edge after
    its last sum. The forced run holds tap 2 for that many samples, then tap 4 for as many again and the
    sample taken while force_sel switches, which the calibration drops.
    """
    first_kept = int(np.ceil((DISCARD_NS - FIRST_START_NS) / PERIOD_NS))
    if mode == "forced":
        return first_kept, first_kept + 2 * (KEPT_SAMPLES + 2) + 1
    return first_kept, first_kept + kept + 1 + (mode != "normal")


def held_intervals(kept):
    """Every simulated sample's interval: the first kept one through reset and discard, the last once more."""
    first_kept = sample_count()[0]
    return [kept[0]] * first_kept + list(kept) + [kept[-1]]


def forced_switch_sample():
    """The sample of a forced run during which force_sel rises, which the calibration drops."""
    first_kept, _ = sample_count("forced")
    return first_kept + KEPT_SAMPLES + 1


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")"


def _ramp(level):
    """A source that rises from 0 with the supply at power-up."""
    return _pwl([(0, 0), (RAMP_NS, level)])


def _pulse_train(starts_ns, high_ns, supply):
    edge = EDGE_PS / 1000
    points = [(0.0, 0)]
    for start in starts_ns:
        if start < points[-1][0] + (MIN_LOW_NS if len(points) > 1 else 0.0):
            raise ValueError(f"an edge at {start:.3f} ns comes less than {MIN_LOW_NS} ns after the last pulse")
        points += [(start, 0), (start + edge, supply), (start + edge + high_ns, supply),
                   (start + 2 * edge + high_ns, 0)]
    return _pwl(points)


def deck(include_text, supply, vtrim, intervals_ns, mode="normal", start_high_ns=START_HIGH_NS,
         kept=KEPT_SAMPLES):
    """One transient of the whole converter, with one interval per sample (None for a frame without Stop)."""
    first_kept, total = sample_count(mode, kept)
    intervals = list(intervals_ns)
    if len(intervals) != total:
        raise ValueError(f"{len(intervals)} intervals given, {total} samples simulated")
    cal_en, force_en, force_sel = MODES[mode]
    starts = [FIRST_START_NS + k * PERIOD_NS for k in range(total)]
    stops = [start + x for start, x in zip(starts, intervals) if x is not None]
    clocks = [start + CLK_AFTER_START_NS for start in starts]
    select = _ramp(force_sel * supply)
    if mode == "forced":
        switch = clocks[forced_switch_sample() - 1] + FORCE_SWITCH_AFTER_CLK_NS
        select = _pwl([(0, 0), (switch, 0), (switch + EDGE_PS / 1000, supply)])
    end_ns = clocks[-1] + 0.5
    edge = EDGE_PS / 1000
    codes = " ".join(f"code{k}" for k in range(8, 0, -1))
    phases = " ".join(f"phx{k}" for k in range(14, -1, -1))
    saved = ["clk", *[f"code{k}" for k in range(1, 9)], "over", "hit", *[f"phx{k}" for k in range(15)],
             "xdut.res", "vdd"]

    lines = [
        f"Dootick converter, {mode}",
        include_text,
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 {_ramp(supply)}",
        f"vtrim_source trim_source 0 {_ramp(f'{vtrim:.6f}')}",
        "rtrim trim_source vtrim 1k",
        "ctrim vtrim 0 1p",
        f"ibias_source 0 ibias {_ramp(f'{IBIAS_UA}u')}",
        "rbias ibias 0 5meg",
        "",
        "* EDGES THROUGH THEIR SOURCE IMPEDANCE",
        f"vstart start_source 0 {_pulse_train(starts, start_high_ns, supply)}",
        f"rstart start_source start {SOURCE_OHM}",
        f"vstop stop_source 0 {_pulse_train(stops, STOP_HIGH_NS, supply)}",
        f"rstop stop_source stop {SOURCE_OHM}",
        f"vclk clk_source 0 {_pulse_train(clocks, PERIOD_NS / 2, supply)}",
        f"rclk clk_source clk {SOURCE_OHM}",
        f"vrst rst_source 0 {_pwl([(0, 0), (RESET_NS, 0), (RESET_NS + edge, supply)])}",
        f"rrst rst_source rst_n {SOURCE_OHM}",
        f"vcal cal_source 0 {_ramp(cal_en * supply)}",
        f"rcal cal_source cal_en {SOURCE_OHM}",
        f"vforce force_source 0 {_ramp(force_en * supply)}",
        f"rforce force_source force_en {SOURCE_OHM}",
        f"vsel sel_source 0 {select}",
        f"rsel sel_source force_sel {SOURCE_OHM}",
        "",
        "* CONVERTER",
        f"xdut start stop clk rst_n vtrim ibias cal_en force_en force_sel {codes} over hit {phases} vdd 0 dootick",
        "",
        "* LOGIC LOAD",
        *[f"cload_code{k} code{k} 0 {LOGIC_LOAD_FF}f" for k in range(1, 9)],
        f"cload_over over 0 {LOGIC_LOAD_FF}f",
        f"cload_hit hit 0 {LOGIC_LOAD_FF}f",
        *[f"cload_phx{k} phx{k} 0 {LOGIC_LOAD_FF}f" for k in range(15)],
        "",
        "* KLU factors this matrix several times faster than the default sparse solver",
        ".options klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({node})" for node in saved) + " i(vsupply)",
        f"tran {STEP_PS}p {end_ns:.3f}n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata converter.txt " + " ".join(f"v({node})" for node in saved) + " i(vsupply)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", {"starts": starts, "clocks": clocks, "first_kept": first_kept,
                                     "kept": total - first_kept - 1,
                                     "end_ns": end_ns}


@dataclass
class Run:
    mode: str
    capture: Path          # kept records plus the one that carries the last count
    records: int
    residue_ns: np.ndarray  # width of each kept residue pulse
    residue_end_ns: np.ndarray  # end of each kept residue after its Start pin edge
    residue_sample: np.ndarray  # the sample each kept residue belongs to
    power_mw: float
    wall_s: float


def _read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 10:
        raise ConverterError(f"{path}: waveform table is empty or ragged")
    return {name: data[:, k] for k, name in enumerate(names)}


def _rising(time_s, wave, level):
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def _falling(time_s, wave, level):
    return _rising(time_s, -wave, -level)


def _bit(time_s, wave, at_s, supply, name):
    value = float(np.interp(at_s, time_s, wave))
    if UNDECIDED[0] * supply < value < UNDECIDED[1] * supply:
        raise ConverterError(f"{name} reads {value:.3f} V at {at_s * 1e9:.3f} ns, neither 0 nor 1")
    return "1" if value > supply / 2 else "0"


def extract(table, supply, timing):
    """Capture lines at each clk edge from the first kept sample on, the kept residues and power.

    Returns the lines, then the width, end (after its own Start pin edge) and sample of every residue
    pulse that starts in the kept window, and the mean power over that window.
    """
    time_s = table["time"]
    level = supply / 2
    clock = _rising(time_s, table["v(clk)"], level)
    first_kept = timing["first_kept"]
    expected = timing["clocks"]
    if clock.size != len(expected):
        raise ConverterError(f"{clock.size} clk edges, expected {len(expected)}")
    lines = []
    for edge in clock[first_kept:]:
        at = edge - SAMPLE_BEFORE_PS * 1e-12
        code = "".join(_bit(time_s, table[f"v(code{k})"], at, supply, f"code{k}") for k in range(8, 0, -1))
        over = _bit(time_s, table["v(over)"], at, supply, "over")
        hit = _bit(time_s, table["v(hit)"], at, supply, "hit")
        phase = "".join(_bit(time_s, table[f"v(phx{k})"], at, supply, f"phx{k}") for k in range(14, -1, -1))
        lines.append(f"{edge * 1e9:.3f} {code} {over} {hit} {phase}")

    last_kept = min(first_kept + timing.get("kept", KEPT_SAMPLES), len(timing["starts"]) - 1)
    window = (timing["starts"][first_kept] * 1e-9, timing["starts"][last_kept] * 1e-9)
    rises = _rising(time_s, table["v(xdut.res)"], level)
    falls = _falling(time_s, table["v(xdut.res)"], level)
    starts_s = np.array(timing["starts"]) * 1e-9
    # a residue belongs to the sample whose clk edge comes next, which is after the next Start
    clocks_s = np.array(timing["clocks"]) * 1e-9
    kept = (clocks_s[first_kept - 1], clocks_s[last_kept - 1])
    widths, ends, samples = [], [], []
    for rise in rises[(rises >= kept[0]) & (rises < kept[1])]:
        later = falls[falls > rise]
        if later.size:
            sample = int(np.flatnonzero(clocks_s > rise)[0])
            widths.append((later[0] - rise) * 1e9)
            # the end of the residue, timed from the Start pin edge of its own sample
            ends.append((later[0] - starts_s[sample]) * 1e9)
            samples.append(sample)
    inside = (time_s >= window[0]) & (time_s <= window[1])
    current = -np.trapezoid(table["i(vsupply)"][inside], time_s[inside]) / (window[1] - window[0])
    return lines, np.array(widths), np.array(ends), np.array(samples, dtype=int), current * supply * 1e3


def simulate(workdir, include_text, supply, vtrim, intervals_ns, mode="normal", start_high_ns=START_HIGH_NS,
             kept=KEPT_SAMPLES):
    """Run one converter transient and write its capture; raise when anything is missing."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text, timing = deck(include_text, supply, vtrim, intervals_ns, mode, start_high_ns, kept)
    wall = time.monotonic()
    log = run_ngspice(text, workdir, "converter.sp")
    (workdir / "converter.log").write_text(log)
    table_path = workdir / "converter.txt"
    if not table_path.is_file():
        raise ConverterError(f"ngspice wrote no waveforms in {workdir}")
    lines, widths, ends, samples, power_mw = extract(_read_table(table_path), supply, timing)
    capture = workdir / "capture.txt"
    capture.write_text("\n".join(lines) + "\n")
    wall = time.monotonic() - wall
    print(f"note: ngspice {workdir.name} ({mode}) took {wall:.0f} s", flush=True)
    return Run(mode, capture, len(lines), widths, ends, samples, power_mw, wall)


def run_many(jobs, workers):
    """Run (name, kwargs) jobs on a pool bounded by count; each kwargs goes to simulate()."""
    if not isinstance(workers, int) or workers < 1:
        raise ValueError(f"the number of ngspice workers must be a positive count, not {workers!r}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(simulate, **kwargs) for name, kwargs in jobs}
        return {name: future.result() for name, future in futures.items()}
