import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dootick import converter, kit, logic, measure, model, trim

TC_NS = 0.2
INTERVALS_NS = tuple(round((k + 0.5) * 1.6 / 9, 4) for k in range(9))
# A converter run and the model's front-end run each hold 1.2 GB, a transfer run 0.9 GB. signoff runs the
# three corners beside the dynamic, sndr, calibration and transfer benches and the mismatch samples, and
# four converter runs a corner with two block benches beside them ran out of 24 GB.
WORKERS = {"ss": 2, "tt": 2, "ff": 2}
# Three neighbouring intervals share one transient, 16 kept samples each, so the power-up and the discarded
# samples are paid three times a corner instead of nine. Neighbours differ by under one cell, so the code
# never jumps by more than one cell at a change. The middle run goes downwards, so that interval 5, at the top
# of its cell, is held from reset beside interval 0, and each corner holds two advances from reset: the arc
# decode must read them whatever the ring's wavefront when reset is released. The model holds the
# intervals in the same order, because a code flop that holds 1 keeps it at a shorter margin.
GROUPS = ((0, 1, 2), (5, 4, 3), (6, 7, 8))
# The model's block benches (front end, ring core, width map, then one held transfer run) take about two
# thirds of the converter runs' time on one worker, so one is enough and saves 1.2 GB a corner.
MODEL_WORKERS = 1

# Ring advances a sample can give: at most 26 transitions on average over the whole range, the
# calibration's tap 4 included, and one count of shaped error either way.
COUNT_MIN = 1
COUNT_MAX = 27
# The calibration drops no record after the switch here. The deck switches taps during the sample whose
# advance the first record after the switch carries, and the calibration never sums that record.
CAL_SETTLE = 0


def corner_settings(argv=None, workers=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, default=workers)
    parser.add_argument("--start-high", type=float, default=converter.START_HIGH_NS)
    parser.add_argument("--pieces", nargs="+", help="run only these pieces of a bench")
    args = parser.parse_args(argv)
    process = os.environ.get("SIGNOFF_PROCESS", args.corner)
    supply = float(os.environ.get("SIGNOFF_VDD", kit.CORNERS.get(process, kit.CORNERS["tt"])[1]))
    workdir = Path(args.workdir or Path("build") / "bench" / f"{Path(sys.argv[0]).stem}_{args.corner}")
    workdir.mkdir(parents=True, exist_ok=True)
    return args, process, supply, workdir


def trimmed(workdir, include_text, supply):
    result = trim.trim(workdir / "trim", include_text, supply)
    print(f"vtrim_v = {result['vtrim']:.4f}")
    print(f"tc_ps = {result['tc_ps']:.2f}")
    print(f"tap_error_ps = {result['tap_error_ps_rms']:.3f}")
    return result["vtrim"]


def forced_parts(capture, samples=converter.KEPT_SAMPLES, settle=CAL_SETTLE):
    """The tap-2 and tap-4 records of a forced run, as the calibration takes them one after the other."""
    length = settle + samples + 2
    if len(capture) < 2 * length:
        raise measure.CaptureError(f"{capture.path.name}: {len(capture)} records, a forced run needs {2 * length}")
    return capture.part(0, length), capture.part(length, 2 * length)


def forced_sums(tap2, tap4, samples=converter.KEPT_SAMPLES, settle=CAL_SETTLE):
    """S2 and S4 over the records that the calibration sums: after settle records, past the first."""
    window = slice(settle + 1, settle + samples + 1)
    return int(tap2.counts[window].sum()), int(tap4.counts[window].sum())


def forced_long(records, samples=converter.KEPT_SAMPLES, settle=CAL_SETTLE):
    """Where the logic's calibration allows long readings in a forced run: from the first tap-4 record."""
    return np.arange(records) >= settle + samples + 2


def calibrate(run, samples=converter.KEPT_SAMPLES):
    """G and N2 from the forced run through the logic's own calibration, checked against its sums."""
    capture = measure.parse_capture(run.capture, COUNT_MIN, COUNT_MAX, long_allowed=forced_long(run.records, samples))
    tap2, tap4 = forced_parts(capture, samples)
    sum2, sum4 = forced_sums(tap2, tap4, samples)
    print(f"cal_samples = {samples}")
    print(f"s2 = {sum2}")
    print(f"s4 = {sum4}")
    result = logic.run_calibration(tap2, tap4, samples=samples, settle=CAL_SETTLE)
    if result.cal_fail:
        raise RuntimeError(f"calibration failed: S2 {sum2}, S4 {sum4}")
    # R19: G = 2N / (S4 - S2) and N2 = S2 / N, both as the logic rounds them
    difference = sum4 - sum2
    if (result.g_raw, result.n2_raw) != ((2 * samples * logic.G_ONE + difference // 2) // difference,
                                         sum2 * logic.N2_ONE // samples):
        raise RuntimeError(f"the logic's G {result.g_raw} and N2 {result.n2_raw} do not follow S2 {sum2}, S4 {sum4}")
    return result, capture


def averaged_codes(capture, g, n2, segments=1):
    """Mean output over each run of KEPT_SAMPLES samples at one held interval, in the order simulated."""
    kept = segments * converter.KEPT_SAMPLES
    result = logic.run_converter(capture, g, n2)
    valid = result.valid[:kept]
    if valid.size != kept:
        raise RuntimeError(f"{capture.path}: {valid.size} outputs, expected {kept}")
    if not valid.all():
        raise RuntimeError(f"{capture.path}: {int((~valid).sum())} kept samples not valid")
    if not np.array_equal(result.counts, capture.counts):
        raise RuntimeError(f"{capture.path}: the logic decoded other ring advances than the capture parser")
    return [float(np.mean(dout)) for dout in np.split(np.asarray(result.dout[:kept]), segments)]


def run_name(group):
    return f"x{group[0]}_{group[-1]}"


def run_order():
    """The intervals in the order that the converter runs hold them, None where a run starts from reset."""
    order = []
    for group in GROUPS:
        order += [None] + [INTERVALS_NS[k] for k in group]
    return order


def judged_counts(capture):
    """Advances and locks of every record after the first, which only locks the wavefront."""
    return capture.counts[1:], capture.locked[1:]


def main(argv=None):
    args, process, supply, workdir = corner_settings(argv)
    workers = args.workers or WORKERS.get(process, WORKERS["tt"])
    include_text = converter.includes(process)
    began = time.monotonic()
    vtrim = trimmed(workdir, include_text, supply)

    # R10: both forced taps in one transient
    jobs = [("forced", dict(workdir=workdir / "forced", include_text=include_text, supply=supply, vtrim=vtrim,
                            intervals_ns=[INTERVALS_NS[0]] * converter.sample_count("forced")[1], mode="forced",
                            start_high_ns=args.start_high))]
    for group in GROUPS:
        kept = [INTERVALS_NS[k] for k in group for _ in range(converter.KEPT_SAMPLES)]
        jobs.append((run_name(group), dict(workdir=workdir / run_name(group), include_text=include_text,
                                           supply=supply, vtrim=vtrim, intervals_ns=converter.held_intervals(kept),
                                           start_high_ns=args.start_high, kept=len(kept))))
    # the model's block benches run beside the converter runs. The table holds the rows at
    # the nine intervals' and the forced taps' res widths, found through the short width map.
    with ThreadPoolExecutor(max_workers=1) as side:
        parameters = side.submit(model.model_parameters, workdir / "model", include_text, supply, vtrim,
                                 workers=MODEL_WORKERS, stops_ns=run_order(), span=False)
        runs = converter.run_many(jobs, workers)
        parameters = parameters.result()

    # DR1: residues of the forced taps, Tc and 3Tc plus the selector offset
    forced = runs["forced"]
    switch = converter.forced_switch_sample()
    for tap, chosen in ((2, forced.residue_sample < switch), (4, forced.residue_sample > switch)):
        if not chosen.any():
            raise RuntimeError(f"no residue pulse at forced tap {tap}")
        print(f"residue_tap{tap}_ns = {np.mean(forced.residue_ns[chosen]):.4f}")
    # R2 of the design review: clk samples the ring after the latest residue has ended, all timed from
    # the Start pin edge
    held = [runs[run_name(group)] for group in GROUPS]
    ends = np.concatenate([run.residue_end_ns for run in held])
    if ends.size != 9 * converter.KEPT_SAMPLES:
        raise RuntimeError(f"{ends.size} residue pulses ended in the kept samples, expected {9 * converter.KEPT_SAMPLES}")
    print(f"residue_end_max_ns = {ends.max():.4f}")
    print(f"clk_margin_ns = {converter.CLK_AFTER_START_NS - ends.max():.4f}")
    forced_calibration, forced_capture = calibrate(forced)
    print(f"forced_g_cells_per_count = {forced_calibration.g:.5f}")
    print(f"forced_n2_counts = {forced_calibration.n2:.4f}")

    # G and N2 from the logic's own calibration in the model at this corner, loaded into the transistor codes
    model_codes, calibration = model.calibrated_codes(parameters, INTERVALS_NS, workdir / "model" / "icarus",
                                                      groups=GROUPS)
    print(f"g_cells_per_count = {calibration.g:.5f}")
    print(f"n2_counts = {calibration.n2:.4f}")

    long_allowed = logic.long_advances(calibration.g, calibration.n2)
    captures = [measure.parse_capture(run.capture, COUNT_MIN, COUNT_MAX, long_allowed=long_allowed)
                for run in held]
    judged = [judged_counts(capture) for capture in [forced_capture] + captures]
    print(f"count_max = {max(int(counts.max()) for counts, _ in judged)}")
    print(f"arc_relocks = {sum(int((~locked).sum()) for _, locked in judged)}")
    codes = np.empty(len(INTERVALS_NS))
    for capture, group in zip(captures, GROUPS):
        codes[list(group)] = averaged_codes(capture, calibration.g, calibration.n2, len(group))
    x_lsb = np.array(INTERVALS_NS) / TC_NS
    for k, (x, code) in enumerate(zip(INTERVALS_NS, codes)):
        print(f"code_{k} = {code:.4f}")
    print(f"inl_lsb = {measure.inl(x_lsb, codes):.4f}")
    print(f"gain_err_pct = {abs(measure.gain_error_pct(np.array(INTERVALS_NS) * 1e3, codes)):.3f}")
    print(f"offset_lsb = {measure.best_fit(x_lsb, codes)[1]:.4f}")
    print(f"power_mw = {np.mean([run.power_mw for run in held]):.4f}")

    # the model against these codes, and the forced-tap check of design review R3
    model.agreement(parameters, INTERVALS_NS, model_codes, forced_calibration, codes, workdir / "model" / "icarus")
    print(f"run_s = {max(run.wall_s for run in runs.values()):.1f}")
    print(f"bench_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
