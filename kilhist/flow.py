"""Equalization logic flow bench"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from kilhist import MeasurementError
from kilhist.post import emit

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
LOCAL_FOLDER = ROOT / "build" / "flow"
PLATFORM = "sky130hd"
DESIGN = "equalizer"
VARIANT = "base"
CORES = 2
POLL_SECONDS = 10

# Report patterns
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$", re.MULTILINE)
PATH_CORNER = re.compile(r"^Corner:\s*(\S+)\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$",
                              re.MULTILINE)
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
DERATE = re.compile(r"^\s*set_timing_derate\b(.*)$", re.MULTILINE)


def progress(text):
    print(f"flow: {text}", flush=True)


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def count(text, what):
    try:
        value = int(text)
    except ValueError as error:
        raise MeasurementError(f"{what}: '{text}' is not a count") from error
    if value < 0:
        raise MeasurementError(f"{what}: negative count {value}")
    return value


def worst_slack(text, path_type, corner):
    """Worst slack in ns of an OpenSTA path report, whose paths must all be of one type and corner."""
    slacks = SLACK.findall(text)
    if not slacks:
        raise MeasurementError(f"no slack in the {path_type} report of corner {corner}")
    types = set(PATH_TYPE.findall(text))
    corners = set(PATH_CORNER.findall(text))
    if types != {path_type}:
        raise MeasurementError(f"path types {sorted(types)} where only {path_type} was asked for")
    if corners != {corner}:
        raise MeasurementError(f"corners {sorted(corners)} where only {corner} was asked for")
    if len(PATH_TYPE.findall(text)) != len(slacks):
        raise MeasurementError(f"{len(slacks)} slacks for {len(PATH_TYPE.findall(text))} paths")

    # Check each value against its verdict
    values = []
    for number, verdict in slacks:
        try:
            value = float(number)
        except ValueError as error:
            raise MeasurementError(f"slack '{number}' is not a number") from error
        if (value < 0) != (verdict == "VIOLATED"):
            raise MeasurementError(f"slack {number} marked {verdict}")
        values.append(value)
    return min(values)


def route_violations(log_text):
    """DRC count of the detailed router's last iteration."""
    if not ROUTE_DONE.search(log_text):
        raise MeasurementError("the detailed route log does not finish routing")
    found = ROUTE_VIOLATIONS.findall(log_text)
    if not found:
        raise MeasurementError("the detailed route log gives no violation count")
    return count(found[-1], "detailed route violations")


def antenna_violations(log_text):
    """Nets that break the antenna rule in the last check after detailed routing."""
    found = ANTENNA_NETS.findall(log_text)
    if not found:
        raise MeasurementError("the detailed route log has no antenna check")
    return count(found[-1], "antenna net violations")


def check_derates(sdc_text):
    """Fail unless the written SDC holds the 5% early and late derates."""
    settings = set()
    for arguments in DERATE.findall(sdc_text):
        words = arguments.split()
        factor = next((word for word in words if re.fullmatch(r"[0-9.]+", word)), None)
        for side in ("early", "late"):
            if f"-{side}" in words and factor is not None:
                settings.add((side, float(factor)))
    for side, factor in (("early", 0.95), ("late", 1.05)):
        if (side, factor) not in settings:
            raise MeasurementError(f"the flow's final SDC has no {side} derate of {factor}")


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    base = Path(folder) if folder else LOCAL_FOLDER
    return base.resolve() / "orfs"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise MeasurementError("FLOW_HOME must name the OpenROAD-flow-scripts flow folder")

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    # Run the flow, with its output in a log of its own
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    progress(f"running the flow in {work}")
    started = time.monotonic()
    seen = set()
    with open(work / "make.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        while process.poll() is None:
            time.sleep(POLL_SECONDS)
            steps = {path.name.split(".")[0] for path in logs.glob("*.log")} if logs.is_dir() else set()
            for step in sorted(steps - seen):
                progress(f"step {step}")
            seen |= steps
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    progress(f"flow took {wall / 60:.1f} min wall and {cpu / 60:.1f} CPU-min")
    if process.returncode != 0:
        raise MeasurementError(f"the flow failed with exit code {process.returncode}, "
                               f"see {work / 'make.log'}")


def measure(work):
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT

    check_derates(read_report(results / "6_final.sdc"))
    route_log = read_report(logs / "5_2_route.log")
    drc = route_violations(route_log)
    antenna = antenna_violations(route_log)
    progress(f"{drc} routing DRC and {antenna} antenna violations")
    return {
        "violations": drc + antenna,
        "setup_slack_ns": worst_slack(read_report(reports / "6_setup_slow.rpt"), "max", "slow"),
        "hold_slack_ns": worst_slack(read_report(reports / "6_hold_fast.rpt"), "min", "fast"),
    }


def main():
    try:
        work = work_folder()
        run_flow(work)
        found = measure(work)
    except MeasurementError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
