import argparse
import sys
import time
from typing import NamedTuple

import numpy as np

from dootick import converter, logic, logic_bench, model, static
from dootick.logic_bench import CYCLE_BUDGET, Step

RANGE_NS = 1.6
IDEAL_POINTS = 16000   # Stops 0.1 ps apart over the range
RESET_FRAMES = 4
# ngspice processes of the block benches; the trim runs alone before them
WORKERS = 2


class Result(NamedTuple):
    g: float                 # cells per count
    n2: float                # counts
    sum_tap2: int
    sum_tap4: int
    cycles: int              # cal_start edge to the first edge with cal_done high
    cycles_from_reset: int   # first edge after the reset's release to the same edge
    cal_fail: bool


# IDEAL G
# dout = (n + 2) - 1 - G (count - N2) is exact when it rises by one cell per cell of Stop time everywhere.
# A bent transfer allows no such G, so the ideal is the least-squares G over Stops spread evenly across
# the range, with the offset free. For a straight transfer it is 1 / (cell x slope) exactly.

def line_cell_ns(parameters):
    """The line's cell: the best-fit slope of its tap times."""
    taps = np.asarray(parameters.taps_ns, dtype=float)
    return float(np.polyfit(np.arange(1, taps.size + 1), taps, 1)[0])


def ideal_gain(parameters, range_ns=RANGE_NS, points=IDEAL_POINTS):
    """G (cells per count) that brings the recombined output closest to the Stop time in cells, and the
    rms of what is left (cells)."""
    stops = (np.arange(points) + 0.5) * range_ns / points
    found = logic_bench.response(parameters, stops)
    if np.any(found.over):
        raise model.ModelError(f"a Stop below {range_ns} ns reads as overrange")
    coarse = found.boundary + 1 - stops / line_cell_ns(parameters)
    fine = found.advance - found.advance.mean()
    gain = float(np.dot(coarse - coarse.mean(), fine) / np.dot(fine, fine))
    if not gain > 0:
        raise model.ModelError(f"the transfer gives a G of {gain:.4f}, not positive")
    left = coarse - coarse.mean() - gain * fine
    return gain, float(np.sqrt(np.mean(left ** 2)))


def chord_gain(parameters):
    """G that the calibration finds with endless sums: two cells over the forced taps' advances."""
    difference = logic_bench.forced_advance(parameters, 4) - logic_bench.forced_advance(parameters, 2)
    if not difference > 0:
        raise model.ModelError("the forced tap-4 advance does not exceed the tap-2 advance")
    return 2.0 / difference


def error_pct(g, ideal):
    return 100.0 * abs(g / ideal - 1.0)


# CALIBRATION IN THE MODEL

def calibrate(parameters, work, cal_samples=logic_bench.CAL_SAMPLES, settle=logic_bench.SETTLE, logic_source=None):
    """The logic's own calibration around the model, started at the first edge after reset.

    Fails when cal_done does not rise within CYCLE_BUDGET cycles, or when G and N2 do not follow the sums
    of the samples that the logic had to take (design review R19).
    """
    steps = [Step(None, "reset", reset=True) for _ in range(RESET_FRAMES)]
    steps += [Step(None, "calibration", cal_start=True)]
    steps += [Step(None, "calibration") for _ in range(CYCLE_BUDGET + 1)]
    edges = logic_bench.run_steps(parameters, steps, work, cal_samples, settle, name="calibration",
                                  logic_source=logic_source)
    released = next(k for k, edge in enumerate(edges) if edge.rst_n)
    start = RESET_FRAMES
    done = next((k for k in range(start + 1, len(edges)) if edges[k].cal_done), None)
    if done is None:
        raise model.ModelError(f"cal_done did not rise within {len(edges) - start - 1} cycles of cal_start")
    cycles = done - start
    if cycles > CYCLE_BUDGET:
        raise model.ModelError(f"the calibration took {cycles} cycles, over {CYCLE_BUDGET}")
    edge = edges[done]
    if any(value is None for value in (edge.g, edge.n2, edge.cal_fail)):
        raise model.ModelError("G, N2 or cal_fail unknown at cal_done")
    _, _, sum2, sum4 = logic_bench.calibration_sums(edges, start, done, cal_samples, settle)
    if sum2 is None or sum4 is None:
        raise model.ModelError(f"fewer than {settle} + {cal_samples} forced samples at a tap")
    wanted = logic_bench.expected_coefficients(sum2, sum4, cal_samples)
    if edge.cal_fail:
        if wanted is not None:
            raise model.ModelError(f"cal_fail with S2 {sum2} and S4 {sum4} in band")
    elif wanted is None or abs(edge.g - wanted[0]) > 1 or abs(edge.n2 - wanted[1]) > 1:
        raise model.ModelError(f"G {edge.g} and N2 {edge.n2} (raw) do not follow S2 {sum2} and S4 {sum4}")
    return Result(edge.g / logic.G_ONE, edge.n2 / logic.N2_ONE, sum2, sum4, cycles, done - released,
                  bool(edge.cal_fail))


def report(parameters, result):
    ideal, left = ideal_gain(parameters)
    chord = chord_gain(parameters)
    print(f"cycles = {result.cycles}")
    print(f"cycles_from_reset = {result.cycles_from_reset}")
    print(f"s2 = {result.sum_tap2}")
    print(f"s4 = {result.sum_tap4}")
    print(f"n2_counts = {result.n2:.4f}")
    print(f"g_cells_per_count = {result.g:.6f}")
    print(f"g_ideal_cells_per_count = {ideal:.6f}")
    print(f"g_chord_cells_per_count = {chord:.6f}")
    print(f"ideal_residual_cells = {left:.4f}")
    print(f"g_chord_err_pct = {error_pct(result.g, chord):.3f}")
    if result.cal_fail:
        raise model.ModelError(f"cal_fail: S2 {result.sum_tap2}, S4 {result.sum_tap4}")
    print(f"g_err_pct = {error_pct(result.g, ideal):.3f}")


def main(argv=None):
    # development only: a parameter file from an earlier run in place of the block benches
    early = argparse.ArgumentParser(add_help=False)
    early.add_argument("--parameters")
    known, rest = early.parse_known_args(argv)
    _, process, supply, workdir = static.corner_settings(rest)
    began = time.monotonic()
    if known.parameters:
        parameters = model.Parameters.read(known.parameters)
        print(f"# parameters from {known.parameters}, no block bench run")
    else:
        include_text = converter.includes(process)
        vtrim = static.trimmed(workdir, include_text, supply)
        parameters = model.model_parameters(workdir / "model", include_text, supply, vtrim, workers=WORKERS,
                                            stops_ns=())
    result = calibrate(parameters, workdir / "icarus")
    report(parameters, result)
    print(f"bench_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
