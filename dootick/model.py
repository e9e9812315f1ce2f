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

from dootick import kit, logic
from dootick.tables import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "dootick_model.sv"
MODEL_BENCH = ROOT / "model" / "dootick_model_tb.sv"
TOP = ROOT / "circuit" / "dootick.sp"

TAPS = 10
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

    @property
    def f_high_ghz(self):
        return 1.0 / (2.0 * float(np.sum(self.stages_ns)))

    def check(self):
        taps = np.asarray(self.taps_ns, dtype=float)
        stages = np.asarray(self.stages_ns, dtype=float)
        intervals = np.asarray(self.transfer_ns, dtype=float)
        advances = np.asarray(self.transfer_advance, dtype=float)
        values = np.concatenate([taps, stages, intervals, advances,
                                 [self.stop_offset_ns, self.cal_offset_ns, self.f_low_ghz, self.code_setup_ns]])
        if not np.all(np.isfinite(values)):
            raise ModelError("a model parameter is not finite")
        if taps.size != TAPS or stages.size != STAGES:
            raise ModelError(f"{taps.size} taps and {stages.size} stages, expected {TAPS} and {STAGES}")
        if taps[0] <= 0 or np.any(np.diff(taps) <= 0):
            raise ModelError("tap times must rise from s0 on")
        if np.any(stages <= 0) or self.f_low_ghz <= 0:
            raise ModelError("stage delays and fL must be positive")
        if intervals.size != advances.size or intervals.size < 2 or np.any(np.diff(intervals) <= 0):
            raise ModelError("the transfer table needs two or more rising intervals, one advance each")

    def text(self):
        self.check()
        lines = [f"tap {k} {value:.6f}" for k, value in enumerate(self.taps_ns, 1)]
        lines += [f"stop_offset {self.stop_offset_ns:.6f}", f"cal_offset {self.cal_offset_ns:.6f}",
                  f"code_setup {self.code_setup_ns:.6f}", f"f_low {self.f_low_ghz:.7f}"]
        lines += [f"stage {k} {value:.6f}" for k, value in enumerate(self.stages_ns)]
        lines += [f"transfer {x:.6f} {y:.6f}" for x, y in zip(self.transfer_ns, self.transfer_advance)]
        notes = [f"# {key}: {value}" for key, value in self.sources.items()]
        return "\n".join(notes + lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.text())
        return Path(path)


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
             logic_source=None, name="model"):
    """Run the model bench on a list of Stop intervals (ns, None for no Stop), one a frame.

    parameters is a Parameters or the path of a parameter file.
    mode "calibrate" runs the logic's calibration first and converts with its G and N2; mode "load" loads
    g and n2 (cells per count, counts). Returns the records and the Calibration (None with load).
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
                   f"+stimulus={stimulus}", f"+out={output}"]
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


def averaged_codes(records, intervals_ns, settle=SETTLE_FRAMES, kept=KEPT_SAMPLES):
    """Mean dout of the kept samples of each interval, the intervals held in turn for settle + kept frames."""
    by_line = {record.line: index for index, record in enumerate(records) if record.line >= 0}
    codes = []
    for block in range(len(intervals_ns)):
        values = []
        for line in range(block * (settle + kept) + settle, (block + 1) * (settle + kept)):
            if line not in by_line or by_line[line] + logic.LATENCY >= len(records):
                raise ModelError(f"stimulus line {line} has no output")
            output = records[by_line[line] + logic.LATENCY]
            if not output.valid:
                raise ModelError(f"interval {intervals_ns[block]} ns, stimulus line {line}: output not valid")
            values.append(output.dout)
        codes.append(float(np.mean(values)))
    return np.array(codes)


def static_frames(intervals_ns, settle=SETTLE_FRAMES, kept=KEPT_SAMPLES):
    frames = []
    for x in intervals_ns:
        frames += [x] * (settle + kept)
    return frames


def convert(parameters, intervals_ns, g=None, n2=None, cal_samples=256, settle=8, work=None,
            logic_source=None, name="static"):
    """Averaged codes of held intervals, after the model's own calibration or with g and n2 loaded."""
    mode = "calibrate" if g is None else "load"
    records, calibration = simulate(parameters, static_frames(intervals_ns), mode, g, n2, cal_samples,
                                    settle, work, logic_source, name)
    if calibration is not None and calibration.cal_fail:
        raise ModelError(f"the model's calibration failed: S2 {calibration.sum_tap2}, S4 {calibration.sum_tap4}")
    return averaged_codes(records, intervals_ns), calibration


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
# with Stop and Start at the same pin time, frames whose Stop follows tap 3 by a stepped margin, and a
# calibration frame in which sd comes from C_REP.
# vtrim comes through 100 ohm here, not the converter runs' 1 kohm, so that the line's footer gates
# settle within a few ns of the supply ramp and the first frame already sees the trimmed delay.
FRONT_FIRST_NS = 8.0
FRONT_TRIM_OHM = 100
# the first and last frames' tap times must agree this well
FRONT_SETTLED_NS = 0.002
FRONT_STEP_PS = 5
# sd after tap 3 in the setup frames; the code flop's decision point lies inside this span
SETUP_TAP = 3
SETUP_MARGINS_NS = tuple(round(-0.02 + 0.02 * k, 3) for k in range(9))
# a flop output is read this long before the clk pin edge of its frame
READ_BEFORE_NS = 0.02
EDGE_PS = 60
SOURCE_OHM = 100


def front_end_deck(include_text, supply, vtrim, top=TOP, tap_ns=SETUP_TAP * TC_NS):
    """The front-end deck; tap_ns is the expected tap-3 time that places the setup frames' Stops."""
    ports = subckt_ports(top, "dootick")
    frames = 2 + len(SETUP_MARGINS_NS)
    starts = [FRONT_FIRST_NS + k * PERIOD_NS for k in range(frames)]
    stops = [(starts[0], 1.0)] + [(start + tap_ns + margin, 1.0)
                                  for start, margin in zip(starts[1:-1], SETUP_MARGINS_NS)]
    cal_at = starts[-1] - PERIOD_NS + START_HIGH_NS + 0.5
    edge = EDGE_PS / 1000

    def pulses(times, high_ns):
        points = [(0, 0)]
        for at in times:
            points += [(at, 0), (at + edge, supply), (at + edge + high_ns, supply), (at + 2 * edge + high_ns, 0)]
        return _pwl(points)

    nets = {port: port for port in ports}
    nets["vss"] = "0"
    saved = ["clk", f"code{SETUP_TAP}", "xdut.s0", "xdut.sd"] + [f"xdut.t{k}" for k in range(1, TAPS + 1)]
    end_ns = starts[-1] + 3.0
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
        "* Stop with Start, then after tap 3 by a stepped margin, then none (calibration)",
        f"vstop stop_source 0 {pulses([at for at, _ in stops], 1.0)}",
        f"rstop stop_source stop {SOURCE_OHM}",
        f"vclk clk_source 0 {pulses([at + 4.8 for at in starts], PERIOD_NS / 2)}",
        f"rclk clk_source clk {SOURCE_OHM}",
        f"vrst rst_source 0 {_pwl([(0, 0), (3.0, supply)])}",
        f"rrst rst_source rst_n {SOURCE_OHM}",
        f"vcal cal_source 0 {_pwl([(0, 0), (cal_at, 0), (cal_at + edge, supply)])}",
        f"rcal cal_source cal_en {SOURCE_OHM}",
        f"rforce force_en 0 {SOURCE_OHM}",
        f"rsel force_sel 0 {SOURCE_OHM}",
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
    return "\n".join(lines) + "\n", starts, [at - start for (at, _), start in zip(stops, starts)]


def front_end_figures(waves, supply, starts, intervals):
    """Tap times, Stop path offsets and the code flops' setup (ns) from the front-end waveforms.

    The first frame has Stop with Start, the last is a calibration frame, and the ones between have sd
    after tap 3 by stepped margins; intervals holds the Stop pin's delay after Start in every frame but
    the last. The Stop path's offset is averaged over those frames. The setup is the middle of the gap
    between the largest margin that code 3 missed and the smallest it caught.
    """
    time_s, level = waves["time"], supply / 2
    s0 = rising(time_s, waves["v(xdut.s0)"], level)
    sd = rising(time_s, waves["v(xdut.sd)"], level)
    clock = rising(time_s, waves["v(clk)"], level)
    taps = [rising(time_s, waves[f"v(xdut.t{k})"], level) for k in range(1, TAPS + 1)]
    edges = []
    for start in starts:
        s0_at = _first_after(s0, start * 1e-9, "s0")
        sd_at = _first_after(sd, start * 1e-9, "sd")
        edges.append((s0_at, sd_at, [_first_after(tap, s0_at, f"t{k}") for k, tap in enumerate(taps, 1)]))
    frames = np.array([[at - s0_at for at in tap_at] for s0_at, _, tap_at in edges]) * 1e9
    drift = np.max(np.abs(frames[-1] - frames[0]))
    if drift > FRONT_SETTLED_NS:
        raise ModelError(f"tap times move by {drift * 1e3:.1f} ps between the first and last frames; "
                         "the line has not settled")

    missed, caught = [], []
    for start, (s0_at, sd_at, tap_at) in zip(starts[1:-1], edges[1:-1]):
        read = _first_after(clock, start * 1e-9, "clk") - READ_BEFORE_NS * 1e-9
        value = float(np.interp(read, time_s, waves[f"v(code{SETUP_TAP})"]))
        if 0.25 * supply < value < 0.75 * supply:
            raise ModelError(f"code{SETUP_TAP} reads {value:.3f} V, neither 0 nor 1")
        margin = (sd_at - tap_at[SETUP_TAP - 1]) * 1e9
        (caught if value > level else missed).append(margin)
    if not missed or not caught or max(missed) > min(caught):
        raise ModelError(f"code{SETUP_TAP} does not switch once across sd - t{SETUP_TAP} margins: "
                         f"missed {np.round(missed, 4).tolist()}, caught {np.round(caught, 4).tolist()}")
    if len(intervals) != len(starts) - 1:
        raise ModelError(f"{len(intervals)} Stop intervals for {len(starts) - 1} frames with a Stop")
    offsets = [(sd_at - s0_at) * 1e9 - interval for (s0_at, sd_at, _), interval in zip(edges, intervals)]
    calibration = edges[-1]
    return {
        "taps_ns": frames.mean(axis=0).tolist(),
        "stop_offset_ns": float(np.mean(offsets)),
        "cal_offset_ns": (calibration[1] - calibration[0]) * 1e9,
        "code_setup_ns": (max(missed) + min(caught)) / 2,
    }


def front_end(workdir, include_text, supply, vtrim, top=TOP):
    """Tap times after s0, the Stop path's offsets and the code flops' setup (ns), from one run of the top.

    top is the file whose dootick subcircuit the include text brings in; its port list is read from there.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text, starts, intervals = front_end_deck(include_text, supply, vtrim, top)
    began = time.monotonic()
    log = run_ngspice(text, workdir, "front_end.sp")
    (workdir / "front_end.log").write_text(log)
    _progress("front end", began)
    try:
        result = front_end_figures(_read_waves(workdir / "front_end.txt"), supply, starts, intervals)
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

def transfer_table(workdir, include_text, supply):
    """Mean advance against the selector's input interval, from the transfer bench on transistors."""
    from dootick import transfer

    measurement = transfer.measure(Path(workdir), include_text, supply)
    intervals, advances = transfer.table(measurement)
    return [float(x) for x in intervals], [float(y) for y in advances]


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
    codes: np.ndarray            # model, with the transistors' G and N2 loaded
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


def model_parameters(workdir, include_text, supply, vtrim, transfer=None, sources=None, workers=1):
    """Model parameters of the trimmed converter from its block benches on transistors.

    The front-end, ring core and transfer runs go on a pool of `workers` ngspice processes.
    """
    workdir = Path(workdir)
    if not isinstance(workers, int) or workers < 1:
        raise ValueError(f"the number of ngspice workers must be a positive count, not {workers!r}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        line = pool.submit(front_end, workdir / "front_end", include_text, supply, vtrim)
        ring = pool.submit(ring_core, workdir / "ring_core", include_text, supply)
        table = None if transfer is not None else pool.submit(transfer_table, workdir / "transfer",
                                                                include_text, supply)
        line, ring = line.result(), ring.result()
        if table is not None:
            transfer = table.result()
    origin = "given table" if table is None else "transfer bench"
    parameters = Parameters(line["taps_ns"], line["stop_offset_ns"], line["cal_offset_ns"], ring["f_low_ghz"],
                            ring["stages_ns"], list(transfer[0]), list(transfer[1]), line["code_setup_ns"],
                            sources={"line": "front-end run of the trimmed top", "ring": "ring core run",
                                     "transfer": origin, **(sources or {})})
    parameters.write(workdir / "model.par")
    return parameters


def agreement(workdir, include_text, supply, trim_result, calibration, codes, intervals_ns, transfer=None,
              logic_source=None, workers=3, parameters=None):
    """model_err_lsb and the forced-tap check of the design review's R3.

    trim_result is the trim's result (or its vtrim); calibration holds the transistors' forced-tap G and N2
    (cells per count, counts) and codes their nine averaged codes at intervals_ns. The model converts the
    same intervals with the same G and N2 loaded, so the difference is that of the analog blocks alone.
    The forced-tap check prints cal_check_ratio, the larger of the N2 and 1/G differences between the
    transistors' and the model's own 16-sample calibration over resolution(), which must not exceed 1.
    The block benches run on up to `workers` ngspice processes at once, unless parameters from
    model_parameters() are given.
    """
    vtrim = trim_result["vtrim"] if isinstance(trim_result, dict) else float(trim_result)
    if len(codes) != len(intervals_ns):
        raise ValueError(f"{len(codes)} transistor codes for {len(intervals_ns)} intervals")
    workdir = Path(workdir)
    if parameters is None:
        parameters = model_parameters(workdir, include_text, supply, vtrim, transfer, workers=workers)
    model_codes, _ = convert(parameters, intervals_ns, calibration.g, calibration.n2, work=workdir / "icarus",
                             logic_source=logic_source)
    _, own = convert(parameters, intervals_ns[:1], cal_samples=CHECK_SAMPLES, settle=CHECK_SETTLE,
                     work=workdir / "icarus", logic_source=logic_source, name="check")
    error = float(np.max(np.abs(model_codes - np.asarray(codes, dtype=float))))
    result = Agreement(error, model_codes, own, parameters)
    report(result)
    print(f"cal_check_ratio = {calibration_difference(calibration.g, calibration.n2, own) / resolution():.4f}")
    return result


def report(result):
    for k, code in enumerate(result.codes):
        print(f"model_code_{k} = {code:.4f}")
    print(f"model_g_cells_per_count = {result.calibration.g:.5f}")
    print(f"model_n2_counts = {result.calibration.n2:.4f}")
    print(f"model_sum_tap2 = {result.calibration.sum_tap2}")
    print(f"model_sum_tap4 = {result.calibration.sum_tap4}")
    print(f"model_f_high_mhz = {result.parameters.f_high_ghz * 1e3:.1f}")
    print(f"model_f_low_mhz = {result.parameters.f_low_ghz * 1e3:.3f}")
    print(f"model_stop_offset_ps = {result.parameters.stop_offset_ns * 1e3:.2f}")
    print(f"model_code_setup_ps = {result.parameters.code_setup_ns * 1e3:.1f}")
    print(f"model_err_lsb = {result.model_err_lsb:.4f}")
