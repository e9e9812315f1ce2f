import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGE = Path("sky130hd") / "dootick_logic" / "base"
RUN_LIMIT = 4 * 3600   # seconds for the whole flow


class FlowError(RuntimeError):
    pass


def _read(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return path.read_text(errors="replace")


def _count(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matching lines, expected one")
    return int(found[0])


NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def _section(text, title):
    found = re.findall(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", text, re.M | re.S)
    if len(found) != 1:
        raise FlowError(f"the final report has {len(found)} sections '{title}', expected one")
    return found[0]


def _worst_path(section, what):
    """Slack and corner of the worst of the paths that a report_checks section lists (one a path group)."""
    paths = []
    for block in re.split(r"^Startpoint: ", section, flags=re.M)[1:]:
        slack = re.findall(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)\s*$", block, re.M)
        corner = re.findall(r"^Corner: (\S+)\s*$", block, re.M)
        if len(slack) != 1 or len(corner) != 1:
            raise FlowError(f"{what}: a path without one slack and one corner")
        paths.append((float(slack[0]), corner[0]))
    if not paths:
        raise FlowError(f"{what}: no path listed")
    return min(paths)


def worst_slacks(text):
    """Worst setup and hold slack in ns, and the corner of each, from the final report.

    With CORNERS set, the flow's session holds the slow and fast Liberty together, so
    report_worst_slack and report_checks take the worst path over both corners. The setup
    slack of report_worst_slack must agree with the worst path that report_checks lists.
    """
    setup = re.findall(rf"^worst slack max {NUMBER}\s*$", _section(text, "report_worst_slack"), re.M)
    if len(setup) != 1:
        raise FlowError("report_worst_slack gives no single max slack")
    setup_path, setup_corner = _worst_path(_section(text, "report_checks -path_delay max"), "setup paths")
    if abs(setup_path - float(setup[0])) > 0.006:
        raise FlowError(f"worst setup slack {setup[0]} ns and the worst setup path's {setup_path} ns differ")
    hold, hold_corner = _worst_path(_section(text, "report_checks -path_delay min"), "hold paths")
    return setup_path, setup_corner, hold, hold_corner


def design_rule_counts(text):
    """Slew, capacitance and fanout violations, and setup and hold endpoints, from the final report."""
    return {
        "slew": _count(r"^max slew violation count (\d+)\s*$", text, "max slew count"),
        "capacitance": _count(r"^max cap violation count (\d+)\s*$", text, "max cap count"),
        "fanout": _count(r"^max fanout violation count (\d+)\s*$", text, "max fanout count"),
        "setup": _count(r"^setup violation count (\d+)\s*$", text, "setup count"),
        "hold": _count(r"^hold violation count (\d+)\s*$", text, "hold count"),
    }


def route_drc_count(text):
    """Violations in the detailed router's last DRC report; an empty report is a clean route."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def route_log_count(text):
    """The detailed router's last count of violations."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    if not found:
        raise FlowError("the routing log gives no count of violations")
    return int(found[-1])


def antenna_count(text):
    """Nets and pins that break the antenna rule, from the last check_antennas in the routing log."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", text, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.?\s*$", text, re.M)
    if not nets or len(nets) != len(pins):
        raise FlowError("the routing log gives no antenna check")
    return int(nets[-1]), int(pins[-1])


def figures(work):
    """Violations and worst slacks of a finished run under work (the flow's WORK_HOME)."""
    reports = Path(work) / "reports" / STAGE
    logs = Path(work) / "logs" / STAGE
    final = _read(reports / "6_finish.rpt")
    setup, setup_corner, hold, hold_corner = worst_slacks(final)
    rules = design_rule_counts(final)
    drc_report = route_drc_count(_read(reports / "5_route_drc.rpt"))
    route_log = _read(logs / "5_2_route.log")
    drc_log = route_log_count(route_log)
    if drc_report != drc_log:
        raise FlowError(f"the DRC report lists {drc_report} violations and the routing log {drc_log}")
    antenna_nets, antenna_pins = antenna_count(route_log)
    if (antenna_nets > 0) != bool(_read(reports / "drt_antennas.log").strip()):
        raise FlowError("the antenna report and the routing log disagree")
    return {
        "route_drc": drc_report,
        "antenna_nets": antenna_nets,
        "antenna_pins": antenna_pins,
        **rules,
        "violations": drc_report + antenna_nets + rules["slew"] + rules["capacitance"] + rules["fanout"],
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "setup_corner": setup_corner,
        "hold_corner": hold_corner,
    }


def run(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    log = folder / "flow.log"
    start = time.monotonic()
    with log.open("w") as output:
        try:
            result = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=RUN_LIMIT, check=False)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow did not finish in {RUN_LIMIT} s; see {log}") from None
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode} after {minutes:.1f} min; see {log}")
    return figures(work), minutes


def main():
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"
    try:
        results, minutes = run(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow_minutes = {minutes:.1f}")
    for name in ("route_drc", "antenna_nets", "slew", "capacitance", "fanout", "setup", "hold"):
        print(f"{name}_violations = {results[name]}")
    print(f"violations = {results['violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.3f}")
    print(f"worst setup path at the {results['setup_corner']} corner, worst hold path at the "
          f"{results['hold_corner']} corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
