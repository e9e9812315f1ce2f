import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from dootick import kit, measure, model, trim
from dootick.static import INTERVALS_NS, TC_NS

CELLS = ["conditioner", "delay_cell", "ring", "phase_sampler"]
DESCRIPTION = ("one mismatch seed: its trimmed line and ring core on transistors, then the model's calibration "
               "and nine intervals")

# The selector adds this to every pulse width (tt, forced-tap runs of the first whole converter). A constant
# moves every advance alike, which N2 takes out, so it does not enter the INL.
NOMINAL_WIDTH_OFFSET_NS = 0.04


def settings(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED", "1")))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    process = os.environ.get("SIGNOFF_PROCESS", args.corner)
    if process not in kit.CORNERS:
        parser.error(f"unknown corner {process!r}")
    supply = float(os.environ.get("SIGNOFF_VDD", kit.CORNERS[process][1]))
    workdir = Path(args.workdir or Path("build") / "mismatch" / f"{args.corner}_seed{args.seed}")
    workdir.mkdir(parents=True, exist_ok=True)
    return args, process, supply, workdir


def seed_parameters(workdir, include_text, supply):
    """Model parameters from this seed's trimmed line and ring core, one ngspice run at a time."""
    began = time.monotonic()
    line = trim.trim(workdir / "trim", include_text, supply)
    print(f"# trim: ngspice {time.monotonic() - began:.0f} s", file=sys.stderr, flush=True)
    ring = model.ring_core(workdir / "ring_core", include_text, supply)
    taps_ns = [rise * 1e-3 for rise in line["rises_ps"]]
    f_high = 1.0 / (2.0 * sum(ring["stages_ns"]))
    intervals, advances = model.linear_transfer(f_high, ring["f_low_ghz"], NOMINAL_WIDTH_OFFSET_NS)

    # Stop and Start are matched, and C_REP is a copy of cell 1; either offset moves every code alike.
    # With a straight transfer the code flops' setup trades a cell of code for a cell of residue, so it
    # stays at zero.
    parameters = model.Parameters(taps_ns, 0.0, taps_ns[0], ring["f_low_ghz"], ring["stages_ns"],
                                  intervals, advances,
                                  sources={"line": "trim run", "ring": "ring core run",
                                           "transfer": "nominal shape, linear in the seed's fH and fL"})
    parameters.write(workdir / "model.par")
    return parameters, line


def main(argv=None):
    args, process, supply, workdir = settings(argv)
    began = time.monotonic()
    include_text = model.includes(process, seed=args.seed, leaves=CELLS, parents=("flash_line",))
    try:
        parameters, line = seed_parameters(workdir, include_text, supply)
        codes, calibration = model.convert(parameters, INTERVALS_NS, work=workdir / "icarus")
    except (RuntimeError, ValueError) as error:
        print(f"mismatch failed: {error}", file=sys.stderr)
        return 1

    print("# transfer: nominal shape, a straight line through this seed's fH and fL")
    x_lsb = np.array(INTERVALS_NS) / TC_NS
    for k, code in enumerate(codes):
        print(f"code_{k} = {code:.4f}")
    print(f"vtrim_v = {line['vtrim']:.5f}")
    print(f"tc_ps = {line['tc_ps']:.3f}")
    print(f"tap_error_ps = {line['tap_error_ps_rms']:.3f}")
    print(f"f_high_mhz = {parameters.f_high_ghz * 1e3:.2f}")
    print(f"f_low_mhz = {parameters.f_low_ghz * 1e3:.4f}")
    print(f"g_cells_per_count = {calibration.g:.5f}")
    print(f"n2_counts = {calibration.n2:.4f}")
    print(f"inl_lsb = {measure.inl(x_lsb, codes):.4f}")
    print(f"bench_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
