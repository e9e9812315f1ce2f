import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dootick import converter, kit, measure, trim
from dootick.static import COUNT_MAX, INTERVALS_NS, TC_NS, corner_settings, trimmed
from dootick.tables import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
WIDTHS_NS = (2.0, 2.5, 3.0)
NOMINAL_NS = 2.5
TOP_NS = INTERVALS_NS[-1]

# FRONT END BENCH
# The whole converter minus the ring and the phase sampler, which are replaced by the load they put on
# res and clk, so that one run of many frames takes a minute and not ten.
FRONT_CELLS = ("conditioner", "delay_cell", "flash_line", "residue_selector", "dootick")
FRONT_STEP_PS = 5
FIRST_START_NS = 4.0
RESET_NS = 3.5
RES_LOAD_FF = 10
STUBS = """* ring core and phase sampler replaced by their input loads
.subckt ring res ibias p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 vdd vss
xload res vss vss vdd vdd res_in sky130_fd_sc_hd__inv_2
cres res vss {res_load}f
{ring_ties}
.ends
.subckt phase_sampler p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 clk
+ phx14 phx13 phx12 phx11 phx10 phx9 phx8 phx7 phx6 phx5 phx4 phx3 phx2 phx1 phx0 vdd vss
xload clk vss vss vdd vdd clock sky130_fd_sc_hd__clkbuf_2
{sampler_ties}
.ends
"""
SAVED = ["clk", "over", "hit", *[f"code{k}" for k in range(1, 9)], "xdut.res", "xdut.s0", "xdut.sd",
         "xdut.late", "xdut.xselect.window_d", "xdut.xselect.res_pre", "xdut.xselect.clear_s"]
OUTPUTS = ["over", "hit", *[f"code{k}" for k in range(1, 9)]]

# Frames of the timing run: Start high time and interval, None for a frame without Stop
LATE_NS = 4.4
LATEST_NS = 1.75
TIMING_FRAMES = [(2.5, 0.7), (2.5, 0.7), (2.5, 0.0), (2.5, 0.05), (2.5, 0.089), (2.5, LATE_NS), (2.5, 1.3),
                 (2.5, None), (2.5, 0.25), (2.5, 0.95), (2.5, 0.95), (2.5, 0.25), (2.5, 0.25), (2.5, LATEST_NS),
                 (2.0, LATEST_NS), (2.5, 0.0), (2.5, TOP_NS), (2.5, TOP_NS)]

# Frames of the jump run. The code walks 0, 8, 1, 7, ... and back, so that it jumps up and down by one to
# eight cells, and every code is held for a second frame, against which the jump is measured. Two late
# Stops leave the code at zero before the jumps up to five and eight cells.
JUMP_CODES = (0, 8, 1, 7, 2, 6, 3, 5, 4, 8, 0, 7, 1, 6, 2, 5, 3, 4)
JUMP_OFFSET_NS = 0.12
JUMP_AFTER_LATE = (5, 8)
JUMP_TOLERANCE_NS = 0.002


def jump_plan():
    """Frames of the jump run, and per jump its name, the jumped frame and the held frame after it."""
    interval = {code: round(code * TC_NS + JUMP_OFFSET_NS, 3) for code in range(9)}
    frames, jumps = [(2.5, interval[JUMP_CODES[0]])] * 2, []
    for before, after in zip(JUMP_CODES, JUMP_CODES[1:]):
        size = after - before
        jumps.append((f"jump_{'up' if size > 0 else 'down'}{abs(size)}_from{before}", len(frames), len(frames) + 1))
        frames += [(2.5, interval[after])] * 2
    for after in JUMP_AFTER_LATE:
        frames.append((2.5, LATE_NS))
        jumps.append((f"jump_up{after}_after_late", len(frames), len(frames) + 1))
        frames += [(2.5, interval[after])] * 2
    return frames, jumps


def jump_figures(frames, jumps):
    """Width of each jumped frame against the same interval held, in ns, and the count of failed jumps."""
    failures = 0
    for name, jumped, held in jumps:
        shift = frames[jumped]["width_ns"] - frames[held]["width_ns"]
        pulses = frames[jumped]["pulses"] + frames[held]["pulses"]
        print(f"{name}_shift_ns = {shift:.4f}")
        failures += int(pulses != 2 or not abs(shift) <= JUMP_TOLERANCE_NS)
    print(f"jump_failures = {failures}")
    return failures


def front_includes(corner):
    stubs = STUBS.format(
        res_load=RES_LOAD_FF,
        ring_ties="\n".join(f"rtie{k} p{k} vss 1meg" for k in range(15)),
        sampler_ties="\n".join(f"rtie{k} phx{k} vss 1meg" for k in range(15)))
    return (kit.header(corner) + "".join(f".include {ROOT / 'circuit' / cell}.sp\n" for cell in FRONT_CELLS)
            + stubs)


def front_deck(include_text, supply, vtrim, frames, mode="normal"):
    """One transient of the front end. frames holds (Start high time, interval or None) in ns."""
    cal_en, force_en, force_sel = converter.MODES[mode]
    starts = [FIRST_START_NS + k * converter.PERIOD_NS for k in range(len(frames))]
    edge = converter.EDGE_PS / 1000
    start_points, stop_points = [(0.0, 0)], [(0.0, 0)]
    for start, (high, x) in zip(starts, frames):
        start_points += [(start, 0), (start + edge, supply), (start + edge + high, supply),
                         (start + 2 * edge + high, 0)]
        if x is not None:
            stop = start + x
            if stop < stop_points[-1][0] + (converter.MIN_LOW_NS if len(stop_points) > 1 else 0.0):
                raise ValueError(f"the Stop at {stop:.3f} ns comes too soon after the last one")
            stop_points += [(stop, 0), (stop + edge, supply), (stop + edge + converter.STOP_HIGH_NS, supply),
                            (stop + 2 * edge + converter.STOP_HIGH_NS, 0)]
    clocks = [start + converter.CLK_AFTER_START_NS for start in starts]
    clock_points = [(0.0, 0)]
    for at in clocks:
        clock_points += [(at, 0), (at + edge, supply), (at + edge + 2.5, supply), (at + 2 * edge + 2.5, 0)]
    end_ns = clocks[-1] + 0.5
    codes = " ".join(f"code{k}" for k in range(8, 0, -1))
    phases = " ".join(f"phx{k}" for k in range(14, -1, -1))
    ramp = converter._ramp
    lines = [
        f"Dootick front end, {mode}",
        include_text,
        f"vsupply vdd 0 {ramp(supply)}",
        f"vtrim_source trim_source 0 {ramp(f'{vtrim:.6f}')}",
        "rtrim trim_source vtrim 1k",
        "ctrim vtrim 0 1p",
        f"ibias_source 0 ibias {ramp('40u')}",
        "rbias ibias 0 5meg",
        f"vstart start_source 0 {converter._pwl(start_points)}",
        f"rstart start_source start {converter.SOURCE_OHM}",
        f"vstop stop_source 0 {converter._pwl(stop_points)}",
        f"rstop stop_source stop {converter.SOURCE_OHM}",
        f"vclk clk_source 0 {converter._pwl(clock_points)}",
        f"rclk clk_source clk {converter.SOURCE_OHM}",
        f"vrst rst_source 0 {converter._pwl([(0, 0), (RESET_NS, 0), (RESET_NS + edge, supply)])}",
        f"rrst rst_source rst_n {converter.SOURCE_OHM}",
        f"vcal cal_source 0 {ramp(cal_en * supply)}",
        f"rcal cal_source cal_en {converter.SOURCE_OHM}",
        f"vforce force_source 0 {ramp(force_en * supply)}",
        f"rforce force_source force_en {converter.SOURCE_OHM}",
        f"vsel sel_source 0 {ramp(force_sel * supply)}",
        f"rsel sel_source force_sel {converter.SOURCE_OHM}",
        f"xdut start stop clk rst_n vtrim ibias cal_en force_en force_sel {codes} over hit {phases} vdd 0 dootick",
        *[f"cload_code{k} code{k} 0 {converter.LOGIC_LOAD_FF}f" for k in range(1, 9)],
        f"cload_over over 0 {converter.LOGIC_LOAD_FF}f",
        f"cload_hit hit 0 {converter.LOGIC_LOAD_FF}f",
        ".options klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({node})" for node in SAVED),
        f"tran {FRONT_STEP_PS}p {end_ns:.3f}n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata front.txt " + " ".join(f"v({node})" for node in SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", {"starts": starts, "clocks": clocks}


def front_frames(table, supply, timing, node="xdut.xselect.res_pre"):
    """Per frame: pulses on node, the first one's width and end after Start, and code ones, over, hit
    and late at its clk edge. The default node is the pulse former's output, ahead of the ring drive.
    """
    time_s = table["time"]
    level = supply / 2
    rises = converter._rising(time_s, table[f"v({node})"], level)
    falls = converter._falling(time_s, table[f"v({node})"], level)
    frames = []
    for start, clock in zip(timing["starts"], timing["clocks"]):
        begin, end = start * 1e-9, (start + converter.PERIOD_NS) * 1e-9
        inside = rises[(rises >= begin) & (rises < end)]
        at = clock * 1e-9 - converter.SAMPLE_BEFORE_PS * 1e-12
        bits = {name: int(np.interp(at, time_s, table[f"v({node})"]) > level)
                for name, node in (("over", "over"), ("hit", "hit"), ("late", "xdut.late"))}
        bits["ones"] = sum(int(np.interp(at, time_s, table[f"v(code{k})"]) > level) for k in range(1, 9))
        width = end_after = start_after = np.nan
        if inside.size:
            start_after = (inside[0] - begin) * 1e9
            later = falls[falls > inside[0]]
            if later.size:
                width = (later[0] - inside[0]) * 1e9
                end_after = (later[0] - begin) * 1e9
        # the first output the code flops change in this frame, after its Start pin edge
        changes = [edge for name in OUTPUTS
                   for edge in np.concatenate([converter._rising(time_s, table[f"v({name})"], level),
                                               converter._falling(time_s, table[f"v({name})"], level)])
                   if begin <= edge < end]
        # R16: a clear from the old selection must be over before the delayed window opens
        window_rises = converter._rising(time_s, table["v(xdut.xselect.window_d)"], level)
        window_rises = window_rises[(window_rises >= begin) & (window_rises < end)]
        clear_rises = converter._rising(time_s, table["v(xdut.xselect.clear_s)"], level)
        margin = np.nan
        if window_rises.size:
            # the clear's last rise before the window's own clear can start, a cell after the window opens
            recovered = clear_rises[(clear_rises >= begin) & (clear_rises < window_rises[0] + TC_NS * 1e-9)]
            margin = (window_rises[0] - recovered[-1]) * 1e9 if recovered.size else np.inf
        frames.append(dict(pulses=int(inside.size), width_ns=width, start_ns=start_after, end_ns=end_after,
                           change_ns=(min(changes) - begin) * 1e9 if changes else np.nan, margin_ns=margin,
                           **bits))
    return frames


def run_front(workdir, corner, supply, vtrim, frames, mode="normal"):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text, timing = front_deck(front_includes(corner), supply, vtrim, frames, mode)
    began = time.monotonic()
    log = run_ngspice(text, workdir, "front.sp")
    (workdir / "front.log").write_text(log)
    table = converter._read_table(workdir / "front.txt")
    print(f"note: ngspice {workdir.name} at {corner} took {time.monotonic() - began:.0f} s", flush=True)
    return front_frames(table, supply, timing)


def ideal_residue(x):
    return (min(int(np.floor(x / TC_NS)), 8) + 2) * TC_NS - x


def timing_figures(frames):
    """Late and missing Stop, a code that jumps by three cells, and the clk window, from the timing run."""
    failures = 0
    small = frames[2:5]
    print(f"late_small_x = {max(frame['late'] + frame['over'] for frame in small)}")
    # the late Stop's frame must read as overrange or without Stop at its clk edge, and the frame after it
    # must read as one fresh in-range Stop
    late_seen = int(frames[5]["over"] == 1 or frames[5]["hit"] == frames[4]["hit"])
    after_late = int(frames[6]["over"] == 0 and frames[6]["hit"] != frames[5]["hit"])
    print(f"late_stop_invalid = {late_seen}")
    print(f"after_late_valid = {after_late}")
    print(f"missing_hit_held = {int(frames[7]['hit'] == frames[6]['hit'])}")
    failures += max(frame["late"] + frame["over"] for frame in small) + (1 - late_seen) + (1 - after_late)
    failures += int(frames[7]["hit"] != frames[6]["hit"])
    failures += int(frames[5]["pulses"] + frames[7]["pulses"] != 0)
    toggles = sum(int(frames[k]["hit"] != frames[k - 1]["hit"]) for k in range(8, len(frames)))
    print(f"hit_toggles_missed = {len(frames) - 8 - toggles}")
    failures += len(frames) - 8 - toggles
    converting = [frame for frame, (_, x) in zip(frames[2:], TIMING_FRAMES[2:]) if x is not None and x < 1.8]
    print(f"pulses_wrong = {sum(int(frame['pulses'] != 1) for frame in converting)}")
    failures += sum(int(frame["pulses"] != 1) for frame in converting)
    # R16: a jump of three cells up and down against the same interval held
    print(f"jump_up_shift_ns = {frames[9]['width_ns'] - frames[10]['width_ns']:.4f}")
    print(f"jump_down_shift_ns = {frames[11]['width_ns'] - frames[12]['width_ns']:.4f}")
    print(f"jump_up_margin_ns = {frames[9]['margin_ns']:.4f}")
    print(f"jump_down_margin_ns = {frames[11]['margin_ns']:.4f}")
    # and a jump of seven cells, from the bottom of the range to the top interval
    print(f"jump_seven_shift_ns = {frames[16]['width_ns'] - frames[17]['width_ns']:.4f}")
    print(f"jump_seven_margin_ns = {frames[16]['margin_ns']:.4f}")
    # R18: the clk window for the latest Stop that converts
    latest = max(frames[13]["end_ns"], frames[14]["end_ns"])
    change = converter.PERIOD_NS + frames[15]["change_ns"]
    print(f"latest_residue_end_ns = {latest:.4f}")
    print(f"next_output_change_ns = {change:.4f}")
    print(f"clk_early_margin_ns = {converter.CLK_AFTER_START_NS - latest - 0.1:.4f}")
    print(f"clk_late_margin_ns = {change - converter.CLK_AFTER_START_NS:.4f}")
    return failures


def short_bench(corner, workdir, workers, only=None):
    """Start width on the front end: the top interval and the forced tap-2 residue at each width."""
    supply = kit.CORNERS[corner][1]
    includes = trim.development_includes(corner)
    vtrim = trim.trim(Path(workdir) / "trim", includes, supply)["vtrim"]
    print(f"vtrim_v = {vtrim:.4f}")
    # every width three times over, so that a frame's width differs from the one before
    widths = [width for _ in range(3) for width in WIDTHS_NS]
    runs = {"top": ([(width, TOP_NS) for width in widths], "normal"),
            "tap2": ([(width, 0.1) for width in widths], "tap2"),
            "timing": (TIMING_FRAMES, "normal"),
            "jumps": (jump_plan()[0], "normal")}
    # the jump run belongs to the timing runs
    runs = {name: run for name, run in runs.items() if not only or name.replace("jumps", "timing") in only}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_front, Path(workdir) / name, corner, supply, vtrim, frames, mode)
                   for name, (frames, mode) in runs.items()}
        results = {name: future.result() for name, future in futures.items()}

    failures = timing_figures(results.pop("timing")) if "timing" in results else 0
    failures += jump_figures(results.pop("jumps"), jump_plan()[1]) if "jumps" in results else 0
    shift = 0.0
    for name, frames in results.items():
        # the first round follows the power-up, so it is left out
        kept = list(zip(widths[3:], frames[3:]))
        nominal = np.nanmean([frame["width_ns"] for width, frame in kept if width == NOMINAL_NS])
        for width in WIDTHS_NS:
            chosen = [frame for w, frame in kept if w == width]
            residue = np.mean([frame["width_ns"] for frame in chosen])
            tag = f"{width:.1f}".replace(".", "p")
            print(f"{name}_residue_{tag}_ns = {residue:.4f}")
            print(f"{name}_pulses_{tag} = {sum(frame['pulses'] for frame in chosen)}")
            shift = max(shift, abs(residue - nominal)) if np.isfinite(residue) else np.inf
    print(f"residue_shift_max_ns = {shift:.4f}")
    print(f"timing_failures = {failures}")
    return 0 if shift < 0.002 and failures == 0 else 1


def converter_bench(argv):
    args, process, supply, workdir = corner_settings(argv, workers=3)
    include_text = converter.includes(process)
    began = time.monotonic()
    vtrim = trimmed(workdir, include_text, supply)

    total = converter.sample_count()[1]
    jobs = [(f"start_{width}", dict(workdir=workdir / f"start_{width}", include_text=include_text, supply=supply,
                                    vtrim=vtrim, intervals_ns=[TOP_NS] * total, start_high_ns=width))
            for width in WIDTHS_NS]
    runs = converter.run_many(jobs, args.workers)

    # a lost residue shows as ring counts near zero, so the band starts at 0 here
    captures = {width: measure.parse_capture(runs[f"start_{width}"].capture, 0, COUNT_MAX)
                for width in WIDTHS_NS}
    kept = slice(1, converter.KEPT_SAMPLES + 1)
    print(f"x_ns = {TOP_NS}")
    for width, capture in captures.items():
        tag = f"{width:.1f}".replace(".", "p")
        print(f"code_ones_{tag} = {int(np.max(capture.ones[:converter.KEPT_SAMPLES]))}")
        print(f"count_{tag} = {np.mean(capture.counts[kept]):.4f}")
        widths = runs[f"start_{width}"].residue_ns
        print(f"residue_{tag}_ns = {np.mean(widths) if widths.size else 0.0:.4f}")

    # a Start that clears the window early cuts the residue or drops a code
    nominal = captures[NOMINAL_NS]
    codes_differ = sum(int(np.any(capture.ones[:converter.KEPT_SAMPLES] != nominal.ones[:converter.KEPT_SAMPLES]))
                       for capture in captures.values())
    shift = max(abs(np.mean(capture.counts[kept]) - np.mean(nominal.counts[kept])) for capture in captures.values())
    print(f"codes_differ = {codes_differ}")
    print(f"count_shift_max = {shift:.4f}")
    print(f"bench_s = {time.monotonic() - began:.1f}")
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--short" in argv:
        parser = argparse.ArgumentParser()
        parser.add_argument("--short", action="store_true")
        parser.add_argument("--corner", default="ss", choices=sorted(kit.CORNERS))
        parser.add_argument("--workdir", default=None)
        parser.add_argument("--workers", type=int, default=2)
        parser.add_argument("--runs", nargs="+", choices=("top", "tap2", "timing"))
        args = parser.parse_args(argv)
        workdir = Path(args.workdir or Path("build") / "start_width_short" / args.corner).resolve()
        return short_bench(args.corner, workdir, args.workers, args.runs)
    return converter_bench(argv)


if __name__ == "__main__":
    sys.exit(main())
