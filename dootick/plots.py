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


def transfer_plot(run, output):
    """Per-sample advance against the selector's input interval at each corner, from the transfer bench."""
    fig, ax = plt.subplots(figsize=(6, 4))
    for corner in ("tt", "ss", "ff"):
        path = run / "transfer" / corner / "samples.txt"
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] < 2 or not data.shape[0]:
            raise ValueError(f"{path}: no samples")
        values = figures(run / "transfer" / corner / "command.log")
        ax.plot(data[:, 0] / TC_NS, data[:, 1], "o", ms=3,
                label=f"{corner}: chord {values['chord_err_pct']:.2f} %, residual {values['residual_ps']:.2f} ps")
    ax.set_xlabel("selector input interval (Tc)")
    ax.set_ylabel("ring advance (transitions per sample)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("Ring transfer, selector and ring core, schematic, signoff run")
    fig.tight_layout()
    fig.savefig(output, dpi=90)
    plt.close(fig)


def supply_plot(run, output):
    """Ring frequency at IH against supply at each corner, from the ring bench."""
    fig, ax = plt.subplots(figsize=(6, 4))
    for corner in ("tt", "ss", "ff"):
        points = []
        for folder in sorted((run / "ring").glob(f"{corner}*")):
            values = figures(folder / "run.log")
            supply = re.search(r"vdd_([\d.]+)$", folder.name)
            nominal = {"tt": 1.8, "ss": 1.62, "ff": 1.98}[corner]
            points.append((float(supply.group(1)) if supply else nominal, values["f_ih_mhz"]))
        if len(points) < 2:
            raise FileNotFoundError(f"fewer than two ring runs at {corner} under {run / 'ring'}")
        points = sorted(set(points))
        ax.plot([v for v, _ in points], [f for _, f in points], "o-", label=corner)
    ax.axhline(400, color="k", lw=0.8, ls="--")
    ax.set_xlabel("supply (V)")
    ax.set_ylabel("ring frequency at IH (MHz)")
    ax.grid(True, alpha=0.3)
    ax.legend()
    ax.set_title("Ring at IH with the phase sampler, schematic, signoff run")
    fig.tight_layout()
    fig.savefig(output, dpi=90)
    plt.close(fig)


def spectrum_plot(run, output, corner="ss", fs_mhz=200.0, band_mhz=5.0):
    """Output spectrum of the sndr bench's sine at one corner, Hann window, against the signal's bin."""
    folder = run / "sndr" / corner
    samples = np.loadtxt(folder / "icarus" / "sine_dout.txt", ndmin=1)
    if samples.size < 256 or not np.all(np.isfinite(samples)):
        raise ValueError(f"{folder}: no usable sine record")
    values = figures(folder / "command.log")
    window = np.hanning(samples.size + 1)[:-1]
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    level = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(power.size) * fs_mhz / samples.size
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.plot(frequency, level, lw=0.7)
    ax.axvline(band_mhz, color="k", lw=0.8, ls="--")
    ax.set_xscale("log")
    ax.set_xlim(frequency[1], fs_mhz / 2)
    ax.set_ylim(-140, 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power against the signal (dB)")
    ax.grid(True, alpha=0.3)
    ax.set_title(f"Output spectrum at {corner}, {samples.size} samples, SNDR {values['sndr_db']:.1f} dB in "
                 f"{band_mhz:g} MHz, model, signoff run", fontsize=9)
    fig.tight_layout()
    fig.savefig(output, dpi=90)
    plt.close(fig)


PLOTS = {"static_inl": static_plot, "ring_transfer": transfer_plot, "ring_supply": supply_plot,
         "sndr_spectrum": spectrum_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--folder", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    for name, plot in PLOTS.items():
        plot(args.run, args.folder / f"{name}.png")
        print(f"wrote {args.folder / (name + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
