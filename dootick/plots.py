"""Datasheet plots from the logs of the last signoff run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from dootick import measure  # noqa: E402
from dootick.static import INTERVALS_NS, TC_NS  # noqa: E402

RUN = Path("build/signoff/dootick/spec")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(Path(log).read_text())}


def static_plot(run, output):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=(2, 1))
    x_lsb = np.array(INTERVALS_NS) / TC_NS
    drawn = 0
    for corner in ("tt", "ss", "ff"):
        log = run / "static" / corner / "command.log"
        if not log.is_file():
            continue
        values = figures(log)
        codes = np.array([values[f"code_{k}"] for k in range(len(INTERVALS_NS))])
        _, _, residuals = measure.best_fit(x_lsb, codes)
        top.plot(np.array(INTERVALS_NS), codes, "o-", label=corner)
        bottom.plot(np.array(INTERVALS_NS), residuals, "o-", label=corner)
        drawn += 1
    if not drawn:
        raise FileNotFoundError(f"no static logs under {run / 'static'}")
    top.set_ylabel("16-sample mean code (cells)")
    top.legend()
    top.grid(True, alpha=0.3)
    bottom.axhline(0.25, color="k", lw=0.8, ls="--")
    bottom.axhline(-0.25, color="k", lw=0.8, ls="--")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("Stop after Start (ns)")
    bottom.grid(True, alpha=0.3)
    fig.suptitle("Nine static intervals, schematic, signoff run")
    fig.tight_layout()
    fig.savefig(output, dpi=90)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--output", type=Path, default=Path("doc/static_inl.png"))
    args = parser.parse_args(argv)
    static_plot(args.run, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
