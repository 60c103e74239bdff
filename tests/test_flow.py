"""Flow report parsing"""

import pytest

from kilhist import MeasurementError, flow


def path_report(slack, path_type="max", corner="slow"):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: code[0] (input port clocked by CLK_EQ)
Endpoint: slice[7].threshold[3]$_DFFE_PN1P_
          (rising edge-triggered flip-flop clocked by CLK_EQ)
Path Group: CLK_EQ
Path Type: {path_type}
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
  18.0000   18.0000 ^ input external delay
            20.9421   data arrival time
            20.3053   data required time
-------------------------------------------------------------
         {slack:10.4f}   slack ({verdict})

"""


def route_log(counts, finished=True):
    lines = ["[INFO DRT-0195] Start detail routing."]
    for number in counts:
        lines.append(f"    Completing 100% with {number} violations.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {number}.")
    if finished:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def antenna_lines(nets, pins):
    return (f"[INFO ANT-0002] Found {nets} net violations.\n"
            f"[INFO ANT-0001] Found {pins} pin violations.\n")


# Slack

def test_worst_slack_is_the_smallest_in_either_order():
    print("checking the worst of a met and a violated path")
    paths = [path_report(1.7551), path_report(-0.6368), path_report(0.25)]
    assert flow.worst_slack("".join(paths), "max", "slow") == pytest.approx(-0.6368)
    assert flow.worst_slack("".join(reversed(paths)), "max", "slow") == pytest.approx(-0.6368)


def test_hold_slack_at_the_fast_corner():
    print("checking a hold report at the fast corner")
    text = path_report(0.3450, "min", "fast") + path_report(0.2441, "min", "fast")
    assert flow.worst_slack(text, "min", "fast") == pytest.approx(0.2441)


def test_slack_report_of_another_corner_or_type_fails():
    print("checking that a report of the wrong corner or check fails")
    with pytest.raises(MeasurementError):
        flow.worst_slack(path_report(1.0, "max", "fast"), "max", "slow")
    with pytest.raises(MeasurementError):
        flow.worst_slack(path_report(1.0, "min", "slow"), "max", "slow")
    with pytest.raises(MeasurementError):
        flow.worst_slack(path_report(1.0) + path_report(0.5, "max", "fast"), "max", "slow")


def test_garbled_slack_report_fails():
    print("checking empty and garbled slack reports")
    with pytest.raises(MeasurementError):
        flow.worst_slack("", "max", "slow")
    with pytest.raises(MeasurementError):
        flow.worst_slack("No paths found.\n", "max", "slow")
    with pytest.raises(MeasurementError):
        flow.worst_slack(path_report(0.5).replace("0.5000", "0.5x00"), "max", "slow")
    with pytest.raises(MeasurementError):
        flow.worst_slack(path_report(0.5).replace("MET", "VIOLATED"), "max", "slow")
    with pytest.raises(MeasurementError):
        flow.worst_slack(path_report(0.5).replace("Corner: slow\n", ""), "max", "slow")


def test_missing_report_fails(tmp_path):
    print("checking a missing report")
    with pytest.raises(MeasurementError):
        flow.read_report(tmp_path / "6_setup_slow.rpt")


# Routing and antenna violations

def test_route_violations_are_the_last_count():
    print("checking the last detailed route count")
    assert flow.route_violations(route_log([149, 12, 3])) == 3
    assert flow.route_violations(route_log([149, 0])) == 0


def test_unfinished_or_countless_route_log_fails():
    print("checking route logs without a final count")
    with pytest.raises(MeasurementError):
        flow.route_violations(route_log([149, 0], finished=False))
    with pytest.raises(MeasurementError):
        flow.route_violations(route_log([]))
    with pytest.raises(MeasurementError):
        flow.route_violations(route_log(["many"]))


def test_antenna_violations_are_the_last_check():
    print("checking the last antenna check")
    assert flow.antenna_violations(antenna_lines(4, 5) + antenna_lines(2, 2)) == 2
    assert flow.antenna_violations(antenna_lines(0, 0)) == 0
    with pytest.raises(MeasurementError):
        flow.antenna_violations(route_log([0]))


# Derates

def test_derates_must_be_in_the_final_sdc():
    print("checking the derates of the written SDC")
    flow.check_derates("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    flow.check_derates("set_timing_derate -early 0.95 -cell_delay\n"
                       "set_timing_derate -late 1.05 -cell_delay\n")
    with pytest.raises(MeasurementError):
        flow.check_derates("set_timing_derate -early 0.9500\n")
    with pytest.raises(MeasurementError):
        flow.check_derates("set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n")


# Whole measurement on a written work folder

def write_work(work, setup=-0.25, hold=0.12, drc=2, antenna=1):
    logs = work / "logs" / "sky130hd" / "equalizer" / "base"
    reports = work / "reports" / "sky130hd" / "equalizer" / "base"
    results = work / "results" / "sky130hd" / "equalizer" / "base"
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(route_log([40, drc]) + antenna_lines(antenna, antenna))
    (reports / "6_setup_slow.rpt").write_text(path_report(1.5) + path_report(setup))
    (reports / "6_hold_fast.rpt").write_text(path_report(hold, "min", "fast"))
    (results / "6_final.sdc").write_text("set_timing_derate -early 0.9500\n"
                                         "set_timing_derate -late 1.0500\n")
    return reports


def test_measure_sums_the_violations(tmp_path):
    print("checking the figures of a written work folder")
    write_work(tmp_path)
    found = flow.measure(tmp_path)
    assert found["violations"] == 3
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(0.12)


def test_measure_without_a_report_fails(tmp_path):
    print("checking a work folder without its hold report")
    reports = write_work(tmp_path)
    (reports / "6_hold_fast.rpt").unlink()
    with pytest.raises(MeasurementError):
        flow.measure(tmp_path)
