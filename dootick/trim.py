"""Trim of the flash line: bisection on vtrim for a 200 ps cell, inside one ngspice run."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from dootick import kit
from dootick.tables import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
TAPS = 10
TARGET_PS = 200.0
TOLERANCE = 0.001
ITERATIONS = 24
LOW_V = 0.4
HEADROOM_V = 0.1
START_NS = 0.2
STOP_NS = 4.0
EDGE_PS = 60
STEP_PS = 5
POWER_STEP_PS = 20
SOURCE_OHM = 150

# converter timing
PERIOD_NS = 5.0
START_HIGH_NS = 2.5
STOP_DELAY_NS = 0.8
POWER_PERIODS = 2


def development_includes(corner):
    """Include text for runs outside signoff: the kit's header of the corner and every circuit file."""
    return kit.header(corner) + "".join(
        f".include {ROOT / 'circuit' / name}.sp\n" for name in ("conditioner", "delay_cell", "flash_line"))


def _pulse(delay_ns, supply):
    rise = EDGE_PS * 1e-3
    return f"pulse(0 {supply} {delay_ns:.4g}n {rise:.4g}n {rise:.4g}n {START_HIGH_NS - rise:.4g}n {PERIOD_NS:g}n)"


def deck(includes, supply, low=LOW_V, high=None, target_ps=TARGET_PS, tolerance=TOLERANCE,
         iterations=ITERATIONS, power=False):
    """The trim deck. includes holds the lines that bring in models, kit cells and our circuits."""
    high = supply - HEADROOM_V if high is None else high
    half = supply / 2
    taps = " ".join(f"t{k}" for k in range(TAPS, 0, -1))
    codes = " ".join(f"code{k}" for k in range(8, 0, -1))
    lines = [
        "flash line trim",
        includes.rstrip("\n"),
        "",
        "* SUPPLIES",
        f"vsupply vdd 0 {supply}",
        f"vline vline 0 {supply}",
        f"vtrim vtrim 0 {(low + high) / 2}",
        "",
        "* START AND STOP THROUGH THEIR CONDITIONERS",
        f"vstart start_source 0 {_pulse(START_NS, supply)}",
        f"rstart start_source start {SOURCE_OHM}",
        "xstart start s0 vdd 0 conditioner",
        "* Stop first rises after the trim window, so the flops hold still while taps are timed",
        f"vstop stop_source 0 {_pulse(STOP_NS + 0.5, supply)}",
        f"rstop stop_source stop {SOURCE_OHM}",
        "xstop stop sd vdd 0 conditioner",
        "",
        "* LINE ON ITS OWN SUPPLY",
        f"xline s0 {taps} sd {codes} over vtrim vline 0 flash_line",
        "",
        "* SELECTOR LOAD ON T2 TO T10",
    ]
    lines += [f"xload{k} t{k} 0 0 vdd vdd delayed{k} sky130_fd_sc_hd__clkdlybuf4s50_1"
              for k in range(2, TAPS + 1)]

    # least-squares slope over every tap
    centre = (TAPS + 1) / 2
    weights = [k - centre for k in range(1, TAPS + 1)]
    norm = sum(weight * weight for weight in weights)
    slope = " + ".join(f"({weight:g})*edge{k}" for k, weight in zip(range(1, TAPS + 1), weights))
    target = target_ps * 1e-12

    control = [
        ".control",
        "set num_threads=1",
        f"set low = {low}",
        f"set high = {high}",
        "set found = 0",
        "",
        "* BISECTION",
        "* vtrim moves by alter, so the parsed circuit and its mismatch draw stay as they are",
        f"repeat {iterations}",
        "  let middle = ($low + $high) / 2",
        "  set vt = \"$&middle\"",
        "  alter vtrim dc = $vt",
        f"  tran {STEP_PS}p {STOP_NS}n",
        "  let edge0 = -1",
        f"  meas tran edge0 when v(s0)={half} rise=1",
        "  if edge0 < 0",
        "    echo trim_error = 1",
        "    quit 1",
        "  end",
        "  let missing = 0",
    ]
    for k in range(1, TAPS + 1):
        control += [
            f"  let edge{k} = -1",
            f"  meas tran edge{k} when v(t{k})={half} rise=1",
            f"  if edge{k} < 0",
            "    let missing = 1",
            "  end",
        ]
    control += [
        f"  let tc = ({slope}) / {norm:g}",
        "  echo trim_step vtrim $vt tc $&tc missing $&missing",
        "  if missing > 0",
        "    set low = $vt",
        "  else",
        f"    if abs(tc - {target:.6g}) < {tolerance * target:.6g}",
        "      set found = 1",
        "      break",
        "    end",
        f"    if tc > {target:.6g}",
        "      set low = $vt",
        "    else",
        "      set high = $vt",
        "    end",
        "  end",
        "end",
        "",
        "* RESULT",
        "echo trim_found = $found",
        "echo trim_vtrim = $vt",
        "echo trim_s0 = $&edge0",
    ]
    control += [f"echo trim_t{k} = $&edge{k}" for k in range(1, TAPS + 1)]
    if power:
        first = START_NS + PERIOD_NS
        control += [
            "",
            "* POWER OVER WHOLE PERIODS, STOP AT A MID-RANGE INTERVAL",
            f"alter @vstop[pulse] = [ 0 {supply} {START_NS + STOP_DELAY_NS:.4g}n {EDGE_PS}p {EDGE_PS}p "
            f"{START_HIGH_NS * 1e3 - EDGE_PS:.4g}p {PERIOD_NS:g}n ]",
            f"tran {POWER_STEP_PS}p {first + POWER_PERIODS * PERIOD_NS:g}n",
            "let current = -1",
            f"meas tran current avg i(vline) from={first:g}n to={first + POWER_PERIODS * PERIOD_NS:g}n",
            "let power_uw = -current * 1e6 * " + f"{supply}",
            "echo trim_power_uw = $&power_uw",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def _figures(log):
    return {name: value for name, value in re.findall(r"^trim_(\w+) = (\S+)\s*$", log, re.M)}


def trim(workdir, includes, corner_vdd, low=LOW_V, high=None, target_ps=TARGET_PS,
         tolerance=TOLERANCE, iterations=ITERATIONS, power=False):
    """Bisect vtrim until the best-fit tap spacing is target_ps within tolerance.

    includes is the text that brings in models, kit cells and circuits, or a path to a file with it.
    Returns vtrim (V), the tap rise times after s0 (ps), the fitted Tc (ps), the rms tap position
    error about the best-fit line (ps), the iteration count and, with power, the line's power (uW).
    Raises RuntimeError when ngspice fails, a figure is missing or the search does not converge.
    """
    if isinstance(includes, Path):
        includes = f".include {includes}\n"
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = deck(includes, corner_vdd, low, high, target_ps, tolerance, iterations, power)
    log = run_ngspice(text, workdir, "trim.sp")
    (workdir / "trim.log").write_text(log)
    figures = _figures(log)

    if "error" in figures:
        raise RuntimeError(f"no Start edge at s0; see {workdir / 'trim.log'}")
    if figures.get("found") != "1":
        raise RuntimeError(f"trim did not converge in {iterations} steps; see {workdir / 'trim.log'}")
    names = ["vtrim", "s0"] + [f"t{k}" for k in range(1, TAPS + 1)] + (["power_uw"] if power else [])
    values = {}
    for name in names:
        try:
            values[name] = float(figures[name])
        except (KeyError, ValueError):
            raise RuntimeError(f"figure {name} missing; see {workdir / 'trim.log'}") from None
    if any(values[f"t{k}"] < 0 for k in range(1, TAPS + 1)) or values["s0"] < 0:
        raise RuntimeError(f"a tap edge is missing in the last step; see {workdir / 'trim.log'}")
    if power and not values["power_uw"] > 0:
        raise RuntimeError(f"line power missing; see {workdir / 'trim.log'}")

    rises = np.array([values[f"t{k}"] - values["s0"] for k in range(1, TAPS + 1)]) * 1e12
    index = np.arange(1, TAPS + 1)
    slope, offset = np.polyfit(index, rises, 1)
    error = rises - (slope * index + offset)
    if abs(slope - target_ps) > max(tolerance, 0.005) * target_ps:
        raise RuntimeError(f"fitted Tc {slope:.2f} ps is off {target_ps} ps")
    result = {
        "vtrim": values["vtrim"],
        "rises_ps": rises.tolist(),
        "tc_ps": float(slope),
        "tap_error_ps_rms": float(np.sqrt(np.mean(error ** 2))),
        "steps": len(re.findall(r"^trim_step ", log, re.M)),
    }
    if power:
        result["power_uw"] = values["power_uw"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--includes", type=Path,
                        help="file with the include lines (default: kit header and circuit files)")
    parser.add_argument("--vdd", type=float, help="supply (default: the corner's)")
    parser.add_argument("--workdir", type=Path, help="folder for the deck and log")
    parser.add_argument("--power", action="store_true", help="also measure the line's power")
    args = parser.parse_args(argv)

    vdd = args.vdd or kit.CORNERS[args.corner][1]
    includes = args.includes.read_text() if args.includes else development_includes(args.corner)
    try:
        if args.workdir:
            result = trim(args.workdir, includes, vdd, power=args.power)
        else:
            with tempfile.TemporaryDirectory(prefix="trim_") as workdir:
                result = trim(workdir, includes, vdd, power=args.power)
    except RuntimeError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    print(f"vtrim = {result['vtrim']:.6f}")
    print(f"tc_ps = {result['tc_ps']:.4f}")
    print(f"tap_error_ps_rms = {result['tap_error_ps_rms']:.4f}")
    for k, rise in enumerate(result["rises_ps"], 1):
        print(f"rise_t{k}_ps = {rise:.3f}")
    if args.power:
        print(f"line_power_uw = {result['power_uw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
