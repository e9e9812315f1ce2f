import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from dootick import converter, kit, logic
from dootick.tables import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "dootick_model.sv"
MODEL_BENCH = ROOT / "model" / "dootick_model_tb.sv"
TOP = ROOT / "circuit" / "dootick.sp"

TAPS = 10
# taps a normal sample can select, and the two that calibration forces
PATH_TAPS = tuple(range(2, 11))
CAL_TAPS = (2, 4)
STAGES = 15
TRANSITIONS_PER_CYCLE = 30
PERIOD_NS = 5.0
START_HIGH_NS = 2.5
TC_NS = 0.2
RUN_LIMIT = 300   # seconds for one Icarus step

# static intervals: samples dropped after each change of interval, then the kept ones
SETTLE_FRAMES = 4
KEPT_SAMPLES = 16
# the forced-tap transistor runs sum 16 samples, so the model's own check does too
CHECK_SAMPLES = 16
CHECK_SETTLE = 8


class ModelError(RuntimeError):
    pass


# optional entries of the parameter file, zero when absent
JITTER_ENTRIES = {
    "jitter_ring": "jitter_ring_ns",
    "jitter_cell": "jitter_cell_ns",
    "jitter_delay": "jitter_delay_ns",
    "jitter_path": "jitter_path_ns",
}


# PARAMETERS

@dataclass
class Parameters:
    taps_ns: list              # rise of t1 to t10 after s0
    stop_offset_ns: float      # sd - s0 for equal pin times, normal operation
    cal_offset_ns: float       # sd - s0 in calibration
    f_low_ghz: float
    stages_ns: list            # the 15 stage delays at IH
    transfer_ns: list          # selector input intervals
    transfer_advance: list     # transitions per 5 ns frame, IL part included
    code_setup_ns: float = 0.0  # a tap reads 1 when it rose this long before sd
    sources: dict = field(default_factory=dict)
    transfer_width_ns: list = None  # res width at the ring core, one a table row; None: the interval
    path_shift_ns: dict = None      # tap 2 to 10: res width of that tap's path less the table's
    cal_shift_ns: dict = None       # forced taps 2 and 4 in calibration, likewise
    # timing jitter estimated from .noise, ns rms; zero leaves the model noiseless
    jitter_ring_ns: float = 0.0     # one ring transition at IH
    jitter_cell_ns: float = 0.0     # one line cell, rising tap
    jitter_delay_ns: float = 0.0    # one D chain
    jitter_path_ns: float = 0.0     # one Start or Stop path: conditioner, mux and buffer
    code_hold_ns: float = None      # a code flop that holds 1 keeps it for a tap this long before sd

    def __post_init__(self):
        if self.transfer_width_ns is None:
            self.transfer_width_ns = list(self.transfer_ns)
        if self.path_shift_ns is None:
            self.path_shift_ns = {tap: 0.0 for tap in PATH_TAPS}
        if self.cal_shift_ns is None:
            self.cal_shift_ns = {tap: 0.0 for tap in CAL_TAPS}
        if self.code_hold_ns is None:
            self.code_hold_ns = self.code_setup_ns

    @property
    def f_high_ghz(self):
        return 1.0 / (2.0 * float(np.sum(self.stages_ns)))

    def check(self):
        taps = np.asarray(self.taps_ns, dtype=float)
        stages = np.asarray(self.stages_ns, dtype=float)
        intervals = np.asarray(self.transfer_ns, dtype=float)
        widths = np.asarray(self.transfer_width_ns, dtype=float)
        advances = np.asarray(self.transfer_advance, dtype=float)
        if sorted(self.path_shift_ns) != list(PATH_TAPS) or sorted(self.cal_shift_ns) != list(CAL_TAPS):
            raise ModelError(f"path shifts for taps {sorted(self.path_shift_ns)} and calibration taps "
                             f"{sorted(self.cal_shift_ns)}, expected {list(PATH_TAPS)} and {list(CAL_TAPS)}")
        shifts = list(self.path_shift_ns.values()) + list(self.cal_shift_ns.values())
        values = np.concatenate([taps, stages, intervals, widths, advances, shifts,
                                 [self.stop_offset_ns, self.cal_offset_ns, self.f_low_ghz, self.code_setup_ns,
                                  self.code_hold_ns]])
        if not np.all(np.isfinite(values)):
            raise ModelError("a model parameter is not finite")
        if taps.size != TAPS or stages.size != STAGES:
            raise ModelError(f"{taps.size} taps and {stages.size} stages, expected {TAPS} and {STAGES}")
        if taps[0] <= 0 or np.any(np.diff(taps) <= 0):
            raise ModelError("tap times must rise from s0 on")
        if np.any(stages <= 0) or self.f_low_ghz <= 0:
            raise ModelError("stage delays and fL must be positive")
        if intervals.size != advances.size or intervals.size != widths.size or intervals.size < 2:
            raise ModelError("the transfer table needs two or more rows of interval, width and advance")
        if np.any(np.diff(intervals) <= 0) or np.any(np.diff(widths) <= 0):
            raise ModelError("the transfer table's intervals and widths must rise")
        jitters = [self.jitter_ring_ns, self.jitter_cell_ns, self.jitter_delay_ns, self.jitter_path_ns]
        if not all(np.isfinite(value) and value >= 0 for value in jitters):
            raise ModelError("jitter terms must be finite and not negative")

    def text(self):
        self.check()
        lines = [f"tap {k} {value:.6f}" for k, value in enumerate(self.taps_ns, 1)]
        lines += [f"stop_offset {self.stop_offset_ns:.6f}", f"cal_offset {self.cal_offset_ns:.6f}",
                  f"code_setup {self.code_setup_ns:.6f}", f"code_hold {self.code_hold_ns:.6f}",
                  f"f_low {self.f_low_ghz:.7f}"]
        lines += [f"stage {k} {value:.6f}" for k, value in enumerate(self.stages_ns)]
        lines += [f"transfer {x:.6f} {w:.6f} {y:.6f}"
                  for x, w, y in zip(self.transfer_ns, self.transfer_width_ns, self.transfer_advance)]
        lines += [f"path {tap} {self.path_shift_ns[tap]:.6f}" for tap in PATH_TAPS]
        lines += [f"cal_path {tap} {self.cal_shift_ns[tap]:.6f}" for tap in CAL_TAPS]
        lines += [f"{name} {getattr(self, attribute):.9f}" for name, attribute in JITTER_ENTRIES.items()]
        notes = [f"# {key}: {value}" for key, value in self.sources.items()]
        return "\n".join(notes + lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.text())
        return Path(path)

    @classmethod
    def read(cls, path):
        """Parameters from a file that text() wrote; the comment lines come back as sources."""
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no parameter file {path}")
        scalars, taps, stages, rows, paths, cal, sources, jitters = {}, {}, {}, [], {}, {}, {}, {}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if line.startswith("# "):
                key, _, value = line[2:].partition(": ")
                sources[key] = value
                continue
            fields = line.split()
            try:
                if not fields:
                    continue
                if fields[0] in ("tap", "stage", "path", "cal_path") and len(fields) == 3:
                    target = {"tap": taps, "stage": stages, "path": paths, "cal_path": cal}[fields[0]]
                    if int(fields[1]) in target:
                        raise ValueError
                    target[int(fields[1])] = float(fields[2])
                elif fields[0] == "transfer" and len(fields) == 4:
                    rows.append(tuple(float(value) for value in fields[1:]))
                elif fields[0] in ("stop_offset", "cal_offset", "code_setup", "code_hold", "f_low") \
                        and len(fields) == 2:
                    if fields[0] in scalars:
                        raise ValueError
                    scalars[fields[0]] = float(fields[1])
                elif fields[0] in JITTER_ENTRIES and len(fields) == 2:
                    if JITTER_ENTRIES[fields[0]] in jitters:
                        raise ValueError
                    jitters[JITTER_ENTRIES[fields[0]]] = float(fields[1])
                else:
                    raise ValueError
            except ValueError:
                raise ModelError(f"{path.name} line {number}: garbled or repeated {line!r}") from None
        if len(scalars) != 5 or sorted(taps) != list(range(1, TAPS + 1)) or sorted(stages) != list(range(STAGES)):
            raise ModelError(f"{path.name}: taps, stages, offsets, code_setup, code_hold and f_low must all be "
                             "given")
        intervals, widths, advances = (list(column) for column in zip(*rows)) if rows else ([], [], [])
        parameters = cls([taps[k] for k in sorted(taps)], scalars["stop_offset"], scalars["cal_offset"],
                         scalars["f_low"], [stages[k] for k in sorted(stages)], intervals, advances,
                         scalars["code_setup"], sources, widths, paths, cal, **jitters,
                         code_hold_ns=scalars["code_hold"])
        parameters.check()
        return parameters


def linear_transfer(f_high_ghz, f_low_ghz, width_offset_ns=0.0, span_tc=(0.9, 3.1), points=12):
    """Advance against interval for a ring whose pulse width is the interval plus a fixed offset."""
    intervals = np.linspace(span_tc[0] * TC_NS, span_tc[1] * TC_NS, points)
    widths = intervals + width_offset_ns
    advances = TRANSITIONS_PER_CYCLE * (f_high_ghz * widths + f_low_ghz * (PERIOD_NS - widths))
    return intervals.tolist(), advances.tolist()


# ICARUS

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def _run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{Path(command[0]).name} did not finish in {RUN_LIMIT} s") from None
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\b(ERROR|FATAL)\b|error:", log):
        raise ModelError(f"{' '.join(map(str, command))} failed:\n{log[-2000:]}")
    return log


@contextmanager
def _folder(work):
    if work is None:
        with tempfile.TemporaryDirectory(prefix="dootick-model-") as folder:
            yield Path(folder)
    else:
        folder = Path(work).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        yield folder


def compile_model(folder, cal_samples, settle, logic_source=None):
    binary = Path(folder) / f"model_{cal_samples}_{settle}.vvp"
    source = Path(logic_source or logic.LOGIC)
    _run([_tool("iverilog"), "-g2012", "-s", "dootick_model_tb", "-o", str(binary),
          f"-Pdootick_model_tb.CAL_SAMPLES={cal_samples}", f"-Pdootick_model_tb.SETTLE={settle}",
          str(source), str(MODEL), str(MODEL_BENCH)], folder)
    return binary


class Record(NamedTuple):
    line: int
    dout: float
    valid: bool
    code: int
    over: bool
    hit: bool
    transitions: int


class Calibration(NamedTuple):
    g: float
    n2: float
    sum_tap2: int
    sum_tap4: int
    samples: int
    cal_fail: bool


def read_log(path):
    """Records of every clk edge and the calibration line, if any, from the model bench's log."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model bench wrote no {path.name}")
    records, calibration = [], None
    for number, text in enumerate(path.read_text().splitlines(), 1):
        fields = text.split()
        try:
            if fields and fields[0] == "calibration":
                if len(fields) != 6 or calibration is not None:
                    raise ValueError
                gain, offset, tap2, tap4 = (int(value) for value in fields[1:5])
                calibration = (gain, offset, tap2, tap4, fields[5] == "1")
                if fields[5] not in ("0", "1"):
                    raise ValueError
                continue
            if len(fields) != 11:
                raise ValueError
            records.append(Record(int(fields[0]), int(fields[1]) / logic.DOUT_ONE, fields[2] == "1",
                                  int(fields[3], 2), fields[4] == "1", fields[5] == "1", int(fields[6])))
            if fields[2] not in ("0", "1") or fields[4] not in ("0", "1") or fields[5] not in ("0", "1"):
                raise ValueError
        except ValueError:
            raise ModelError(f"{path.name} line {number}: garbled or unknown {text!r}") from None
    if not records:
        raise ModelError(f"{path.name} holds no records")
    return records, calibration


def simulate(parameters, frames, mode="calibrate", g=None, n2=None, cal_samples=256, settle=8, work=None,
             logic_source=None, name="model", seed=1):
    """Run the model bench on a list of Stop intervals (ns, None for no Stop), one a frame.

    parameters is a Parameters or the path of a parameter file.
    mode "calibrate" runs the logic's calibration first and converts with its G and N2; mode "load" loads
    g and n2 (cells per count, counts). seed starts the model's jitter draws. Returns the records and the
    Calibration (None with load).
    """
    with _folder(work) as folder:
        binary = compile_model(folder, cal_samples, settle, logic_source)
        if isinstance(parameters, Parameters):
            parameter_path = parameters.write(folder / f"{name}.par")
        else:
            parameter_path = Path(parameters).resolve()
        stimulus = folder / f"{name}.stim"
        stimulus.write_text("".join("-\n" if x is None else f"{x:.6f}\n" for x in frames))
        output = folder / f"{name}.out"
        if output.exists():
            output.unlink()
        command = [_tool("vvp"), "-n", str(binary), f"+model_parameters={parameter_path}", f"+mode={mode}",
                   f"+stimulus={stimulus}", f"+out={output}", f"+jitter_seed={int(seed)}"]
        if mode == "load":
            command += [f"+g={logic.g_raw(g)}", f"+n2={logic.n2_raw(n2)}"]
        elif mode != "calibrate":
            raise ValueError(f"unknown mode {mode!r}")
        _run(command, folder)
        records, raw = read_log(output)
    calibration = None
    if mode == "calibrate":
        if raw is None:
            raise ModelError("the model's calibration wrote no result")
        gain, offset, tap2, tap4, fail = raw
        calibration = Calibration(gain / logic.G_ONE, offset / logic.N2_ONE, tap2, tap4, cal_samples, fail)
    elif raw is not None:
        raise ModelError("a calibration result in a run that loaded G and N2")
    return records, calibration


def block_codes(records, intervals_ns, blocks):
    """Mean dout of each interval over its block of stimulus lines (first, end)."""
    by_line = {record.line: index for index, record in enumerate(records) if record.line >= 0}
    codes = []
    for x, (first, end) in zip(intervals_ns, blocks):
        values = []
        for line in range(first, end):
            if line not in by_line or by_line[line] + logic.LATENCY >= len(records):
                raise ModelError(f"stimulus line {line} has no output")
            output = records[by_line[line] + logic.LATENCY]
            if not output.valid:
                raise ModelError(f"interval {x} ns, stimulus line {line}: output not valid")
            values.append(output.dout)
        codes.append(float(np.mean(values)))
    return np.array(codes)


def averaged_codes(records, intervals_ns, settle=SETTLE_FRAMES, kept=KEPT_SAMPLES):
    """Mean dout of the kept samples of each interval, the intervals held in turn for settle + kept frames."""
    frames = settle + kept
    blocks = [(block * frames + settle, (block + 1) * frames) for block in range(len(intervals_ns))]
    return block_codes(records, intervals_ns, blocks)


def static_frames(intervals_ns, settle=SETTLE_FRAMES, kept=KEPT_SAMPLES):
    frames = []
    for x in intervals_ns:
        frames += [x] * (settle + kept)
    return frames


def group_frames(intervals_ns, groups, settle=SETTLE_FRAMES, kept=KEPT_SAMPLES):
    """Frames that hold the intervals group by group, as the transistor runs do, and each interval's kept block.

    A Stop at the Start pin time opens every group. It clears the code flops, as the transistor run of a
    group starts them from power-up, so a flop's hold behaves the same in both.
    """
    frames, blocks = [], {}
    for group in groups:
        frames.append(0.0)
        for k in group:
            first = len(frames) + settle
            frames += [intervals_ns[k]] * (settle + kept)
            blocks[k] = (first, len(frames))
    if sorted(blocks) != list(range(len(intervals_ns))):
        raise ModelError(f"the groups {groups} do not hold each of {len(intervals_ns)} intervals once")
    return frames, [blocks[k] for k in range(len(intervals_ns))]


def convert(parameters, intervals_ns, g=None, n2=None, cal_samples=256, settle=8, work=None,
            logic_source=None, name="static", groups=None):
    """Averaged codes of held intervals, after the model's own calibration or with g and n2 loaded.

    The intervals are held in turn, or with groups in the transistor runs' order (group_frames).
    """
    mode = "calibrate" if g is None else "load"
    if groups is None:
        frames, blocks = static_frames(intervals_ns), None
    else:
        frames, blocks = group_frames(intervals_ns, groups)
    records, calibration = simulate(parameters, frames, mode, g, n2, cal_samples, settle, work, logic_source,
                                    name)
    if calibration is not None and calibration.cal_fail:
        raise ModelError(f"the model's calibration failed: S2 {calibration.sum_tap2}, S4 {calibration.sum_tap4}")
    if blocks is None:
        return averaged_codes(records, intervals_ns), calibration
    return block_codes(records, intervals_ns, blocks), calibration


# BLOCK BENCHES

def subckt_ports(path, name):
    """Port names of one subcircuit, continuation lines joined."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"no .subckt {name} in {path}")
    return [word for word in match.group(1).replace("\n+", " ").split() if "=" not in word]


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")"


def _read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"ngspice wrote no {path.name}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ModelError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: waveform table is empty, ragged or not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def rising(time_s, wave, level):
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def crossing_times(time_s, wave, level):
    """Every crossing of level, rising and falling, in time order."""
    return np.sort(np.concatenate([rising(time_s, wave, level), rising(time_s, -wave, -level)]))


def _first_after(times, at, name):
    later = times[times >= at]
    if not later.size:
        raise ModelError(f"no {name} edge after {at * 1e9:.3f} ns")
    return later[0]


# FRONT END AND LINE
# One short run of the whole top at the trimmed vtrim, with rst_n high so that the ring idles: a frame
# with Stop and Start at the same pin time, frames whose Stop follows tap 3 by a stepped margin, down and
# then up again, one frame with sd in the middle of each cell, and calibration frames in which sd comes
# from C_REP and tap 2, then tap 4, is forced.
# vtrim comes through 100 ohm here, not the converter runs' 1 kohm, so that the line's footer gates
# settle within a few ns of the supply ramp and the first frame already sees the trimmed delay.
FRONT_FIRST_NS = 8.0
FRONT_TRIM_OHM = 100
# the first and last frames' tap times must agree this well
FRONT_SETTLED_NS = 0.002
FRONT_STEP_PS = 10
# sd after tap 3 in the setup frames. The Stop path's own offset (30 to 45 ps) adds to these, so the span
# brackets the code flops' decision point at every corner, and the 5 ps steps place it to 2.5 ps. On the
# kit cells' extracted layouts at ss a flop that already holds 1 keeps it at a margin 8 ps shorter than
# one that holds 0 needs, so the margins step down from a caught tap and then up again, and the model
# takes both.
SETUP_TAP = 3
SETUP_MARGINS_NS = tuple(round(-0.025 + 0.005 * k, 3) for k in range(15))
# Stop pin interval of the frame for cell n is (n + PATH_STOP_CELLS) Tc, which puts sd near the middle of
# the cell with the Stop path's offset added
PATH_STOP_CELLS = 0.3
# a flop output is read this long before the clk pin edge of its frame
READ_BEFORE_NS = 0.02
EDGE_PS = 60
SOURCE_OHM = 100

# The phase sampler plays no part in the front end's figures, and its 30 flops took more than half of the
# run's time, so the front end's top has the sampler's input loads in its place. At tt the tap times and
# res widths came out within 0.01 ps of the whole top's (doc/notes/converter-run-time.md).
SAMPLER = "phase_sampler"
SAMPLER_LOAD = "phase_sampler_load"
SAMPLER_LOAD_TEXT = (
    f".subckt {SAMPLER_LOAD} " + " ".join(f"p{k}" for k in range(STAGES - 1, -1, -1)) + " clk "
    + " ".join(f"phx{k}" for k in range(STAGES - 1, -1, -1)) + " vdd vss\n"
    + "xroot clk vss vss vdd vdd clock sky130_fd_sc_hd__clkbuf_2\n"
    + "".join(f"cd{k} p{k} vss 2f\n" for k in range(STAGES))
    + "".join(f"rq{k} phx{k} vss 1meg\n" for k in range(STAGES))
    + ".ends\n")


class Frame(NamedTuple):
    kind: str          # offset, setup, hold, path, cal, or switch (dropped while force_sel rises)
    stop_ns: float     # Stop pin after Start, None in calibration
    tap: int           # tap the frame selects (path, cal), else 0


def front_end_frames(tap_ns=SETUP_TAP * TC_NS):
    """The front-end frames in run order; tap_ns is the expected tap-3 time that places the setup Stops."""
    frames = [Frame("offset", 0.0, 0)]
    # down first and then up, so that the path frames start from code 3 as they always have: a larger jump up
    # to tap 10 loses its residue at ss (doc/notes/selection-against-delayed-stop.md)
    frames += [Frame("hold", round(tap_ns + margin, 4), 0) for margin in reversed(SETUP_MARGINS_NS)]
    frames += [Frame("setup", round(tap_ns + margin, 4), 0) for margin in SETUP_MARGINS_NS]
    # the last path frame has the earliest residue, which has ended before cal_en and force_en rise
    frames += [Frame("path", round((n + PATH_STOP_CELLS) * TC_NS, 4), n + 2) for n in reversed(range(TAPS - 1))]
    frames += [Frame("cal", None, 2), Frame("switch", None, 4), Frame("cal", None, 4)]
    return frames


def front_end_deck(include_text, supply, vtrim, top=TOP, tap_ns=SETUP_TAP * TC_NS):
    """The front-end deck, the Start pin times of its frames and the frames."""
    ports = subckt_ports(top, "dootick")
    frames = front_end_frames(tap_ns)
    starts = [FRONT_FIRST_NS + k * PERIOD_NS for k in range(len(frames))]
    stops = [start + frame.stop_ns for start, frame in zip(starts, frames) if frame.stop_ns is not None]
    edge = EDGE_PS / 1000
    first_cal = next(k for k, frame in enumerate(frames) if frame.kind == "cal")
    cal_at = starts[first_cal] - PERIOD_NS + START_HIGH_NS + 0.5
    # force_sel rises 0.5 ns after a clk edge, as the logic raises it, and the frame it rises in is dropped
    switch = next(k for k, frame in enumerate(frames) if frame.kind == "switch")
    select_at = starts[switch] - PERIOD_NS + converter.CLK_AFTER_START_NS + converter.FORCE_SWITCH_AFTER_CLK_NS

    def pulses(times, high_ns):
        points = [(0, 0)]
        for at in times:
            points += [(at, 0), (at + edge, supply), (at + edge + high_ns, supply), (at + 2 * edge + high_ns, 0)]
        return _pwl(points)

    def step(at):
        return _pwl([(0, 0), (at, 0), (at + edge, supply)])

    nets = {port: port for port in ports}
    nets["vss"] = "0"
    saved = (["clk", "xdut.s0", "xdut.sd", "xdut.res"] + [f"code{k}" for k in range(1, 9)]
             + [f"xdut.t{k}" for k in range(1, TAPS + 1)])
    end_ns = starts[-1] + 5.0
    lines = [
        "Dootick front end and trimmed line",
        include_text.rstrip("\n"),
        "",
        "* SUPPLY, TRIM AND BIAS",
        f"vsupply vdd 0 {_pwl([(0, 0), (3.0, supply)])}",
        f"vtrim_source trim_source 0 {_pwl([(0, 0), (3.0, f'{vtrim:.6f}')])}",
        f"rtrim trim_source vtrim {FRONT_TRIM_OHM}",
        "ctrim vtrim 0 1p",
        f"ibias_source 0 ibias {_pwl([(0, 0), (3.0, '40u')])}",
        "rbias ibias 0 5meg",
        "",
        "* PINS THROUGH THEIR SOURCE IMPEDANCE",
        f"vstart start_source 0 {pulses(starts, START_HIGH_NS)}",
        f"rstart start_source start {SOURCE_OHM}",
        f"vstop stop_source 0 {pulses(stops, 1.0)}",
        f"rstop stop_source stop {SOURCE_OHM}",
        f"vclk clk_source 0 {pulses([at + converter.CLK_AFTER_START_NS for at in starts], PERIOD_NS / 2)}",
        f"rclk clk_source clk {SOURCE_OHM}",
        f"vrst rst_source 0 {_pwl([(0, 0), (3.0, supply)])}",
        f"rrst rst_source rst_n {SOURCE_OHM}",
        f"vcal cal_source 0 {step(cal_at)}",
        f"rcal cal_source cal_en {SOURCE_OHM}",
        f"vforce force_source 0 {step(cal_at)}",
        f"rforce force_source force_en {SOURCE_OHM}",
        f"vsel sel_source 0 {step(select_at)}",
        f"rsel sel_source force_sel {SOURCE_OHM}",
        "",
        "* CONVERTER",
        "xdut " + " ".join(nets[port] for port in ports) + " dootick",
        "",
        "* LOGIC LOAD",
    ]
    lines += [f"cload_{port} {port} 0 2f" for port in ports
              if re.fullmatch(r"code\d|over|hit|phx\d+", port)]
    lines += [
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({node})" for node in saved),
        f"tran {FRONT_STEP_PS}p {end_ns:.3f}n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata front_end.txt " + " ".join(f"v({node})" for node in saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", starts, frames


def _pulse_in(rises, falls, begin_s, end_s, name):
    """Width of the first pulse that rises inside [begin_s, end_s)."""
    inside = rises[(rises >= begin_s) & (rises < end_s)]
    if not inside.size:
        raise ModelError(f"no {name} pulse between {begin_s * 1e9:.3f} and {end_s * 1e9:.3f} ns")
    later = falls[falls > inside[0]]
    if not later.size:
        raise ModelError(f"the {name} pulse at {inside[0] * 1e9:.3f} ns never ends")
    return later[0] - inside[0]


def front_end_figures(waves, supply, starts, frames):
    """Tap times, Stop path offsets, the code flops' setup and the residue widths (ns) from the front end.

    The Stop path's offset is averaged over the frames with a Stop, the calibration offset over the
    calibration frames. The setup is the middle of the gap between the largest sd - t3 margin that code 3
    missed and the smallest it caught as the margin rose, the hold the same as it fell before. Each path
    frame gives the interval (selected tap less sd) and the res width of its tap's path, each calibration
    frame those of its forced tap.
    """
    time_s, level = waves["time"], supply / 2
    s0 = rising(time_s, waves["v(xdut.s0)"], level)
    sd = rising(time_s, waves["v(xdut.sd)"], level)
    clock = rising(time_s, waves["v(clk)"], level)
    res_rises = rising(time_s, waves["v(xdut.res)"], level)
    res_falls = rising(time_s, -waves["v(xdut.res)"], -level)
    taps = [rising(time_s, waves[f"v(xdut.t{k})"], level) for k in range(1, TAPS + 1)]
    if len(starts) != len(frames):
        raise ModelError(f"{len(starts)} Start times for {len(frames)} frames")
    edges = []
    for start in starts:
        s0_at = _first_after(s0, start * 1e-9, "s0")
        sd_at = _first_after(sd, start * 1e-9, "sd")
        edges.append((s0_at, sd_at, [_first_after(tap, s0_at, f"t{k}") for k, tap in enumerate(taps, 1)]))
    tap_times = np.array([[at - s0_at for at in tap_at] for s0_at, _, tap_at in edges]) * 1e9
    drift = np.max(np.abs(tap_times[-1] - tap_times[0]))
    if drift > FRONT_SETTLED_NS:
        raise ModelError(f"tap times move by {drift * 1e3:.1f} ps between the first and last frames; "
                         "the line has not settled")

    def codes(start):
        # the frame's own clk edge, which comes after the next Start
        own = (start + converter.CLK_AFTER_START_NS - PERIOD_NS / 2) * 1e-9
        read = _first_after(clock, own, "clk") - READ_BEFORE_NS * 1e-9
        values = [float(np.interp(read, time_s, waves[f"v(code{k})"])) for k in range(1, 9)]
        for k, value in enumerate(values, 1):
            if 0.25 * supply < value < 0.75 * supply:
                raise ModelError(f"code{k} reads {value:.3f} V, neither 0 nor 1")
        return [value > level for value in values]

    # code flops' setup, from 1 as the margin falls and from 0 as it rises again
    decisions = {}
    for kind in ("setup", "hold"):
        missed, caught = [], []
        for start, frame, (s0_at, sd_at, tap_at) in zip(starts, frames, edges):
            if frame.kind == kind:
                margin = (sd_at - tap_at[SETUP_TAP - 1]) * 1e9
                (caught if codes(start)[SETUP_TAP - 1] else missed).append(margin)
        if not missed or not caught or max(missed) > min(caught):
            raise ModelError(f"code{SETUP_TAP} does not switch once across sd - t{SETUP_TAP} margins ({kind}): "
                             f"missed {np.round(missed, 4).tolist()}, caught {np.round(caught, 4).tolist()}")
        decisions[kind] = (max(missed) + min(caught)) / 2

    # offsets and residues
    offsets, cal_offsets, paths, cal_paths = [], [], {}, {}
    for start, frame, (s0_at, sd_at, tap_at) in zip(starts, frames, edges):
        if frame.stop_ns is not None:
            offsets.append((sd_at - s0_at) * 1e9 - frame.stop_ns)
        elif frame.kind == "cal":
            cal_offsets.append((sd_at - s0_at) * 1e9)
        if frame.kind not in ("path", "cal"):
            continue
        if frame.kind == "path" and sum(codes(start)) != frame.tap - 2:
            raise ModelError(f"the frame for tap {frame.tap} reads code {codes(start)}, "
                             f"not {frame.tap - 2} ones")
        clock_at = (start + converter.CLK_AFTER_START_NS) * 1e-9
        width = _pulse_in(res_rises, res_falls, sd_at, clock_at, "res") * 1e9
        pair = ((tap_at[frame.tap - 1] - sd_at) * 1e9, width)
        (paths if frame.kind == "path" else cal_paths)[frame.tap] = pair
    return {
        "taps_ns": tap_times.mean(axis=0).tolist(),
        "stop_offset_ns": float(np.mean(offsets)),
        "cal_offset_ns": float(np.mean(cal_offsets)),
        "code_setup_ns": decisions["setup"],
        "code_hold_ns": decisions["hold"],
        "paths": paths,
        "cal_paths": cal_paths,
    }


def front_top(include_text, workdir, top=TOP):
    """include_text with the top replaced by a copy in workdir whose phase sampler is its load."""
    line = f".include {top}"
    if include_text.splitlines().count(line) != 1:
        raise ModelError(f"the includes bring in {top} {include_text.splitlines().count(line)} times, not once")
    instance = re.compile(rf"^(x\S+(?:\n\+[^\n]*|[^\n])*?\s){SAMPLER}\s*$", re.M)
    text, found = instance.subn(rf"\g<1>{SAMPLER_LOAD}", Path(top).read_text())
    if found != 1:
        raise ModelError(f"{top} has {found} {SAMPLER} instances, not one")
    copy = Path(workdir).resolve() / "front_top.sp"
    copy.write_text(SAMPLER_LOAD_TEXT + text)
    return "\n".join(f".include {copy}" if entry == line else entry for entry in include_text.splitlines()) + "\n"


def front_end(workdir, include_text, supply, vtrim, top=TOP):
    """Tap times after s0, the Stop path's offsets, the code flops' setup and the residue widths of every
    tap's path (ns), from one run of the top with the sampler's load in place of the sampler.

    top is the file whose dootick subcircuit the include text brings in; its port list is read from there.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text, starts, frames = front_end_deck(front_top(include_text, workdir, top), supply, vtrim, top)
    began = time.monotonic()
    log = run_ngspice(text, workdir, "front_end.sp")
    (workdir / "front_end.log").write_text(log)
    _progress("front end", began)
    try:
        result = front_end_figures(_read_waves(workdir / "front_end.txt"), supply, starts, frames)
    except ModelError as error:
        raise ModelError(f"{error} (see {workdir})") from None
    result["wall_s"] = time.monotonic() - began
    return result


# RING CORE
# The ring core starts at IH from a supply ramp, with res held high as under reset, then res falls and it
# runs at IL. The phase sampler is its load and is clocked during the IH stretch only, to keep the IL
# stretch cheap.
RING_IH_FROM_NS = 16.0
RING_SWITCH_NS = 24.0
RING_IL_FROM_NS = 30.0
RING_END_NS = 66.0
# A tight truncation tolerance resolves the IH edges and lets the IL stretch run in coarse steps.
RING_STEP_PS = 200
RING_ROUTE_FF = 2.0
RING_RES_FF = 20.0


def ring_deck(include_text, supply):
    nodes = [f"p{k}" for k in range(STAGES - 1, -1, -1)]
    phases = [f"phx{k}" for k in range(STAGES - 1, -1, -1)]
    edge = EDGE_PS / 1000
    clocks = []
    at = 4.0
    while at + PERIOD_NS < RING_SWITCH_NS:
        clocks += [(at, 0), (at + edge, supply), (at + edge + 2.5, supply), (at + 2 * edge + 2.5, 0)]
        at += PERIOD_NS
    lines = [
        "Dootick ring core: stage delays at IH and fL",
        include_text.rstrip("\n"),
        "",
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 {_pwl([(0, 0), (3.0, supply)])}",
        f"ibias_source 0 ibias {_pwl([(0, 0), (3.0, '40u')])}",
        "rbias ibias 0 5meg",
        "",
        "* RES FROM A LOGIC DRIVER, HIGH UNTIL THE SWITCH",
        f"vres res_source 0 {_pwl([(0, 0), (3.0, supply), (RING_SWITCH_NS, supply), (RING_SWITCH_NS + edge, 0)])}",
        f"rres res_source res_in {SOURCE_OHM}",
        "xres res_in 0 0 vdd vdd res sky130_fd_sc_hd__buf_4",
        f"cw_res res 0 {RING_RES_FF}f",
        "",
        "* RING CORE, ROUTES AND SAMPLER",
        "xring res ibias " + " ".join(nodes) + " vdd 0 ring",
        *[f"cw_{node} {node} 0 {RING_ROUTE_FF}f" for node in nodes],
        f"vclk clk_source 0 {_pwl([(0, 0)] + clocks)}",
        f"rclk clk_source clk {SOURCE_OHM}",
        "xsample " + " ".join(nodes) + " clk " + " ".join(phases) + " vdd 0 phase_sampler",
        *[f"cload_{name} {name} 0 2f" for name in phases],
        "",
        ".control",
        "set num_threads=1",
        "option trtol=1",
        "save " + " ".join(f"v({node})" for node in nodes),
        f"tran 10p {RING_END_NS}n 0 {RING_STEP_PS}p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ring_core.txt " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stage_edges(waves, level, begin_s, end_s):
    """Crossings of every ring node inside a window: times and node numbers in time order."""
    time_s = waves["time"]
    times, nodes = [], []
    for node in range(STAGES):
        found = crossing_times(time_s, waves[f"v(p{node})"], level)
        found = found[(found >= begin_s) & (found <= end_s)]
        times.append(found)
        nodes.append(np.full(found.size, node))
    times, nodes = np.concatenate(times), np.concatenate(nodes)
    order = np.argsort(times, kind="stable")
    return times[order], nodes[order]


def ring_figures(waves, supply):
    """Stage delays at IH (ns) and fL (GHz) from the ring core's run."""
    level = supply / 2
    times, nodes = stage_edges(waves, level, RING_IH_FROM_NS * 1e-9, RING_SWITCH_NS * 1e-9)
    if times.size < 2 * TRANSITIONS_PER_CYCLE:
        raise ModelError(f"{times.size} transitions at IH, the ring is not running")
    if np.any((nodes[1:] - nodes[:-1]) % STAGES != 1):
        raise ModelError("ring transitions at IH are out of order (a harmonic mode or a stall)")
    steps = np.diff(times)
    stages = [float(np.mean(steps[nodes[1:] == stage])) * 1e9 for stage in range(STAGES)]

    times, nodes = stage_edges(waves, level, RING_IL_FROM_NS * 1e-9, RING_END_NS * 1e-9)
    if times.size < 4:
        raise ModelError(f"{times.size} transitions at IL; fL cannot be read (stalled ring)")
    if np.any((nodes[1:] - nodes[:-1]) % STAGES != 1):
        raise ModelError("ring transitions at IL are out of order")
    rate = (times.size - 1) / (times[-1] - times[0])
    return stages, rate / TRANSITIONS_PER_CYCLE * 1e-9


def ring_core(workdir, include_text, supply):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    log = run_ngspice(ring_deck(include_text, supply), workdir, "ring_core.sp")
    (workdir / "ring_core.log").write_text(log)
    _progress("ring core", began)
    stages, f_low = ring_figures(_read_waves(workdir / "ring_core.txt"), supply)
    return {"stages_ns": stages, "f_low_ghz": f_low, "wall_s": time.monotonic() - began}


def _progress(name, began):
    print(f"# {name}: ngspice {time.monotonic() - began:.0f} s", file=sys.stderr, flush=True)


# TRANSFER
# The transfer bench holds each interval for a few samples, as the static intervals and the calibration do,
# and the model takes the mean of the samples after the first. Consecutive advances telescope, so their
# mean carries the phase read's error once rather than once a sample. A held width also locks the ring to
# the frame at integer and half-integer advances, as it does in the converter, and a table can follow those
# steps only where it was measured. The first sample after a change is dropped, because the IH bias lines
# still remember the previous width. The span reaches down to 0.5 Tc, because the shortest residue at the
# ring comes from a Stop just inside a code flop's setup (0.15 ns of interval at ss).
TRANSFER_POINTS_TC = (0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7, 1.9, 2.1, 2.7, 3.2)
TRANSFER_HOLD = (4, 1)
# The forced-tap widths are held longer, because a lock can take six frames to pull in (tap 2 at tt went
# 5.73, 5.77, 5.83, 5.88, 5.95 before it settled at 6.00), and the forced-tap check allows 0.13 count.
CAL_HOLD = (12, 6)


def transfer_schedule(points_tc=TRANSFER_POINTS_TC, hold=TRANSFER_HOLD):
    """Holds of (interval, frames, frames dropped) over the span."""
    return [(round(point * TC_NS, 6), *hold) for point in points_tc]


def held_means(intervals, widths, advances, holds):
    """Mean interval, res width and advance of each hold after its dropped frames.

    The samples come in hold order; holds lists (interval, frames, frames dropped).
    """
    intervals, widths, advances = (np.asarray(values, dtype=float) for values in (intervals, widths, advances))
    total = sum(frames for _, frames, _ in holds)
    if not intervals.size == widths.size == advances.size == total:
        raise ModelError(f"{intervals.size} intervals, {widths.size} widths and {advances.size} advances "
                         f"for holds of {total} frames")
    rows, begin = [], 0
    for _, frames, dropped in holds:
        if not 1 <= dropped < frames:
            raise ModelError(f"a hold of {frames} frames cannot drop {dropped}")
        if np.ptp(intervals[begin:begin + frames]) > 0.002:
            raise ModelError(f"the hold at {intervals[begin]:.4f} ns does not hold its interval")
        kept = slice(begin + dropped, begin + frames)
        rows.append((intervals[kept].mean(), widths[kept].mean(), advances[kept].mean()))
        begin += frames
    rows = np.array(rows)
    return rows[:, 0].tolist(), rows[:, 1].tolist(), rows[:, 2].tolist()


def transfer_table(workdir, include_text, supply, holds=None):
    """Interval, res width and mean advance of each hold, from the transfer bench on transistors."""
    from dootick import transfer

    workdir = Path(workdir)
    holds = transfer_schedule() if holds is None else list(holds)
    schedule = [interval for interval, frames, _ in holds for _ in range(frames)]
    measurement = transfer.measure(workdir, include_text, supply, schedule)
    widths = _frame_widths(transfer.read_table(workdir / "transfer.txt"), supply,
                           transfer.frames(schedule), len(schedule))
    return held_means(measurement.intervals_ns, widths, measurement.advances, holds)


def _frame_widths(table, supply, timing, count):
    """Res width (ns) of each of count kept frames; timing is transfer.frames()."""
    time_s, level = table["time"], supply / 2
    rises = rising(time_s, table["v(res)"], level)
    falls = rising(time_s, -table["v(res)"], -level)
    starts, first_kept = timing
    return [_pulse_in(rises, falls, start * 1e-9, (start + PERIOD_NS) * 1e-9, "res") * 1e9
            for start in starts[first_kept:first_kept + count]]


# The width map runs the transfer deck without the phase sampler, one frame an interval straight after
# reset, so it costs about a tenth of a held run. The selector and its load on res are the same, so the
# res width it reads for an interval is that of the held runs. The first residue after reset comes out
# short (by 14 ps at ss on the kit cells' extracted layouts), so the first interval runs twice and its
# first frame is dropped.
WIDTH_MAP_TC = (0.4, 0.5, 0.8, 1.1, 1.4, 1.7, 2.0, 2.4, 2.8, 3.2)


def width_map(workdir, include_text, supply, points_tc=WIDTH_MAP_TC):
    """Selector input interval and res width at the ring core (ns), one frame a point, in interval order."""
    from dootick import transfer

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    intervals = [round(point * TC_NS, 6) for point in points_tc]
    run = intervals[:1] + intervals
    text, _ = transfer.deck(include_text, supply, run, sampler=False, il_frames=0, tail_frames=1)
    began = time.monotonic()
    try:
        (workdir / "width_map.log").write_text(run_ngspice(text, workdir, "width_map.sp"))
    except RuntimeError as error:
        raise ModelError(str(error)) from error
    _progress("width map", began)
    widths = _frame_widths(transfer.read_table(workdir / "transfer.txt"), supply,
                           transfer.frames(run, 0, 1), len(run))[1:]
    if np.any(np.diff(widths) <= 0):
        raise ModelError(f"the width map's res widths do not rise with the interval: {widths}")
    return intervals, widths


def table_width(interval, intervals, widths):
    """The table's res width at an interval, straight on from its end segments as the model reads it."""
    k = 1
    while k < len(intervals) - 1 and intervals[k] < interval:
        k += 1
    slope = (widths[k] - widths[k - 1]) / (intervals[k] - intervals[k - 1])
    return float(widths[k - 1] + slope * (interval - intervals[k - 1]))


def path_shifts(line, intervals, widths):
    """Res width of each path in the top less the transfer bench's width at the same interval (ns)."""
    def shift(pair):
        interval, width = pair
        if not intervals[0] - 0.02 <= interval <= intervals[-1] + 0.02:
            raise ModelError(f"a front-end interval of {interval:.4f} ns lies outside the transfer table")
        return width - table_width(interval, intervals, widths)
    paths = {tap: shift(line["paths"][tap]) for tap in PATH_TAPS}
    cal = {tap: shift(line["cal_paths"][tap]) for tap in CAL_TAPS}
    return paths, cal


def held_code(taps_ns, sd_ns, setup_ns, hold_ns, held=None):
    """The code flops' outputs for an sd held frame after frame, from the outputs held before (all 0 if None).

    A flop that holds 1 keeps it for a tap that rose hold_ns before sd, one that holds 0 takes it only
    setup_ns before, so a held Stop settles within two frames.
    """
    code = [False] * 8 if held is None else list(held)
    for _ in range(3):
        code = [tap < sd_ns - (hold_ns if bit else setup_ns) for tap, bit in zip(taps_ns[:8], code)]
    return code


def residue_widths(line, intervals, widths, stops_ns):
    """Res widths that the model's equations give for Stops at stops_ns, held in that order, then for
    forced taps 2 and 4. None in stops_ns clears the code flops, as a run from reset starts."""
    paths, _ = path_shifts(line, intervals, widths)
    taps = line["taps_ns"]
    found, code = [], None
    for stop in stops_ns:
        if stop is None:
            code = None
            continue
        sd = stop + line["stop_offset_ns"]
        code = held_code(taps, sd, line["code_setup_ns"], line.get("code_hold_ns", line["code_setup_ns"]), code)
        boundary = max((k for k, bit in enumerate(code, 1) if bit), default=0)
        found.append(float(np.interp(taps[boundary + 1] - sd, intervals, widths)) + paths[boundary + 2])
    return found + [line["cal_paths"][tap][1] for tap in CAL_TAPS]


def target_holds(line, intervals, widths, stops_ns, resolution_ns=0.001):
    """Transfer bench holds whose res widths equal those of the Stops at stops_ns and of the forced taps.

    Returns (interval, frames, frames dropped) in interval order, the forced taps held for CAL_HOLD.
    """
    found = residue_widths(line, intervals, widths, stops_ns)
    holds = {}
    for index, width in enumerate(found):
        if not widths[0] - 0.02 <= width <= widths[-1] + 0.02:
            raise ModelError(f"a res width of {width:.4f} ns lies outside the transfer table")
        if width < widths[0]:
            interval = intervals[0] + (width - widths[0]) * (intervals[1] - intervals[0]) / (widths[1] - widths[0])
        elif width > widths[-1]:
            interval = intervals[-1] + (width - widths[-1]) * (intervals[-1] - intervals[-2]) / (widths[-1] - widths[-2])
        else:
            interval = float(np.interp(width, widths, intervals))
        key = round(round(interval / resolution_ns) * resolution_ns, 6)
        hold = CAL_HOLD if index >= len(found) - len(CAL_TAPS) else TRANSFER_HOLD
        holds[key] = max(holds.get(key, hold), hold)
    return [(interval, *holds[interval]) for interval in sorted(holds)]


def merged_holds(span, targets, apart_ns=0.002):
    """Holds of both lists in interval order; a span hold this close to a target gives way."""
    holds = list(targets) + [hold for hold in span
                             if min((abs(hold[0] - other[0]) for other in targets), default=1.0) > apart_ns]
    return sorted(holds)


def sorted_table(table):
    """Rows of an (intervals, widths, advances) table in interval order; the widths must rise with them."""
    rows = sorted(zip(*table))
    table = [list(column) for column in zip(*rows)]
    if np.any(np.diff(table[0]) <= 0) or np.any(np.diff(table[1]) <= 0):
        raise ModelError("the transfer table's intervals and widths do not both rise")
    return table


# INCLUDES

LEAVES = ("conditioner", "delay_cell", "residue_selector", "ring", "phase_sampler")
PARENTS = ("flash_line", "dootick")


def includes(corner="tt", seed=None, leaves=LEAVES, parents=PARENTS):
    """signoff's header and netlist when it runs us, else the kit's header and the leaf circuits.

    The parents come from the project either way. Outside signoff a seed switches the kit's mismatch on.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    lines = []
    if header and netlist:
        lines += [f".include {header}", f".include {netlist}"]
    else:
        text = kit.header(corner, seed=1 if seed is None else seed)
        if seed is not None:
            text = text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
        lines.append(text.rstrip("\n"))
        lines += [f".include {ROOT / 'circuit' / (cell + '.sp')}" for cell in leaves]
    lines += [f".include {ROOT / 'circuit' / (cell + '.sp')}" for cell in parents]
    return "\n".join(lines) + "\n"


# AGREEMENT WITH THE TRANSISTORS

class Agreement(NamedTuple):
    model_err_lsb: float
    codes: np.ndarray            # model, after its own calibration
    calibration: Calibration     # model, 16-sample forced-tap calibration
    parameters: Parameters


def resolution(samples=CHECK_SAMPLES):
    """Allowed difference between two calibrations of `samples` forced-tap samples at each tap.

    A sum of first-order shaped counts telescopes to the phase at its last sample less the phase before
    its first, so it lies within one count of samples times the mean advance. Two such sums (transistors
    and model) differ by less than two counts from their quantization alone. N2 = S2 / samples is then
    within 2 / samples counts (0.125 at 16), and 1 / G = (S4 - S2) / (2 samples) within
    4 / (2 samples) = 2 / samples counts per cell (0.125 at 16) plus one step of N2's 4.8 format.
    """
    return 2.0 / samples + 1.0 / logic.N2_ONE


def calibration_difference(transistor_g, transistor_n2, reference):
    """The larger of the N2 and 1/G differences between a forced-tap calibration and the model's (reference)."""
    return max(abs(transistor_n2 - reference.n2), abs(1.0 / transistor_g - 1.0 / reference.g))


def check_calibration(transistor_g, transistor_n2, reference, samples=CHECK_SAMPLES):
    """Raise when the forced-tap transistor G or N2 is further from the model's (reference) than the resolution."""
    limit = resolution(samples)
    inverse = abs(1.0 / transistor_g - 1.0 / reference.g)
    offset = abs(transistor_n2 - reference.n2)
    if offset > limit or inverse > limit:
        raise ModelError(
            f"forced-tap calibration against the model: N2 {transistor_n2:.4f} against {reference.n2:.4f}, "
            f"1/G {1 / transistor_g:.4f} against {1 / reference.g:.4f} counts per cell, "
            f"resolution {limit:.4f}")
    return max(offset, inverse)


def model_parameters(workdir, include_text, supply, vtrim, transfer=None, sources=None, workers=1,
                     stops_ns=None, span=True, blocks=False):
    """Model parameters of the trimmed converter from its block benches on transistors.

    transfer, when given, is (intervals, advances) or (intervals, res widths, advances) in place of the
    transfer bench. Otherwise the front-end run, the ring core and a short width map of the transfer deck
    go on a pool of `workers` ngspice processes, and one held transfer run follows them. It holds the
    intervals that give the res widths of Stops at stops_ns (the static bench's nine by default) and of
    the forced taps, and with span also held intervals over the whole span, which a converter over the
    range needs. Without span the model can convert only at the target widths. The path shifts are taken
    against the table, whose widths are what the model's equations read. blocks returns the front-end
    figures and the width map (intervals, widths) too, or None for the map with a given table.
    """
    workdir = Path(workdir)
    if not isinstance(workers, int) or workers < 1:
        raise ValueError(f"the number of ngspice workers must be a positive count, not {workers!r}")
    if stops_ns is None:
        from dootick.static import INTERVALS_NS as stops_ns
    with ThreadPoolExecutor(max_workers=workers) as pool:
        line = pool.submit(front_end, workdir / "front_end", include_text, supply, vtrim)
        ring = pool.submit(ring_core, workdir / "ring_core", include_text, supply)
        mapped = None if transfer is not None else pool.submit(width_map, workdir / "width_map", include_text,
                                                                 supply)
        line, ring = line.result(), ring.result()
        mapped = mapped.result() if mapped is not None else None
    if mapped is None:
        origin = "given table"
        intervals, widths, advances = transfer if len(transfer) == 3 else (transfer[0], transfer[0], transfer[1])
    else:
        holds = target_holds(line, mapped[0], mapped[1], stops_ns)
        origin = "transfer bench, held intervals at the static and forced-tap residues"
        if span:
            holds = merged_holds(transfer_schedule(), holds)
            origin = "transfer bench, held intervals over the span and at the static and forced-tap residues"
        intervals, widths, advances = sorted_table(transfer_table(workdir / "transfer", include_text, supply, holds))
    paths, cal = path_shifts(line, intervals, widths)
    parameters = Parameters(line["taps_ns"], line["stop_offset_ns"], line["cal_offset_ns"], ring["f_low_ghz"],
                            ring["stages_ns"], list(intervals), list(advances), line["code_setup_ns"],
                            sources={"line": "front-end run of the trimmed top", "ring": "ring core run",
                                     "transfer": origin, "paths": "front-end run against the transfer table",
                                     **(sources or {})},
                            transfer_width_ns=list(widths), path_shift_ns=paths, cal_shift_ns=cal,
                            code_hold_ns=line["code_hold_ns"])
    parameters.write(workdir / "model.par")
    return (parameters, line, mapped) if blocks else parameters


def calibrated_codes(parameters, intervals_ns, work, logic_source=None, groups=None):
    """Averaged codes at held intervals after the logic's own calibration in the model, and that Calibration.

    The calibration sums 256 samples at each forced tap within 1,024 cycles, as at power-up, and its G and
    N2 are what the whole-converter transistor runs load. groups, when given, holds the intervals in the
    transistor runs' order (group_frames).
    """
    codes, calibration = convert(parameters, intervals_ns, work=work, logic_source=logic_source, groups=groups)
    print(f"model_g_cells_per_count = {calibration.g:.5f}")
    print(f"model_n2_counts = {calibration.n2:.4f}")
    print(f"model_sum_tap2 = {calibration.sum_tap2}")
    print(f"model_sum_tap4 = {calibration.sum_tap4}")
    return codes, calibration


def own_calibration(parameters, work, logic_source=None):
    """G and N2 of the logic's own 256-sample calibration in the model, for transistor runs to load."""
    _, calibration = simulate(parameters, [None], "calibrate", work=work, logic_source=logic_source,
                              name="calibration")
    if calibration.cal_fail:
        raise ModelError(f"the model's calibration failed: S2 {calibration.sum_tap2}, S4 {calibration.sum_tap4}")
    print(f"model_g_cells_per_count = {calibration.g:.5f}")
    print(f"model_n2_counts = {calibration.n2:.4f}")
    return calibration


def agreement(parameters, intervals_ns, model_codes, forced, codes, work, logic_source=None):
    """model_err_lsb and the forced-tap check of the design review's R3.

    model_codes are the model's averaged codes after its own calibration, codes the transistors' at the
    same intervals with that calibration's G and N2 loaded, so the difference is that of the analog blocks
    alone. forced holds the G and N2 of the forced-tap transistor run. The check prints cal_check_ratio,
    the larger of the N2 and 1/G differences between that run and the model's own 16-sample calibration
    over resolution(), which must not exceed 1.
    """
    if not len(codes) == len(model_codes) == len(intervals_ns):
        raise ValueError(f"{len(codes)} transistor codes and {len(model_codes)} model codes at "
                         f"{len(intervals_ns)} intervals")
    _, own = convert(parameters, intervals_ns[:1], cal_samples=CHECK_SAMPLES, settle=CHECK_SETTLE, work=work,
                     logic_source=logic_source, name="check")
    error = float(np.max(np.abs(np.asarray(model_codes, dtype=float) - np.asarray(codes, dtype=float))))
    result = Agreement(error, np.asarray(model_codes, dtype=float), own, parameters)
    report(result)
    print(f"cal_check_ratio = {calibration_difference(forced.g, forced.n2, own) / resolution():.4f}")
    return result


def report(result):
    for k, code in enumerate(result.codes):
        print(f"model_code_{k} = {code:.4f}")
    print(f"check_g_cells_per_count = {result.calibration.g:.5f}")
    print(f"check_n2_counts = {result.calibration.n2:.4f}")
    print(f"check_sum_tap2 = {result.calibration.sum_tap2}")
    print(f"check_sum_tap4 = {result.calibration.sum_tap4}")
    print(f"model_f_high_mhz = {result.parameters.f_high_ghz * 1e3:.1f}")
    print(f"model_f_low_mhz = {result.parameters.f_low_ghz * 1e3:.3f}")
    print(f"model_stop_offset_ps = {result.parameters.stop_offset_ns * 1e3:.2f}")
    print(f"model_code_setup_ps = {result.parameters.code_setup_ns * 1e3:.1f}")
    print(f"model_code_hold_ps = {result.parameters.code_hold_ns * 1e3:.1f}")
    print(f"model_err_lsb = {result.model_err_lsb:.4f}")
