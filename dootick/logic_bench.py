import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path
from typing import NamedTuple

import numpy as np

from dootick import logic, model

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "dootick_logic.sv", ROOT / "rtl" / "tb" / "dootick_logic_tb.sv")
CHECK_BENCH = ROOT / "model" / "dootick_check_tb.sv"

TC_NS = model.TC_NS
CAL_SAMPLES = 256
SETTLE = 8
CYCLE_BUDGET = 1024
# S4 - S2 per cell that the logic accepts (its DIFF_MIN and DIFF_MAX, 4.8 counts per cell)
BAND_COUNTS_PER_CELL = (1.5, 6.0)
# After new coefficients or a reset the logic may hold valid low for this many edges. A valid output inside
# the allowance must still be right.
GRACE_EDGES = 24
DOUT_STEP = 1.0 / logic.DOUT_ONE
EXTEND_NS = 0.02   # the model's extension of the transfer table's end segments
EDGE_FIELDS = 18


class BenchError(RuntimeError):
    pass


# IDEAL-CONVERTER BENCH

def run_ideal(workdir):
    """failures and unknown_outputs of the RTL testbench around an ideal converter."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    binary = workdir / "dootick_logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, capture_output=True, text=True,
                            timeout=600, check=False)
    (workdir / "logic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}; see {workdir / 'logic.log'}")
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)\s*$", result.stdout, re.M))
    if set(figures) != {"failures", "unknown_outputs"}:
        raise BenchError(f"the bench printed no complete result; see {workdir / 'logic.log'}")
    return {name: int(value) for name, value in figures.items()}


# MODEL EQUATIONS
# The analog side of the model, as dootick_model.sv computes it, for the reference and the ideal G.

class Response(NamedTuple):
    code_ones: np.ndarray    # code flops that read 1
    boundary: np.ndarray     # taps before the decision point, up to 8
    over: np.ndarray
    late: np.ndarray
    selected: np.ndarray     # tap n + 2, or 0 with no pulse
    interval_ns: np.ndarray  # selected tap less sd, nan with no pulse
    width_ns: np.ndarray
    advance: np.ndarray      # transitions per 5 ns frame, nan with no pulse


def lookup(x, xs, ys, what):
    """The model's piecewise-linear lookup, end segments extended by at most EXTEND_NS."""
    x, xs, ys = (np.asarray(values, dtype=float) for values in (x, xs, ys))
    finite = x[np.isfinite(x)]
    if finite.size and (finite.min() < xs[0] - EXTEND_NS or finite.max() > xs[-1] + EXTEND_NS):
        raise model.ModelError(f"a {what} of {finite.min():.4f} to {finite.max():.4f} ns lies outside the "
                               f"transfer table ({xs[0]:.4f} to {xs[-1]:.4f} ns)")
    k = np.clip(np.searchsorted(xs, np.nan_to_num(x), side="left"), 1, xs.size - 1)
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def response(parameters, stops_ns, start_high_ns=model.START_HIGH_NS):
    """Code, overrange and ring advance that the model gives for Stops stops_ns after Start."""
    stops = np.atleast_1d(np.asarray(stops_ns, dtype=float))
    if np.any(~np.isfinite(stops)) or np.any(stops < 0):
        raise ValueError("Stop times must be finite and not negative")
    high = np.broadcast_to(np.asarray(start_high_ns, dtype=float), stops.shape)
    taps = np.asarray(parameters.taps_ns, dtype=float)
    sd = stops + parameters.stop_offset_ns
    decided = sd - parameters.code_setup_ns
    late = stops >= high
    risen = taps[None, :8] < decided[:, None]
    fallen = late[:, None] & (high[:, None] + taps[None, :8] < decided[:, None])
    code_ones = np.sum(risen & ~fallen, axis=1)
    boundary = np.sum(risen, axis=1)
    over = (taps[8] < decided) | late
    selected = np.where(over, 0, boundary + 2)
    interval = np.where(over, np.nan, taps[np.clip(selected, 2, 10) - 1] - sd)
    shifts = np.array([parameters.path_shift_ns[tap] if tap else 0.0 for tap in selected])
    width = lookup(interval, parameters.transfer_ns, parameters.transfer_width_ns, "selector interval") + shifts
    advance = lookup(width, parameters.transfer_width_ns, parameters.transfer_advance, "res width")
    return Response(code_ones, boundary, over, late, selected, interval, width, advance)


def forced_advance(parameters, tap):
    """Advance of a frame in calibration with the selection forced to tap 2 or 4."""
    interval = parameters.taps_ns[tap - 1] - parameters.cal_offset_ns
    width = lookup([interval], parameters.transfer_ns, parameters.transfer_width_ns, "selector interval")
    width = width + parameters.cal_shift_ns[tap]
    return float(lookup(width, parameters.transfer_width_ns, parameters.transfer_advance, "res width")[0])


# MODEL RUNS

class Step(NamedTuple):
    stop_ns: float               # Stop pin after Start, None for a frame without a Stop
    case: str
    start_high_ns: float = model.START_HIGH_NS
    reset: bool = False          # rst_n low at this frame's clk edge
    cal_start: bool = False
    load: tuple = None           # raw G and N2 loaded at this frame's clk edge


class Edge(NamedTuple):
    frame: int
    rst_n: bool
    cal_start: bool
    cal_load: bool
    dout: int                    # raw, None when unknown
    valid: bool
    code: int
    over: bool
    hit: bool
    transitions: int
    g: int
    n2: int
    cal_done: bool
    cal_fail: bool
    cal_en: bool
    force_en: bool
    force_sel: bool
    unknown: bool                # an output of the logic was X or Z
    phase: float = None          # the model ring's phase after the edge, transitions


def stimulus_text(steps):
    lines = []
    for step in steps:
        gain, offset = step.load if step.load is not None else (0, 0)
        stop = "-" if step.stop_ns is None else f"{step.stop_ns:.6f}"
        lines.append(f"{stop} {step.start_high_ns:.4f} {int(step.reset)} {int(step.cal_start)} "
                     f"{int(step.load is not None)} {int(gain)} {int(offset)}")
    return "\n".join(lines) + "\n"


def read_edges(path, frames):
    """Every clk edge the check bench logged; a garbled line, a missing edge or an unknown input fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the check bench wrote no {path.name}")
    edges = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        fields = text.split()
        if (len(fields) != EDGE_FIELDS or not all(re.fullmatch(r"[0-9xzXZ]+", field) for field in fields[:-1])
                or not re.fullmatch(r"-?[0-9]+\.[0-9]+", fields[-1])):
            raise BenchError(f"{path.name} line {number}: garbled {text!r}")
        if any(re.search(r"[xzXZ]", field) for field in fields[:4] + [fields[9]]):
            raise BenchError(f"{path.name} line {number}: unknown bench or model value {text!r}")
        unknown = any(re.search(r"[xzXZ]", field) for field in fields[4:])

        def value(index, base=10):
            return None if re.search(r"[xzXZ]", fields[index]) else int(fields[index], base)

        binary = [value(index, 2) for index in (1, 2, 3, 5, 7, 8, 12, 13, 14, 15, 16)]
        rst_n, cal_start, cal_load, valid, over, hit, cal_done, cal_fail, cal_en, force_en, force_sel = (
            bool(bit) if bit is not None else None for bit in binary)
        edges.append(Edge(int(fields[0]), rst_n, cal_start, cal_load, value(4), valid, value(6, 2), over, hit,
                          int(fields[9]), value(10), value(11), cal_done, cal_fail, cal_en, force_en, force_sel,
                          unknown, float(fields[17])))
    if [edge.frame for edge in edges] != list(range(frames)):
        raise BenchError(f"{path.name}: {len(edges)} edges, not one for each of {frames} frames in order")
    return edges


def compile_check(folder, frames, cal_samples=CAL_SAMPLES, settle=SETTLE, logic_source=None, model_source=None):
    """The check bench around the model and the logic, for up to frames frames."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"check_{cal_samples}_{settle}.vvp"
    model._run([model._tool("iverilog"), "-g2012", "-s", "dootick_check_tb", "-o", str(binary),
                f"-Pdootick_check_tb.CAL_SAMPLES={cal_samples}", f"-Pdootick_check_tb.SETTLE={settle}",
                f"-Pdootick_check_tb.MAX_FRAMES={max(frames, 16)}",
                str(logic_source or logic.LOGIC), str(model_source or model.MODEL), str(CHECK_BENCH)], folder)
    return binary


def run_steps(parameters, steps, work, cal_samples=CAL_SAMPLES, settle=SETTLE, name="check", logic_source=None,
              model_source=None, binary=None, ring_phase=0.0):
    """Run the check bench on the model with these parameters, one step a frame; returns its edges.

    binary is a check bench already compiled for enough frames; ring_phase is the ring's phase at power-up.
    """
    folder = Path(work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if binary is None:
        binary = compile_check(folder, len(steps), cal_samples, settle, logic_source, model_source)
    parameter_path = parameters.write(folder / f"{name}.par")
    stimulus = folder / f"{name}.stim"
    stimulus.write_text(stimulus_text(steps))
    output = folder / f"{name}.out"
    if output.exists():
        output.unlink()
    model._run([model._tool("vvp"), "-n", str(binary), f"+model_parameters={parameter_path}",
                f"+stimulus={stimulus}", f"+out={output}", f"+ring_phase={ring_phase:.6f}"], folder)
    return read_edges(output, len(steps))


# REFERENCE

class Miss(NamedTuple):
    case: str
    edge: int
    message: str


class Outcome(NamedTuple):
    checks: Counter
    misses: list
    calibrations: list           # dicts of each finished calibration


def ones(code):
    return bin(code).count("1")


def calibration_sums(edges, begin, end, cal_samples=CAL_SAMPLES, settle=SETTLE):
    """Frames forced at tap 2 and tap 4 between edges begin and end, and S2 and S4 over the frames the
    logic must sum: settle dropped after each switch, then cal_samples.

    A frame is forced when force_en was high after the edge before its Start, as the model latches it.
    """
    tap2 = [f for f in range(begin + 1, end + 1) if edges[f - 1].force_en and not edges[f - 1].force_sel]
    tap4 = [f for f in range(begin + 1, end + 1) if edges[f - 1].force_en and edges[f - 1].force_sel]
    sums = []
    for frames in (tap2, tap4):
        window = frames[settle:settle + cal_samples]
        sums.append(sum(edges[f].transitions for f in window) if len(window) == cal_samples else None)
    return tap2, tap4, sums[0], sums[1]


def expected_coefficients(sum_tap2, sum_tap4, cal_samples=CAL_SAMPLES, band=BAND_COUNTS_PER_CELL):
    """(g, n2) raw from the sums, or None when S4 - S2 is outside the band (the logic must then fail)."""
    difference = sum_tap4 - sum_tap2
    per_cell = difference / (2 * cal_samples)
    if not band[0] <= per_cell <= band[1]:
        return None
    gain = 2 * cal_samples / difference
    return int(round(gain * logic.G_ONE)), int(round(sum_tap2 / cal_samples * logic.N2_ONE))


def expected_dout(code_ones, count, coefficients):
    """dout in cells from the recombination (n + 2) - 1 - G (count - N2), clipped to the output's range."""
    gain, offset = coefficients[0] / logic.G_ONE, coefficients[1] / logic.N2_ONE
    return min(max(code_ones + 1 - gain * (count - offset), 0.0), 4095 * DOUT_STEP)


def check(parameters, steps, edges, cal_samples=CAL_SAMPLES, settle=SETTLE, latency=None):
    """Every output of the logic against the reference, edge by edge."""
    latency = logic.LATENCY if latency is None else latency
    checks, misses, calibrations = Counter(), [], []
    if len(edges) != len(steps):
        raise BenchError(f"{len(edges)} edges for {len(steps)} frames")

    def expect(condition, case, edge, message):
        checks[case] += 1
        if not condition:
            misses.append(Miss(case, edge, message))

    stops = [step.stop_ns for step in steps]
    present = [k for k, stop in enumerate(stops) if stop is not None]
    analog = response(parameters, [stops[k] for k in present], [steps[k].start_high_ns for k in present]) \
        if present else None
    expected_code = {k: (int(analog.code_ones[i]), bool(analog.over[i]), bool(analog.late[i]))
                     for i, k in enumerate(present)}
    forced = [k > 0 and bool(edges[k - 1].force_en) for k in range(len(edges))]

    # coefficients in force: the edge from which outputs use them, the coefficients, and the edge from which
    # g and n2 show them
    epochs = [(0, None, 0)]
    calibration = None
    first_reset = next((k for k, edge in enumerate(edges) if not edge.rst_n), None)
    if first_reset is None:
        raise BenchError("the stimulus never resets the logic")

    def in_force(k):
        return next(epoch for epoch in reversed(epochs) if epoch[0] <= k)

    def previous(k):
        index = max(index for index, epoch in enumerate(epochs) if epoch[0] <= k)
        return epochs[index - 1] if index > 0 else (0, None, 0)

    for k, edge in enumerate(edges):
        case = steps[k].case
        coefficients = in_force(k)[1]

        # UNKNOWN OUTPUTS AND MODES
        if k >= first_reset:
            expect(not edge.unknown, case, k, "an output of the logic is unknown")
        if edge.unknown:
            continue
        expect(edge.cal_en == edge.force_en, case, k, f"cal_en {edge.cal_en:d} and force_en {edge.force_en:d} differ")
        if edge.force_sel:
            expect(edge.force_en, case, k, "force_sel high without force_en")

        # THE MODEL'S CODE AND HIT, AS THE CASE MEANS THEM
        if k > 0 and not forced[k] and not edges[k - 1].unknown:
            toggled = edge.hit != edges[k - 1].hit
            expect(toggled == (stops[k] is not None), case, k, f"hit {'toggled' if toggled else 'held'} "
                   f"in a frame {'with' if stops[k] is not None else 'without'} a Stop")
            if stops[k] is not None:
                ones_expected, over_expected, _ = expected_code[k]
                expect((ones(edge.code), edge.over) == (ones_expected, over_expected), case, k,
                       f"the model's code {edge.code:08b} over {edge.over:d} at Stop {stops[k]} ns, "
                       f"expected {ones_expected} ones over {over_expected:d}")

        # RESET
        if not edge.rst_n:
            expect(not (edge.valid or edge.cal_en or edge.cal_done or edge.cal_fail), case, k,
                   "valid, cal_en, cal_done or cal_fail high under reset")
            epochs.append((k + 1, None, k + 1))
            calibration = None
            continue

        # LOAD AND CALIBRATION START
        if edge.cal_start and calibration is None:
            calibration = {"start": k, "coefficients": coefficients, "case": case,
                           "g": edge.g, "n2": edge.n2}
        elif edge.cal_load and calibration is None:
            load = steps[k].load
            epochs.append((k + 1, tuple(load), k))

        # CALIBRATION FINISHED
        if calibration is not None and k > calibration["start"] and edge.cal_done:
            start, case_started = calibration["start"], calibration["case"]
            tap2, tap4, sum2, sum4 = calibration_sums(edges, start, k, cal_samples, settle)
            cycles = k - start
            expect(cycles <= CYCLE_BUDGET, case_started, k, f"calibration took {cycles} cycles")
            expect(tap2 == list(range(start + 1, start + 1 + len(tap2))), case_started, k,
                   "the tap-2 frames do not follow cal_start without a gap")
            expect(bool(tap4) and tap4[0] == tap2[-1] + 1 and tap4 == list(range(tap4[0], tap4[0] + len(tap4))),
                   case_started, k, "the tap-4 frames do not follow the tap-2 frames without a gap")
            expect(not edge.cal_en, case_started, k, "cal_en still high at cal_done")
            result = {"start": start, "done": k, "cycles": cycles, "tap2_frames": len(tap2),
                      "tap4_frames": len(tap4), "s2": sum2, "s4": sum4, "g": edge.g, "n2": edge.n2,
                      "cal_fail": edge.cal_fail}
            calibrations.append(result)
            if sum2 is None or sum4 is None:
                expect(False, case_started, k, f"{len(tap2)} tap-2 and {len(tap4)} tap-4 frames, fewer than "
                       f"{settle} + {cal_samples} each")
            else:
                wanted = expected_coefficients(sum2, sum4, cal_samples)
                result["expected"] = wanted
                if wanted is None:
                    expect(edge.cal_fail, case_started, k, f"S4 - S2 = {sum4 - sum2} is outside the band, "
                           "cal_fail low")
                    expect((edge.g, edge.n2) == (calibration["g"], calibration["n2"]), case_started, k,
                           f"G {edge.g} N2 {edge.n2} after a failed calibration, "
                           f"{calibration['g']} {calibration['n2']} before")
                else:
                    expect(not edge.cal_fail, case_started, k, f"cal_fail with S4 - S2 = {sum4 - sum2} in band")
                    expect(abs(edge.g - wanted[0]) <= 1 and abs(edge.n2 - wanted[1]) <= 1, case_started, k,
                           f"G {edge.g} N2 {edge.n2} raw from S2 {sum2} S4 {sum4}, expected {wanted[0]} "
                           f"{wanted[1]}")
                    epochs.append((k, wanted, k))
            calibration = None

        # COEFFICIENTS AT THE PINS
        _, coefficients, shown = epochs[-1]
        if coefficients is not None and k >= shown and calibration is None:
            expect(abs(edge.g - coefficients[0]) <= 1 and abs(edge.n2 - coefficients[1]) <= 1, case, k,
                   f"G {edge.g} N2 {edge.n2} raw, expected {coefficients[0]} {coefficients[1]}")

        # OUTPUT OF THE SAMPLE REGISTERED LATENCY EDGES AGO
        j = k - latency
        if j < 0:
            continue
        sample_case = steps[j].case
        if any(not edges[m].rst_n for m in range(j, k)):
            expect(not edge.valid, sample_case, k, f"valid for frame {j}, which a reset cut")
            continue
        since, coefficients, _ = in_force(k)
        in_grace = k < since + GRACE_EDGES
        converts = (stops[j] is not None and not forced[j] and not expected_code[j][1]
                    and coefficients is not None and not edges[j].unknown)
        if not converts:
            reason = ("forced in calibration" if forced[j] else "without a Stop" if stops[j] is None
                      else "late" if expected_code[j][2] else "overrange" if expected_code[j][1]
                      else "converted with no coefficients")
            expect(not edge.valid, sample_case, k, f"valid for frame {j}, {reason}")
            continue
        if not in_grace:
            expect(edge.valid, sample_case, k, f"valid low for frame {j} (Stop {stops[j]} ns)")
        if edge.valid:
            # Just after new coefficients a sample already in the pipeline may still come out with the old
            # ones, but never with a mix of both. A miss there belongs to the case that changed them.
            allowed = [coefficients]
            if in_grace:
                before = previous(k)[1]
                if before is not None:
                    allowed.append(before)
            wanted = [expected_dout(ones(edges[j].code), edges[j].transitions, each) for each in allowed]
            choices = " or ".join(f"{each:.4f}" for each in wanted)
            after = f", {k - since} edges after new G and N2" if in_grace else ""
            expect(min(abs(edge.dout * DOUT_STEP - each) for each in wanted) <= DOUT_STEP,
                   steps[since - 1].case if in_grace else sample_case, k,
                   f"dout {edge.dout * DOUT_STEP:.4f} for frame {j} (Stop {stops[j]} ns, {ones(edges[j].code)} "
                   f"ones, {edges[j].transitions} transitions), expected {choices}"
                   f"{after}")
    return Outcome(checks, misses, calibrations)


# CASES

def ideal_parameters(f_high_ghz, f_low_ghz=0.008, spread=0.0, seed=1, stop_offset_ns=0.0, code_setup_ns=0.0,
                     cal_offset_ns=TC_NS):
    """Ideal taps, a linear transfer and stage delays spread by up to +-spread about the mean."""
    rng = np.random.default_rng(seed)
    stages = 1.0 + spread * rng.uniform(-1.0, 1.0, model.STAGES)
    stages *= 1.0 / (2.0 * f_high_ghz * stages.sum())
    intervals, advances = model.linear_transfer(f_high_ghz, f_low_ghz, span_tc=(0.5, 3.2), points=28)
    return model.Parameters([TC_NS * k for k in range(1, model.TAPS + 1)], stop_offset_ns, cal_offset_ns,
                            f_low_ghz, stages.tolist(), intervals, advances, code_setup_ns,
                            sources={"line": "ideal taps", "transfer": "linear"})


def loaded_coefficients(parameters):
    """Raw G and N2 of the ring's linear transfer, for loading in place of a calibration."""
    f_high, f_low = parameters.f_high_ghz, parameters.f_low_ghz
    gain = 1.0 / (model.TRANSITIONS_PER_CYCLE * (f_high - f_low) * TC_NS)
    offset = model.TRANSITIONS_PER_CYCLE * (f_high * TC_NS + f_low * (model.PERIOD_NS - TC_NS))
    return logic.g_raw(gain), logic.n2_raw(offset)


def reset(case, frames=4):
    return [Step(None, case, reset=True) for _ in range(frames)]


def held(case, stops, each=1, **keywords):
    return [Step(stop, case, **keywords) for stop in stops for _ in range(each)]


def random_stops(rng, count, mixed=True):
    """Stops uniform over the range; mixed adds the tap-10 band, overrange, late and missing Stops."""
    stops = []
    for _ in range(count):
        draw = rng.uniform()
        if not mixed or draw < 0.8:
            stops.append((round(rng.uniform(0.0, 1.6), 4), model.START_HIGH_NS))
        elif draw < 0.85:
            stops.append((round(rng.uniform(1.6, 1.79), 4), model.START_HIGH_NS))
        elif draw < 0.9:
            stops.append((round(rng.uniform(1.81, 2.45), 4), model.START_HIGH_NS))
        elif draw < 0.95:
            stops.append((round(rng.uniform(2.6, 4.4), 4), model.START_HIGH_NS))
        else:
            stops.append((None, model.START_HIGH_NS))
    return stops


def randomly(case, rng, count, mixed=True):
    return [Step(stop, case, high) for stop, high in random_stops(rng, count, mixed)]


def calibrating(case, rng, frames, mixed=True):
    return [Step(0.9, case, cal_start=True)] + randomly(case, rng, frames - 1, mixed)


CAL_FRAMES = 600   # frames given to one calibration, which takes about 560 edges


def nominal_case(rng):
    # the decision point sits 2.5 ps before each Stop pin time that is a whole number of cells
    parameters = ideal_parameters(0.6, spread=0.05, seed=1, stop_offset_ns=0.03, code_setup_ns=0.0325,
                                  cal_offset_ns=0.215)
    crossings = []
    for tap in range(1, 9):
        # the decision point is the Stop pin time plus the Stop path's offset less the flops' setup
        edge = tap * TC_NS - parameters.stop_offset_ns + parameters.code_setup_ns
        upward = [round(edge + offset, 4) for offset in (-0.0625, -0.0375, -0.0125, 0.0125, 0.0375, 0.0625)]
        crossings += upward + upward[::-1]
    jumps = [0.05, 1.45, 0.15, 1.25, 0.35, 1.55, 0.05, 0.95, 0.45, 1.35, 0.02, 1.58, 0.1]
    overrange = [1.85, 0.5, 2.05, 0.7, 2.4, 1.7, 1.79, 1.81, 0.3, 1.95, 1.95, 0.9]
    steps = reset("power-up reset")
    steps += calibrating("calibration entry and exit", rng, CAL_FRAMES, mixed=False)
    steps += held("directed intervals", [round((k + 0.5) * 1.6 / 9, 4) for k in range(9)] + [0.0, 1.599], each=3)
    steps += held("tap crossings both ways", crossings)
    steps += held("code jumps", jumps)
    steps += held("overrange", overrange)
    steps += [Step(4.4, "late Stop"), Step(1.3, "late Stop"), Step(2.2, "late Stop", 2.0),
              Step(0.6, "late Stop"), Step(2.6, "late Stop"), Step(2.6, "late Stop"), Step(0.2, "late Stop"),
              Step(3.9, "late Stop", 3.0), Step(1.0, "late Stop", 3.0)]
    steps += [Step(0.5, "missing Stop"), Step(None, "missing Stop"), Step(0.7, "missing Stop"),
              Step(None, "missing Stop"), Step(None, "missing Stop"), Step(1.1, "missing Stop"),
              Step(4.4, "missing Stop"), Step(None, "missing Stop"), Step(0.4, "missing Stop"),
              Step(0.4, "missing Stop")]
    steps += randomly("random intervals", rng, 300)
    # G and N2 loaded 5 % and a quarter count off, so that the calibration moves both while samples convert
    gain, offset = loaded_coefficients(parameters)
    steps += [Step(0.5, "load while converting", load=(int(gain * 1.05), offset - 64))]
    steps += randomly("load while converting", rng, 40)
    steps += held("calibration started while converting", [0.3, 0.7, 1.1, 1.5])
    steps += calibrating("calibration started while converting", rng, CAL_FRAMES)
    steps += randomly("calibration started while converting", rng, 60)
    steps += calibrating("reset in a calibration", rng, 200)
    steps += reset("reset in a calibration", 3)
    steps += randomly("reset in a calibration", rng, 40)
    steps += calibrating("reset in a calibration", rng, CAL_FRAMES)
    steps += randomly("reset in a calibration", rng, 100)
    return parameters, steps


def fast_ring_case(rng):
    # 2.2 GHz gives about 14 transitions at the shortest residue and 28 at the longest, above the 27 of
    # the ring_advance_max row, so the arc decode passes the fold at 15 and reaches one transition short
    # of a cycle. A calibration would alias at tap 4, so G and N2 are loaded.
    parameters = ideal_parameters(2.2, spread=0.1, seed=2)
    sweep = [round(x, 4) for x in np.arange(0.0025, 1.6, 0.01)]
    steps = reset("power-up reset")
    steps += [Step(0.5, "large ring advances", load=loaded_coefficients(parameters))]
    steps += held("large ring advances", [0.5] * 30 + sweep + sweep[::-1])
    steps += randomly("large ring advances", rng, 200)
    return parameters, steps


def band_case(f_high_ghz, seed, case, rng):
    """A ring too slow or too fast for the band: cal_fail, and conversions go on with the loaded G and N2."""
    parameters = ideal_parameters(f_high_ghz, spread=0.02, seed=seed)
    steps = reset("power-up reset")
    steps += [Step(0.5, case, load=loaded_coefficients(parameters))]
    steps += randomly(case, rng, 60)
    steps += calibrating(case, rng, CAL_FRAMES)
    steps += randomly(case, rng, 100)
    return parameters, steps


# HELD FROM RESET
# Under reset the ring runs at IH and stops wherever it is, so the first arc after reset can start at any
# stage. Each ring here turns whole cycles in a 5 ns reset frame (fH a multiple of 0.2 GHz), so the first arc
# that the logic decodes is the held input's own, and the ring's phase at power-up sets where it starts.
RESET_CASE = "held from reset"
RESET_ADVANCES = (5.0, 6.5, 7.0, 7.5, 8.0, 9.0, 11.0)
RESET_RINGS_GHZ = (0.6, 0.8, 1.0)
RESET_HELD_FRAMES = 60
RESET_CHECKED = 38
RESET_PHASE_OFFSET = 0.37   # keeps every sampled phase clear of a threshold, for whole and half advances


def held_from_reset(advance):
    """The slowest ideal ring whose residue for advance lies within Tc to 2Tc, and the Stop that gives it."""
    for f_high in RESET_RINGS_GHZ:
        parameters = ideal_parameters(f_high)
        width = float(np.interp(advance, parameters.transfer_advance, parameters.transfer_width_ns))
        if 1.05 * TC_NS <= width <= 1.95 * TC_NS:
            interval = float(np.interp(width, parameters.transfer_width_ns, parameters.transfer_ns))
            stop = round(parameters.taps_ns[1] + parameters.stop_offset_ns - interval, 6)
            found = response(parameters, [stop])
            if found.selected[0] != 2 or abs(found.advance[0] - advance) > 1e-4:
                raise BenchError(f"a Stop at {stop} ns gives tap {found.selected[0]} and an advance of "
                                 f"{found.advance[0]:.5f}, not tap 2 and {advance}")
            return parameters, stop
    raise BenchError(f"no ring of {RESET_RINGS_GHZ} GHz advances {advance} transitions within Tc to 2Tc")


def reset_runs():
    """One run for each advance and each stage of the wavefront at reset release."""
    runs = []
    for advance in RESET_ADVANCES:
        parameters, stop = held_from_reset(advance)
        steps = reset(RESET_CASE)
        steps += [Step(stop, RESET_CASE, load=loaded_coefficients(parameters))]
        steps += held(RESET_CASE, [stop] * RESET_HELD_FRAMES)
        for start in range(model.STAGES):
            runs.append((advance, start, parameters, steps))
    return runs


def release_stage(edges):
    """The next stage to flip when reset is released, from the model's phase at the last reset edge."""
    last = max(k for k, edge in enumerate(edges) if not edge.rst_n)
    return (int(np.floor(edges[last].phase)) + 1) % model.STAGES


def run_reset_bench(workdir, logic_source=None, model_source=None):
    """Checks and misses of the held-from-reset runs: every output, and every wavefront reached."""
    checks, misses = Counter(), []
    folder = Path(workdir) / "model" / "reset"
    runs = reset_runs()
    binary = compile_check(folder, max(len(steps) for *_, steps in runs), logic_source=logic_source,
                           model_source=model_source)
    released = {}
    for advance, start, parameters, steps in runs:
        name = f"advance {advance:g} from power-up phase {start + RESET_PHASE_OFFSET:.2f}"
        edges = run_steps(parameters, steps, folder, name=f"reset_{advance:g}_{start}", binary=binary,
                          ring_phase=start + RESET_PHASE_OFFSET)
        outcome = check(parameters, steps, edges)
        checks.update(outcome.checks)
        misses += [miss._replace(message=f"{name}: {miss.message}") for miss in outcome.misses]
        stage = release_stage(edges)
        released.setdefault(advance, set()).add(stage)
        converted = sum(1 for edge in edges[logic.LATENCY:] if edge.valid)
        checks[RESET_CASE] += 1
        if converted < RESET_CHECKED:
            misses.append(Miss(RESET_CASE, -1, f"{name}: {converted} outputs valid, fewer than {RESET_CHECKED}"))
    for advance, stages in released.items():
        checks[RESET_CASE] += 1
        if len(stages) != model.STAGES:
            misses.append(Miss(RESET_CASE, -1, f"advance {advance:g}: reset released the wavefront at stages "
                               f"{sorted(stages)} only"))
    return checks, misses


def cases(seed=7):
    rng = np.random.default_rng(seed)
    return {
        "nominal": nominal_case(rng),
        "fast_ring": fast_ring_case(rng),
        "slow_ring": band_case(0.2, 3, "S4 - S2 below the band", rng),
        "steep_ring": band_case(1.1, 4, "S4 - S2 above the band", rng),
    }


# COVERAGE
# Each directed case must reach what it is named for; a case that does not counts as a miss.

def coverage(name, steps, edges, outcome):
    """Checks and misses of the coverage of every directed case in this run."""
    checks, misses = Counter(), []
    by_case = {}
    for k, step in enumerate(steps):
        by_case.setdefault(step.case, []).append(k)
    code_ones = [ones(edge.code) if edge.code is not None else -1 for edge in edges]

    def require(condition, case, message):
        checks[case] += 1
        if not condition:
            misses.append(Miss(case, -1, f"{name}: {message}"))

    if "tap crossings both ways" in by_case:
        frames = by_case["tap crossings both ways"]
        steps_seen = {(code_ones[a], code_ones[b]) for a, b in zip(frames, frames[1:])}
        for tap in range(1, 9):
            require((tap - 1, tap) in steps_seen and (tap, tap - 1) in steps_seen, "tap crossings both ways",
                    f"code does not cross tap {tap} both ways")
    if "code jumps" in by_case:
        frames = by_case["code jumps"]
        jumps = [code_ones[b] - code_ones[a] for a, b in zip(frames, frames[1:])]
        require(max(jumps) >= 5 and min(jumps) <= -5, "code jumps", f"largest jumps {max(jumps)}, {min(jumps)}")
    if "large ring advances" in by_case:
        counts = {edges[k].transitions for k in by_case["large ring advances"][40:]}
        require({14, 15, 16, 27, 28} <= counts, "large ring advances",
                f"advances reached {sorted(counts)}, not 14, 15, 16, 27 and 28")
    for case, wanted in (("calibration entry and exit", 1), ("calibration started while converting", 1),
                         ("reset in a calibration", 1), ("S4 - S2 below the band", 1),
                         ("S4 - S2 above the band", 1)):
        if case in by_case:
            finished = [result for result in outcome.calibrations if steps[result["start"]].case == case]
            require(len(finished) == wanted, case, f"{len(finished)} calibrations finished, expected {wanted}")
    if "calibration started while converting" in by_case:
        start = next(k for k in by_case["calibration started while converting"] if steps[k].cal_start)
        require(all(steps[k].stop_ns is not None for k in range(start - 3, start + 1)),
                "calibration started while converting", "no conversion ran into the calibration start")
    return checks, misses


# BENCH

def run_model_bench(workdir, seed=7, logic_source=None, model_source=None):
    """Checks and misses of every case around the model."""
    checks, misses, calibrations = Counter(), [], {}
    for name, (parameters, steps) in cases(seed).items():
        edges = run_steps(parameters, steps, Path(workdir) / "model", name=name, logic_source=logic_source,
                          model_source=model_source)
        outcome = check(parameters, steps, edges)
        checks.update(outcome.checks)
        misses += [miss._replace(message=f"{name}: {miss.message}") for miss in outcome.misses]
        covered, found = coverage(name, steps, edges, outcome)
        checks.update(covered)
        misses += found
        calibrations[name] = outcome.calibrations
    covered, found = run_reset_bench(workdir, logic_source, model_source)
    checks.update(covered)
    misses += found
    return checks, misses, calibrations


def report(checks, misses, calibrations, shown=20):
    for case in sorted(checks):
        missed = [miss for miss in misses if miss.case == case]
        print(f"# case {case}: {checks[case]} checks, {len(missed)} missed")
        for miss in missed[:shown]:
            print(f"miss: {case}, edge {miss.edge}: {miss.message}")
        if len(missed) > shown:
            print(f"miss: {case}: {len(missed) - shown} more")
    for name, results in calibrations.items():
        for result in results:
            print(f"# {name} calibration at edge {result['start']}: {result['cycles']} cycles, S2 {result['s2']}, "
                  f"S4 {result['s4']}, G {result['g']}, N2 {result['n2']}, cal_fail {result['cal_fail']:d}")


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    ideal = run_ideal(workdir)
    checks, misses, calibrations = run_model_bench(workdir)
    report(checks, misses, calibrations)
    print(f"checks = {sum(checks.values())}")
    print(f"failures = {len(misses)}")
    print(f"unknown_outputs = {ideal['unknown_outputs']}")
    print(f"ideal_bench_failures = {ideal['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
