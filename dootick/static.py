"""Static bench: trim, forced-tap calibration and nine held intervals on the whole converter."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from dootick import converter, kit, logic, measure, trim

TC_NS = 0.2
INTERVALS_NS = tuple(round((k + 0.5) * 1.6 / 9, 4) for k in range(9))
# Each converter run holds 1.3 GB, and signoff runs the three corners and the dynamic bench (three workers)
# side by side, so 15 runs at once stay within 24 GB. Eleven runs a corner make three rounds of four.
WORKERS = {"ss": 4, "tt": 4, "ff": 4}

# Ring counts a sample can give: fH up to 663 MHz and fL up to 8 MHz from the ring bench, residues
# from Tc to 3Tc plus the selector's offset, and one count of shaped error either way.
COUNT_MIN = 1
COUNT_MAX = 14


def corner_settings(argv=None, workers=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, default=workers)
    parser.add_argument("--start-high", type=float, default=converter.START_HIGH_NS)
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


def calibrate(runs):
    """G and N2 from the two forced-tap runs, through the logic's own calibration."""
    tap2 = measure.parse_capture(runs["tap2"].capture, COUNT_MIN, COUNT_MAX)
    tap4 = measure.parse_capture(runs["tap4"].capture, COUNT_MIN, COUNT_MAX)
    result = logic.run_calibration(tap2, tap4, samples=converter.KEPT_SAMPLES, settle=0)
    if result.cal_fail:
        raise RuntimeError(f"calibration failed: S2 {tap2.counts.sum()}, S4 {tap4.counts.sum()}")
    return result


def averaged_code(run, g, n2):
    capture = measure.parse_capture(run.capture, COUNT_MIN, COUNT_MAX)
    result = logic.run_converter(capture, g, n2)
    valid = result.valid[:converter.KEPT_SAMPLES]
    if not valid.all():
        raise RuntimeError(f"{run.capture}: {int((~valid).sum())} kept samples not valid")
    return float(np.mean(result.dout[:converter.KEPT_SAMPLES]))


def main(argv=None):
    args, process, supply, workdir = corner_settings(argv)
    workers = args.workers or WORKERS.get(process, WORKERS["tt"])
    include_text = converter.includes(process)
    began = time.monotonic()
    vtrim = trimmed(workdir, include_text, supply)

    jobs = [(mode, dict(workdir=workdir / mode, include_text=include_text, supply=supply, vtrim=vtrim,
                        intervals_ns=[INTERVALS_NS[0]] * converter.sample_count(mode)[1], mode=mode,
                        start_high_ns=args.start_high))
            for mode in ("tap2", "tap4")]
    total = converter.sample_count()[1]
    jobs += [(f"x{k}", dict(workdir=workdir / f"x{k}", include_text=include_text, supply=supply, vtrim=vtrim,
                            intervals_ns=[x] * total, start_high_ns=args.start_high))
             for k, x in enumerate(INTERVALS_NS)]
    runs = converter.run_many(jobs, workers)

    # DR1: residues of the forced taps, Tc and 3Tc plus the selector offset
    print(f"residue_tap2_ns = {np.mean(runs['tap2'].residue_ns):.4f}")
    print(f"residue_tap4_ns = {np.mean(runs['tap4'].residue_ns):.4f}")
    # R2 of the design review: clk samples the ring after the latest residue has ended, all timed from
    # the Start pin edge
    ends = np.concatenate([runs[f"x{k}"].residue_end_ns for k in range(9)])
    if ends.size != 9 * converter.KEPT_SAMPLES:
        raise RuntimeError(f"{ends.size} residue pulses ended in the kept samples, expected {9 * converter.KEPT_SAMPLES}")
    print(f"residue_end_max_ns = {ends.max():.4f}")
    print(f"clk_margin_ns = {converter.CLK_AFTER_START_NS - ends.max():.4f}")
    calibration = calibrate(runs)
    print(f"g_cells_per_count = {calibration.g:.5f}")
    print(f"n2_counts = {calibration.n2:.4f}")

    codes = np.array([averaged_code(runs[f"x{k}"], calibration.g, calibration.n2) for k in range(9)])
    x_lsb = np.array(INTERVALS_NS) / TC_NS
    for k, (x, code) in enumerate(zip(INTERVALS_NS, codes)):
        print(f"code_{k} = {code:.4f}")
    print(f"inl_lsb = {measure.inl(x_lsb, codes):.4f}")
    print(f"gain_err_pct = {abs(measure.gain_error_pct(np.array(INTERVALS_NS) * 1e3, codes)):.3f}")
    print(f"offset_lsb = {measure.best_fit(x_lsb, codes)[1]:.4f}")
    print(f"power_mw = {np.mean([runs[f'x{k}'].power_mw for k in range(9)]):.4f}")
    print(f"run_s = {max(run.wall_s for run in runs.values()):.1f}")
    print(f"bench_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
