"""Every block's shortest bench at the crossings of the supply, temperature and res/cap ranges."""

import argparse
import hashlib
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dootick import converter, kit, start_width, transfer, trim
from dootick.tables import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("trim", "front", "ring", "transfer")


@dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temp: float
    rescap: str

    def header(self):
        return kit.header(self.process, self.vdd, self.temp, rescap=self.rescap)

    def label(self):
        return f"{self.process} {self.temp:g} C {self.vdd:g} V res/cap {self.rescap}"


CROSSINGS = {
    "ss_cold": Crossing("ss", 1.62, -40, "high"),
    "ff_hot_1v62": Crossing("ff", 1.62, 85, "low"),
    "ff_cold_1v98": Crossing("ff", 1.98, -40, "low"),
    "ss_rescap_low": Crossing("ss", 1.62, -40, "low"),
    "ff_rescap_high": Crossing("ff", 1.98, 85, "high"),
}

# LIMITS AND BUDGETS
TC_TARGET_PS = trim.TARGET_PS
TC_SPREAD = 0.005
TAP_ERROR_PS = 0.8
FH_MIN_MHZ = 400.0
START_MAX_NS = 20.0
FL_MAX_MHZ = 10.0
CHORD_ERR_PCT = 1.0
RESIDUAL_PS = 1.0
ADVANCE_MAX = 26.0

# FRONT END RUNS
# The short Start-width bench's frame count, with every Start high for 2.5 ns. Its first round of three
# frames follows the power-up and is not judged.
FRONT_FRAMES = 9
FRONT_SKIPPED = 3
FRONT_WIDTH_NS = start_width.NOMINAL_NS
FRONT_RUNS = {"top": (start_width.TOP_NS, "normal"), "tap2": (0.1, "tap2")}

RING_CELLS = ("ring", "phase_sampler")


class RunError(RuntimeError):
    """A simulation that did not run or left no figures."""


# JUDGING

@dataclass
class Figure:
    name: str
    value: float
    low: float = -np.inf
    high: float = np.inf
    digits: int = 3
    above: bool = False  # the lower bound itself fails

    @property
    def passed(self):
        over = self.value > self.low if self.above else self.value >= self.low
        return bool(np.isfinite(self.value) and over and self.value <= self.high)

    def text(self):
        if self.above:
            limit = f"> {self.low:g}, <= {self.high:g}"
        elif np.isfinite(self.low) and np.isfinite(self.high):
            limit = f"{self.low:g} to {self.high:g}"
        elif np.isfinite(self.low):
            limit = f">= {self.low:g}"
        elif np.isfinite(self.high):
            limit = f"<= {self.high:g}"
        else:
            return f"{self.name} {self.value:.{self.digits}f}"
        return f"{self.name} {self.value:.{self.digits}f} ({limit}) {'pass' if self.passed else 'FAIL'}"


def judged(figures):
    return all(figure.passed for figure in figures if np.isfinite(figure.low) or np.isfinite(figure.high))


def passed(figures, note=""):
    """A line passes only with figures, every one within its limit, and nothing noted against it."""
    return bool(figures) and judged(figures) and not note


def line(block, name, figures, note=""):
    verdict = "pass" if passed(figures, note) else "FAIL"
    parts = [figure.text() for figure in figures] + ([note] if note else [])
    return f"{block:<11} {name:<15} {verdict:<4}  " + ", ".join(parts)


def trim_figures(values, supply):
    """vtrim, fitted Tc and tap error from the trim log's figures; found must be 1 for vtrim to count."""
    try:
        found = int(values["found"])
        vtrim = float(values["vtrim"])
        s0 = float(values["s0"])
        edges = np.array([float(values[f"t{k}"]) for k in range(1, trim.TAPS + 1)])
    except (KeyError, ValueError) as error:
        raise RunError(f"trim figure missing or unreadable: {error}") from None
    low, high = trim.LOW_V, supply - trim.HEADROOM_V
    figures = [Figure("vtrim_v", vtrim if found == 1 else np.nan, low, high, 4)]
    if s0 < 0 or np.any(edges < 0):
        return figures + [Figure("tc_ps", np.nan, TC_TARGET_PS * (1 - TC_SPREAD), TC_TARGET_PS * (1 + TC_SPREAD), 2),
                          Figure("tap_error_ps_rms", np.nan, high=TAP_ERROR_PS)]
    rises = (edges - s0) * 1e12
    index = np.arange(1, trim.TAPS + 1)
    slope, offset = np.polyfit(index, rises, 1)
    error = float(np.sqrt(np.mean((rises - (slope * index + offset)) ** 2)))
    return figures + [Figure("tc_ps", float(slope), TC_TARGET_PS * (1 - TC_SPREAD), TC_TARGET_PS * (1 + TC_SPREAD), 2),
                      Figure("tap_error_ps_rms", error, high=TAP_ERROR_PS)]


def front_figures(frames, skipped=FRONT_SKIPPED):
    """Pulses that are not exactly one a frame, and the pulse widths, over the judged frames."""
    kept = frames[skipped:]
    if not kept:
        raise RunError("no front-end frame to judge")
    widths = np.array([frame["width_ns"] for frame in kept], dtype=float)
    wrong = sum(int(frame["pulses"] != 1) for frame in kept)
    finite = widths[np.isfinite(widths)]
    figures = [Figure("frames_not_one_pulse", wrong, 0, 0, 0)]
    for name, value in (("width_mean_ns", np.mean(finite) if finite.size else np.nan),
                        ("width_min_ns", np.min(finite) if finite.size else np.nan),
                        ("width_max_ns", np.max(finite) if finite.size else np.nan)):
        figures.append(Figure(name, float(value), digits=4))
    return figures


RING_FIGURE = re.compile(r"^(f_ih_mhz|f_il_mhz|start_ns) = (\S+)\s*$", re.M)


def parse_ring(log):
    """f_ih_mhz, f_il_mhz and start_ns from the ring deck's log; each must appear exactly once."""
    found = {}
    for name, value in RING_FIGURE.findall(log):
        if name in found:
            raise RunError(f"ring figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise RunError(f"ring figure {name} = {value} is not a number") from None
    missing = {"f_ih_mhz", "f_il_mhz", "start_ns"} - set(found)
    if missing:
        raise RunError(f"ring figures missing: {', '.join(sorted(missing))}")
    return found


def ring_figures(values):
    # a stalled ring prints fL = 0, which the lower bound fails
    return [Figure("f_ih_mhz", values["f_ih_mhz"], low=FH_MIN_MHZ, digits=1),
            Figure("start_ns", values["start_ns"], high=START_MAX_NS, digits=2),
            Figure("f_il_mhz", values["f_il_mhz"], low=0.0, high=FL_MAX_MHZ, digits=2, above=True)]


def transfer_figures(intervals_ns, advances):
    figures = transfer.linearity(intervals_ns, advances)
    return [Figure("chord_err_pct", abs(figures["chord_err_pct"]), high=CHORD_ERR_PCT, digits=2),
            Figure("residual_ps", figures["residual_ps"], high=RESIDUAL_PS, digits=2),
            Figure("advance_max", float(np.max(advances)), high=ADVANCE_MAX, digits=2),
            Figure("advance_min", float(np.min(advances)), digits=2),
            Figure("slope_per_ns", figures["slope"], digits=2)]


# INCLUDES

def swap_header(text, crossing):
    """Put the crossing's header in place of the corner header a bench's own include text starts with."""
    default = kit.header(crossing.process)
    if not text.startswith(default):
        raise RunError("include text does not start with the corner header")
    return crossing.header() + text[len(default):]


def ring_includes(crossing):
    return crossing.header() + "".join(f".include {ROOT / 'circuit' / cell}.sp\n" for cell in RING_CELLS)


def ring_deck(crossing, path=ROOT / "benches" / "ring.sp"):
    title, _, body = path.read_text().partition("\n")
    return f"{title}\n{ring_includes(crossing)}{body}"


# RUNS
# Each job starts exactly one ngspice process, so the pool's size bounds the processes.

def _ngspice(text, folder, name, tag):
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    try:
        log = run_ngspice(text, folder, name)
    except RuntimeError as error:
        raise RunError(str(error).splitlines()[0]) from None
    (folder / (Path(name).stem + ".log")).write_text(log)
    print(f"note: ngspice {tag} took {time.monotonic() - began:.0f} s", flush=True)
    return log


def run_trim(crossing, folder, tag):
    includes = swap_header(trim.development_includes(crossing.process), crossing)
    log = _ngspice(trim.deck(includes, crossing.vdd), folder, "trim.sp", tag)
    return trim_figures(trim._figures(log), crossing.vdd)


def run_front(crossing, folder, vtrim, interval_ns, mode, tag):
    includes = swap_header(start_width.front_includes(crossing.process), crossing)
    frames = [(FRONT_WIDTH_NS, interval_ns)] * FRONT_FRAMES
    text, timing = start_width.front_deck(includes, crossing.vdd, vtrim, frames, mode)
    _ngspice(text, folder, "front.sp", tag)
    try:
        table = converter._read_table(folder / "front.txt")
    except (OSError, ValueError, converter.ConverterError) as error:
        raise RunError(f"front-end table unreadable: {error}") from None
    return front_figures(start_width.front_frames(table, crossing.vdd, timing))


def run_ring(crossing, folder, tag):
    return ring_figures(parse_ring(_ngspice(ring_deck(crossing), folder, "ring.sp", tag)))


def run_transfer(crossing, folder, tag):
    includes = swap_header(transfer.includes(crossing.process), crossing)
    intervals = transfer.schedule()
    text, timing = transfer.deck(includes, crossing.vdd, intervals)
    _ngspice(text, folder, "transfer.sp", tag)
    try:
        table = transfer.read_table(folder / "transfer.txt")
    except transfer.TransferError as error:
        raise RunError(str(error)) from None
    # a ring that stalls or runs out of order stops the analysis: that is a miss of the block, not a failed run
    try:
        measurement = transfer.analyse(table, crossing.vdd, timing, intervals)
        figures = transfer_figures(measurement.intervals_ns, measurement.advances)
    except (transfer.TransferError, ValueError) as error:
        return [], str(error)
    np.savetxt(folder / "samples.txt", np.column_stack([measurement.intervals_ns, measurement.advances,
                                                         measurement.start_phases]),
               header="interval_ns advance start_phase", fmt="%.6f")
    return figures + [Figure("phase_read_err", measurement.read_error, digits=3),
                      Figure("phase_settled_err", measurement.tail_error, digits=3)], ""


def schematic_digest(cells=("conditioner", "delay_cell", "flash_line", "residue_selector", "dootick", "ring",
                            "phase_sampler")):
    parts = []
    for cell in cells:
        path = ROOT / "circuit" / f"{cell}.sp"
        stamp = time.strftime("%H:%M:%S", time.gmtime(path.stat().st_mtime))
        parts.append(f"{cell} {hashlib.sha1(path.read_bytes()).hexdigest()[:10]} ({stamp})")
    return "schematic: " + ", ".join(parts)


class Results:
    def __init__(self):
        self.lock = threading.Lock()
        self.failed_runs = 0
        self.misses = 0

    def report(self, block, name, figures, note=""):
        text = line(block, name, figures, note)
        with self.lock:
            self.misses += int(not passed(figures, note))
            print(text, flush=True)

    def error(self, block, name, error):
        with self.lock:
            self.failed_runs += 1
            print(f"{block:<11} {name:<15} ERROR {error}", flush=True)


def run_all(workdir, names, blocks, workers):
    results = Results()
    workdir = Path(workdir)
    print(schematic_digest(), flush=True)
    for name in names:
        print(f"crossing {name}: {CROSSINGS[name].label()}", flush=True)

    def guarded(block, name, job):
        try:
            outcome = job()
        except RunError as error:
            results.error(block, name, error)
            return None
        figures, note = outcome if isinstance(outcome, tuple) else (outcome, "")
        results.report(block, name, figures, note)
        return figures

    def front(name):
        crossing = CROSSINGS[name]
        figures = guarded("trim", name, lambda: run_trim(crossing, workdir / name / "trim", f"{name}/trim"))
        if "front" not in blocks or figures is None:
            return
        if not np.isfinite(figures[0].value):
            results.report("front", name, [], "not run, the trim found no vtrim")
            return
        for run, (interval, mode) in FRONT_RUNS.items():
            futures.append(pool.submit(
                guarded, f"front_{run}", name,
                lambda run=run, interval=interval, mode=mode: run_front(
                    crossing, workdir / name / f"front_{run}", figures[0].value, interval, mode,
                    f"{name}/front_{run}")))

    futures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        if "trim" in blocks or "front" in blocks:
            futures += [pool.submit(front, name) for name in names]
        if "transfer" in blocks:
            futures += [pool.submit(guarded, "transfer", name,
                                    lambda name=name: run_transfer(CROSSINGS[name], workdir / name / "transfer",
                                                                   f"{name}/transfer"))
                        for name in names]
        if "ring" in blocks:
            futures += [pool.submit(guarded, "ring", name,
                                    lambda name=name: run_ring(CROSSINGS[name], workdir / name / "ring",
                                                               f"{name}/ring"))
                        for name in names]
        # front-end jobs are added while the trims finish, so the list grows as it is walked
        index = 0
        while index < len(futures):
            futures[index].result()
            index += 1

    print(f"misses = {results.misses}")
    print(f"failed_runs = {results.failed_runs}")
    return 1 if results.failed_runs else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", type=Path, default=Path("build") / "crossings")
    parser.add_argument("--crossings", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--blocks", nargs="+", choices=BLOCKS, default=list(BLOCKS))
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    return run_all(args.workdir.resolve(), args.crossings, args.blocks, args.workers)


if __name__ == "__main__":
    sys.exit(main())
