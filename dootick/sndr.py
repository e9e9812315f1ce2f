import argparse
import dataclasses
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dootick import converter, kit, logic, measure, model, noise, static, transfer

# SINE ON THE INTERVAL
RANGE_NS = 1.6
LEVEL_DBFS = -1.0
FS_HZ = 200e6
BAND_HZ = 5e6
FS_STRETCH_HZ = 300e6
BAND_STRETCH_HZ = 7.5e6
PERIOD_STRETCH_NS = 1e9 / FS_STRETCH_HZ
# About a fifth of the band, so that the second to fourth harmonics land in it.
FIN_TARGET_HZ = 1.0e6
SAMPLES = 4096
LONG_SAMPLES = 65536
# frames converted before the record, while the pipeline and the ring's phase settle, and after it, so that
# the record's last outputs come out of the pipeline before the model bench stops
LEAD_FRAMES = 64
TAIL_FRAMES = 16
SEED = 1

# LINEARITY SWEEP
STEP_NS = 0.005
SWEEP_SETTLE = 4
SWEEP_KEPT = 64
SWEEP_CHUNK = 100

# The per-sample transfer run takes the transfer bench's own schedule and reaches down to 0.5 Tc, because
# a path whose res is 40 ps shorter than the bench's (nand3 input A at ss) needs the table's width there.
SAMPLE_INTERVALS_TC = {0.5: 2, 0.6: 1, **transfer.INTERVALS_TC}

# ngspice processes of the model's block benches, with the per-sample transfer run beside them
WORKERS = 2
LONG_RUN_LIMIT = 1800   # seconds for one Icarus run of the long record


class SndrError(RuntimeError):
    pass


# PARAMETERS

def at_rate(parameters, period_ns):
    """Parameters for frames of period_ns: every table advance loses the IL part of the missing time."""
    cut = model.TRANSITIONS_PER_CYCLE * parameters.f_low_ghz * (model.PERIOD_NS - period_ns)
    return dataclasses.replace(parameters, transfer_advance=[a - cut for a in parameters.transfer_advance],
                               sources=dict(parameters.sources, rate=f"frames of {period_ns:.4f} ns"))


def sample_table(parameters, intervals_ns, advances, line, width_map, tolerance_ns=0.01):
    """Parameters whose table is the mean advance at each interval of a per-sample record.

    The res width of each row comes from the width map (intervals, widths) at the same interval, since
    both runs measure the same selector, and the path shifts are taken again against the new table. line
    holds the front-end figures.
    """
    intervals_ns = np.asarray(intervals_ns, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if intervals_ns.size != advances.size or intervals_ns.size < 4:
        raise SndrError("the per-sample record needs four or more samples, one advance an interval")
    nominal = np.round(intervals_ns / tolerance_ns) * tolerance_ns
    rows = np.array([(intervals_ns[nominal == value].mean(), advances[nominal == value].mean())
                     for value in np.unique(nominal)])
    mapped, widths = (np.asarray(values, dtype=float) for values in width_map)
    if rows[0, 0] < mapped[0] - 0.02 or rows[-1, 0] > mapped[-1] + 0.02:
        raise SndrError("the per-sample record reaches past the width map's intervals")
    widths = np.interp(rows[:, 0], mapped, widths)
    paths, cal = model.path_shifts(line, rows[:, 0], widths)
    return dataclasses.replace(parameters, transfer_ns=rows[:, 0].tolist(), transfer_width_ns=widths.tolist(),
                               transfer_advance=rows[:, 1].tolist(), path_shift_ns=paths, cal_shift_ns=cal,
                               sources=dict(parameters.sources, transfer="transfer bench, per-sample record, "
                                                                         "mean at each interval",
                                            paths="front-end run against the per-sample table"))


def with_jitter(parameters, estimate):
    return dataclasses.replace(parameters, **estimate.terms(),
                               sources=dict(parameters.sources, jitter=".noise estimate at the corner"))


# MODEL RUNS

def sine_frames(count, cycles, lead=LEAD_FRAMES, range_ns=RANGE_NS, level_dbfs=LEVEL_DBFS):
    """Stop intervals of a sine across the range, lead frames ahead of the record's count and the pipeline's
    latency and more after it."""
    amplitude = range_ns / 2 * 10 ** (level_dbfs / 20)
    n = np.arange(-lead, count + logic.LATENCY + TAIL_FRAMES)
    return (range_ns / 2 + amplitude * np.sin(2 * np.pi * cycles * n / count)).tolist()


def outputs(records, lines):
    """dout of every stimulus line, which appears logic.LATENCY edges after its own record."""
    by_line = {record.line: index for index, record in enumerate(records) if record.line >= 0}
    values = []
    for line in lines:
        if line not in by_line or by_line[line] + logic.LATENCY >= len(records):
            raise SndrError(f"stimulus line {line} has no output")
        output = records[by_line[line] + logic.LATENCY]
        if not output.valid:
            raise SndrError(f"stimulus line {line}: output not valid")
        values.append(output.dout)
    return np.array(values)


def calibrate(parameters, work, name, logic_source=None):
    """The model's own calibration (256 samples at each forced tap), G in cells per count and N2."""
    _, calibration = model.simulate(parameters, [RANGE_NS / 2], mode="calibrate", work=work,
                                    logic_source=logic_source, name=f"{name}_cal")
    if calibration.cal_fail:
        raise SndrError(f"the model's calibration failed: S2 {calibration.sum_tap2}, S4 {calibration.sum_tap4}")
    return calibration


def convert_sine(parameters, calibration, count, cycles, work, name, seed=SEED, long_record=False,
                 logic_source=None):
    frames = sine_frames(count, cycles)
    if long_record:
        records = long_simulate(parameters, frames, calibration, work, name, seed, logic_source)
    else:
        records, _ = model.simulate(parameters, frames, mode="load", g=calibration.g, n2=calibration.n2,
                                    work=work, logic_source=logic_source, name=name, seed=seed)
    return outputs(records, range(LEAD_FRAMES, LEAD_FRAMES + count))


def long_simulate(parameters, frames, calibration, work, name, seed, logic_source=None):
    """simulate() in load mode for records past the model bench's default frame limit."""
    folder = Path(work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_long.vvp"
    model._run([model._tool("iverilog"), "-g2012", "-s", "dootick_model_tb", "-o", str(binary),
                f"-Pdootick_model_tb.MAX_FRAMES={len(frames)}", str(Path(logic_source or logic.LOGIC).resolve()),
                str(model.MODEL),
                str(model.MODEL_BENCH)], folder)
    parameter_path = parameters.write(folder / f"{name}.par")
    stimulus = folder / f"{name}.stim"
    stimulus.write_text("".join(f"{x:.6f}\n" for x in frames))
    output = folder / f"{name}.out"
    if output.exists():
        output.unlink()
    command = [model._tool("vvp"), "-n", str(binary), f"+model_parameters={parameter_path}", "+mode=load",
               f"+stimulus={stimulus}", f"+out={output}", f"+jitter_seed={seed}",
               f"+g={logic.g_raw(calibration.g)}", f"+n2={logic.n2_raw(calibration.n2)}"]
    limit, model.RUN_LIMIT = model.RUN_LIMIT, LONG_RUN_LIMIT
    try:
        model._run(command, folder)
    finally:
        model.RUN_LIMIT = limit
    records, raw = model.read_log(output)
    if raw is not None:
        raise SndrError("a calibration result in a run that loaded G and N2")
    return records


def measure_sine(held, moving, fs, band, count, work, name, long_record=False, logic_source=None):
    """Calibrate on the held table, convert the sine on the moving one, and take the spectrum."""
    fin, cycles = measure.coherent_input(fs, count, FIN_TARGET_HZ * fs / FS_HZ)
    calibration = calibrate(held, work, name, logic_source)
    samples = convert_sine(moving, calibration, count, cycles, work, name, long_record=long_record,
                           logic_source=logic_source)
    np.savetxt(Path(work) / f"{name}_dout.txt", samples, fmt="%.6f")
    return measure.sine_spectrum(samples, fs, band, fin), fin, calibration


# LINEARITY

def linearity(parameters, work, step_ns=STEP_NS, kept=SWEEP_KEPT, logic_source=None):
    """Averaged codes of the model held at every step across the range, with its own calibration."""
    intervals = np.round(np.arange(0.0, RANGE_NS - step_ns / 2, step_ns), 6)
    calibration = calibrate(parameters, work, "linearity", logic_source)
    codes = []
    for begin in range(0, intervals.size, SWEEP_CHUNK):
        chunk = intervals[begin:begin + SWEEP_CHUNK].tolist()
        # the last interval is held once more, so that its outputs leave the pipeline before the bench stops
        frames = model.static_frames(chunk + chunk[-1:], SWEEP_SETTLE, kept)
        records, _ = model.simulate(parameters, frames, mode="load",
                                    g=calibration.g, n2=calibration.n2, work=work, logic_source=logic_source,
                                    name="linearity", seed=SEED + begin)
        codes += model.averaged_codes(records, chunk, SWEEP_SETTLE, kept).tolist()
    codes = np.array(codes)
    x_lsb = intervals / model.TC_NS
    np.savetxt(Path(work) / "linearity.txt", np.column_stack([intervals, codes]), fmt="%.6f",
               header="interval_ns code_lsb")
    return intervals, codes, measure.inl(x_lsb, codes), measure.dnl(x_lsb, codes), calibration


# BENCH

def settings(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--parameters", help="folder of an earlier run's held.par and sample.par; "
                                             "no block benches then")
    parser.add_argument("--linearity", action="store_true", help="the model across the range every 5 ps")
    parser.add_argument("--spectrum", action="store_true", help=f"one record of {LONG_SAMPLES} samples")
    parser.add_argument("--logic", help="logic source for the model, the project's RTL by default")
    args = parser.parse_args(argv)
    process = os.environ.get("SIGNOFF_PROCESS", args.corner)
    if process not in kit.CORNERS:
        parser.error(f"unknown corner {process!r}")
    supply = float(os.environ.get("SIGNOFF_VDD", kit.CORNERS[process][1]))
    workdir = Path(args.workdir or Path("build") / "sndr" / args.corner)
    workdir.mkdir(parents=True, exist_ok=True)
    return args, process, supply, workdir


def block_benches(workdir, process, supply, span=False):
    """Held and per-sample parameter sets with jitter, from block benches at the corner.

    Without span the held run holds the forced taps alone, which is all that the calibration reads, and
    only the per-sample table covers the range.
    """
    include_text = converter.includes(process)
    # the per-sample transfer run needs no trim, so it goes beside the trim and the model's block benches
    with ThreadPoolExecutor(max_workers=1) as side:
        record = side.submit(transfer.measure, workdir / "transfer", include_text, supply,
                             transfer.schedule(SAMPLE_INTERVALS_TC))
        vtrim = static.trimmed(workdir, include_text, supply)
        parameters, line, width_map = model.model_parameters(workdir / "model", include_text, supply, vtrim,
                                                             workers=WORKERS, stops_ns=(), span=span, blocks=True)
        estimate = noise.estimate(workdir / "noise", include_text, supply, vtrim, workers=1)
        record = record.result()
    noise.report(estimate, parameters)
    held = with_jitter(parameters, estimate)
    moving = with_jitter(sample_table(parameters, record.intervals_ns, record.advances, line, width_map),
                         estimate)
    held.write(workdir / "held.par")
    moving.write(workdir / "sample.par")
    return held, moving


def main(argv=None):
    args, process, supply, workdir = settings(argv)
    began = time.monotonic()
    try:
        if args.parameters:
            folder = Path(args.parameters)
            held = model.Parameters.read(folder / "held.par")
            moving = model.Parameters.read(folder / "sample.par")
        else:
            held, moving = block_benches(workdir, process, supply, span=args.linearity)
        icarus = workdir / "icarus"
        print(f"model_f_high_mhz = {held.f_high_ghz * 1e3:.1f}")
        print(f"model_f_low_mhz = {held.f_low_ghz * 1e3:.3f}")

        if args.linearity:
            intervals, codes, inl, dnl, calibration = linearity(held, icarus, logic_source=args.logic)
            print(f"linearity_points = {intervals.size}")
            print(f"linearity_g_cells_per_count = {calibration.g:.5f}")
            print(f"linearity_inl_lsb = {inl:.4f}")
            print(f"linearity_dnl_lsb = {dnl:.4f}")
        elif args.spectrum:
            result, fin, calibration = measure_sine(held, moving, FS_HZ, BAND_HZ, LONG_SAMPLES, icarus, "long",
                                                    long_record=True, logic_source=args.logic)
            report_sine("long", result, fin, LONG_SAMPLES, calibration)
            np.savetxt(workdir / "long_spectrum.txt", result.power, fmt="%.6e", header="bin power_hann")
        else:
            result, fin, calibration = measure_sine(held, moving, FS_HZ, BAND_HZ, SAMPLES, icarus, "sine",
                                                    logic_source=args.logic)
            report_sine("sndr", result, fin, SAMPLES, calibration)
            stretch, fin, calibration = measure_sine(at_rate(held, PERIOD_STRETCH_NS),
                                                     at_rate(moving, PERIOD_STRETCH_NS), FS_STRETCH_HZ,
                                                     BAND_STRETCH_HZ, SAMPLES, icarus, "sine_300",
                                                     logic_source=args.logic)
            print(f"sndr_300_fin_mhz = {fin / 1e6:.5f}")
            print(f"sndr_300_db = {stretch.sndr_db:.2f}")
    except (SndrError, model.ModelError, noise.NoiseError, transfer.TransferError, ValueError,
            RuntimeError) as error:
        print(f"sndr failed: {error}", file=sys.stderr)
        return 1
    print(f"bench_s = {time.monotonic() - began:.1f}")
    return 0


def report_sine(prefix, result, fin, count, calibration):
    print(f"{prefix}_fin_mhz = {fin / 1e6:.5f}")
    print(f"{prefix}_samples = {count}")
    print(f"{prefix}_g_cells_per_count = {calibration.g:.5f}")
    print(f"{prefix}_n2_counts = {calibration.n2:.4f}")
    print(f"{prefix}_snr_db = {result.snr_db:.2f}")
    print(f"{prefix}_thd_db = {result.thd_db:.2f}")
    print(f"{prefix}_sfdr_db = {result.sfdr_db:.2f}")
    print(f"{prefix}_db = {result.sndr_db:.2f}")


if __name__ == "__main__":
    sys.exit(main())
