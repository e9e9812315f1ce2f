import pytest

from dootick import flow

RULE = "=" * 74
LINE = "-" * 74


def section(title, body):
    return f"\n{RULE}\nfinish {title}\n{LINE}\n{body}\n"


def path(group, corner, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: ph_q[3]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: ph_1[3]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
            f"Path Group: {group}\nPath Type: max\nCorner: {corner}\n\n"
            f"                          0.00    0.00   clock clk (rise edge)\n"
            f"                                  3.21   data arrival time\n"
            f"-----------------------------------------------------------------------------\n"
            f"{slack:12.2f}   slack ({state})\n\n")


def report(setup_paths, hold_paths, worst=None, counts=(0, 0, 0, 3, 0)):
    worst = min(slack for _, _, slack in setup_paths) if worst is None else worst
    slew, cap, fanout, setup, hold = counts
    return (section("report_tns", "tns max -1.20")
            + section("report_worst_slack", f"worst slack max {worst:.2f}")
            + section("report_checks -path_delay min", "".join(path(*p) for p in hold_paths))
            + section("report_checks -path_delay max", "".join(path(*p) for p in setup_paths))
            + section("max_slew_violation_count", f"max slew violation count {slew}")
            + section("max_fanout_violation_count", f"max fanout violation count {fanout}")
            + section("max_cap_violation_count", f"max cap violation count {cap}")
            + section("setup_violation_count", f"setup violation count {setup}")
            + section("hold_violation_count", f"hold violation count {hold}"))


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_REPORT = """violation type: Short
	srcs: net:_00386_ net:_00408_
	bbox = ( 10.2, 20.4 ) - ( 10.4, 20.6 ) on Layer met2
violation type: EOL
	srcs: net:_01174_
	bbox = ( 30.1, 40.2 ) - ( 30.3, 40.5 ) on Layer met1
"""


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_over_groups_and_corners(order):
    setup = [("clk", "slow", -0.42), ("asynchronous", "slow", 1.10)][::order]
    hold = [("clk", "fast", 0.08), ("asynchronous", "fast", 0.35)][::order]
    assert flow.worst_slacks(report(setup, hold)) == (-0.42, "slow", 0.08, "fast")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_from_either_corner(order):
    hold = [("clk", "fast", 0.31), ("clk", "slow", 0.12)][::order]
    assert flow.worst_slacks(report([("clk", "slow", 0.25)], hold))[2:] == (0.12, "slow")


def test_design_rule_counts():
    text = report([("clk", "slow", 0.2)], [("clk", "fast", 0.1)], counts=(1, 2, 3, 4, 5))
    assert flow.design_rule_counts(text) == {"slew": 1, "capacitance": 2, "fanout": 3, "setup": 4,
                                             "hold": 5}


def test_route_counts():
    assert flow.route_drc_count(DRC_REPORT) == 2
    assert flow.route_drc_count("") == 0
    assert flow.route_log_count(ROUTE_LOG) == 2
    assert flow.antenna_count(ROUTE_LOG) == (0, 0)


def test_figures_of_a_finished_run(tmp_path):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(report([("clk", "slow", 0.05)], [("clk", "fast", 0.12)],
                                                 counts=(1, 0, 0, 0, 0)))
    (reports / "5_route_drc.rpt").write_text(DRC_REPORT)
    (reports / "drt_antennas.log").write_text("")
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    result = flow.figures(tmp_path)
    assert result["violations"] == 3
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (0.05, 0.12)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_disagreeing_slacks_fail():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report([("clk", "slow", -0.42)], [("clk", "fast", 0.1)], worst=-0.10))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack max", "worst slack"),
    lambda text: text.replace("Corner: fast", "Corner:"),
    lambda text: text.replace("slack (MET)", "slack"),
    lambda text: text.replace("finish report_checks -path_delay min", "finish report_checks"),
    lambda text: text + section("report_worst_slack", "worst slack max 0.50"),
])
def test_garbled_report_fails(garble):
    text = report([("clk", "slow", 0.2)], [("clk", "fast", 0.1)])
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(garble(text))


def test_garbled_counts_fail():
    text = report([("clk", "slow", 0.2)], [("clk", "fast", 0.1)]).replace("max cap violation count 0",
                                                                          "max cap violation count x")
    with pytest.raises(flow.FlowError):
        flow.design_rule_counts(text)
    with pytest.raises(flow.FlowError):
        flow.route_log_count("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_count("[INFO ANT-0002] Found 0 net violations.\n")


def test_disagreeing_drc_fails(tmp_path):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(report([("clk", "slow", 0.05)], [("clk", "fast", 0.12)]))
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
