import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dootick import converter, logic, measure, model
from dootick.static import COUNT_MAX, COUNT_MIN, TC_NS, corner_settings, trimmed

OVERRANGE_NS = 2.05
# pieces that run only when named, outside sign-off
NAMED_ONLY = ("jumps",)
# R15: a Stop after Start has fallen, and a frame without a Stop (None)
LATE_NS = 4.4


def pieces():
    """Kept intervals of each parallel run, in ns."""
    half = converter.KEPT_SAMPLES // 2
    # up the range and back down, about one tap a sample
    sweep = [round(0.05 + 0.2 * k, 4) for k in range(half)] + [round(1.55 - 0.2 * k, 4) for k in range(half)]
    # 25 ps steps across tap 3 and back, so n steps by one between neighbouring samples
    across = [0.55, 0.575, 0.6, 0.625, 0.65, 0.625, 0.6, 0.575, 0.55, 0.575, 0.6, 0.625, 0.65, 0.675, 0.65, 0.625]
    # an overrange sample must leave the next in-range frames intact
    overrange = [0.7, 0.3, OVERRANGE_NS, 0.7, 0.3, 1.1, 1.45, OVERRANGE_NS, 0.15, 0.95, 1.3, OVERRANGE_NS,
                 OVERRANGE_NS, 0.45, 1.05, 0.85]
    # each late or missing Stop is followed by in-range frames; a Stop stays high for 1 ns, so the one after
    # a late Stop comes 1.1 ns into its frame
    late = [0.7, 0.3, LATE_NS, 1.1, 0.45, None, 0.45, 1.3, LATE_NS, None, 0.9, 0.2, None, None, 1.5, 0.6]
    # R16: the code rises and falls by three cells from one sample to the next
    jumps = [0.25, 0.85, 0.25, 0.85, 1.45, 0.85, 1.45, 0.85, 0.25, 0.85, 1.45, 0.85, 0.55, 1.15, 0.55, 1.15]
    return {"sweep": sweep, "across": across, "overrange": overrange, "late": late, "jumps": jumps}


def converts(x):
    return x is not None and x < 9 * TC_NS


def main(argv=None):
    # two converter workers and the model's block benches on a third, to keep memory for the other benches
    args, process, supply, workdir = corner_settings(argv, workers=2)
    include_text = converter.includes(process)
    began = time.monotonic()
    vtrim = trimmed(workdir, include_text, supply)

    settings = dict(include_text=include_text, supply=supply, vtrim=vtrim, start_high_ns=args.start_high)
    chosen = {name: kept for name, kept in pieces().items()
              if (name in args.pieces if args.pieces else name not in NAMED_ONLY)}
    if not chosen:
        raise SystemExit(f"no piece named {args.pieces}")
    jobs = [(name, dict(workdir=workdir / name, intervals_ns=converter.held_intervals(kept), **settings))
            for name, kept in chosen.items()]

    # G and N2 from the logic's own calibration in the model at this corner. Its block benches run beside
    # the converter runs, and its table holds the forced taps' rows alone.
    with ThreadPoolExecutor(max_workers=1) as side:
        parameters = side.submit(model.model_parameters, workdir / "model", include_text, supply, vtrim,
                                 stops_ns=(), span=False)
        runs = converter.run_many(jobs, args.workers)
        parameters = parameters.result()
    calibration = model.own_calibration(parameters, workdir / "model" / "icarus")

    x_all, code_all = [], []
    misses = 0
    counts_max = 0
    long_allowed = logic.long_advances(calibration.g, calibration.n2)
    for name, kept in chosen.items():
        capture = measure.parse_capture(runs[name].capture, 0, COUNT_MAX, long_allowed=long_allowed)
        result = logic.run_converter(capture, calibration.g, calibration.n2)
        for k, x in enumerate(kept):
            if result.valid[k] != converts(x):
                misses += 1
                print(f"note: {name} sample {k} at {x} ns has valid={int(result.valid[k])}")
            elif converts(x):
                x_all.append(x / TC_NS)
                code_all.append(result.dout[k])
        # the advance of sample k is in record k + 1, and a frame without Stop or residue drifts at IL only
        advances = capture.counts[1:len(kept) + 1]
        converted = np.array([converts(x) for x in kept])
        if advances[converted].min() < COUNT_MIN:
            raise RuntimeError(f"{name}: an in-range ring count fell below {COUNT_MIN}")
        counts_max = max(counts_max, int(capture.counts[1:].max()))

    slope, intercept, residuals = measure.best_fit(np.array(x_all), np.array(code_all))
    print(f"samples = {len(x_all)}")
    print(f"valid_misses = {misses}")
    print(f"count_max = {counts_max}")
    print(f"slope = {slope:.4f}")
    print(f"err_max_lsb = {abs(measure.worst(residuals)):.4f}")
    print(f"bench_s = {time.monotonic() - began:.1f}")
    # a valid flag on the wrong sample is a conversion error of its own
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
