"""Start width bench: the top static interval with Start high for 2.0, 2.5 and 3.0 ns."""

import sys
import time

import numpy as np

from dootick import converter, measure
from dootick.static import COUNT_MAX, INTERVALS_NS, corner_settings, trimmed

WIDTHS_NS = (2.0, 2.5, 3.0)
NOMINAL_NS = 2.5


def main(argv=None):
    args, process, supply, workdir = corner_settings(argv, workers=3)
    include_text = converter.includes(process)
    began = time.monotonic()
    vtrim = trimmed(workdir, include_text, supply)

    # the top interval selects tap 9, the last tap before Start falls and clears the Stop window
    top = INTERVALS_NS[-1]
    total = converter.sample_count()[1]
    jobs = [(f"start_{width}", dict(workdir=workdir / f"start_{width}", include_text=include_text, supply=supply,
                                    vtrim=vtrim, intervals_ns=[top] * total, start_high_ns=width))
            for width in WIDTHS_NS]
    runs = converter.run_many(jobs, args.workers)

    # a lost residue shows as ring counts near zero, so the band starts at 0 here
    captures = {width: measure.parse_capture(runs[f"start_{width}"].capture, 0, COUNT_MAX)
                for width in WIDTHS_NS}
    kept = converter.KEPT_SAMPLES
    print(f"x_ns = {top}")
    for width, capture in captures.items():
        tag = f"{width:.1f}".replace(".", "p")
        print(f"code_ones_{tag} = {int(np.max(capture.ones[:kept]))}")
        print(f"count_{tag} = {np.mean(capture.counts[:kept]):.4f}")
        widths = runs[f"start_{width}"].residue_ns
        print(f"residue_{tag}_ns = {np.mean(widths) if widths.size else 0.0:.4f}")

    # a Start that clears the window early cuts the residue or drops a code
    nominal = captures[NOMINAL_NS]
    codes_differ = sum(int(np.any(capture.ones[:kept] != nominal.ones[:kept])) for capture in captures.values())
    shift = max(abs(np.mean(capture.counts[:kept]) - np.mean(nominal.counts[:kept])) for capture in captures.values())
    print(f"codes_differ = {codes_differ}")
    print(f"count_shift_max = {shift:.4f}")
    print(f"bench_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
