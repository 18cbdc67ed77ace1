import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

from mobstak.sim import ROOT, cpu_seconds

CORNERS = ["slow", "fast"]
CHECKS = ["setup", "hold"]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
RESULT_PATH = Path("sky130hd") / "mobstak" / "base"
# below the bench's own limit, so that a stuck flow fails here with its log named
TIME_LIMIT_S = 55 * 60

SLACK_LINE = re.compile(r"^(?P<group>\S.*?)\s+(?P<slack>-?\d+\.\d+)$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
TOTAL_LINE = re.compile(r"^\s*Total\s+(\d+)\s+(\d+\.\d+)$")
AREA_LINE = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$")
UNPLACED_CLASSES = ("Fill cell", "Tap cell")


class FlowError(Exception):
    pass


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flowbench"))


# CORNER SLACK
def corner_slacks(text):
    """Worst slack of each corner and check, {(corner, check): ns}, from the flow's 6_corners.rpt."""
    sections = {}
    title = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("finish "):
            words = line.split()
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in CHECKS:
                raise FlowError(f"unknown section '{line}'")
            title = (words[1], words[2])
            if title in sections:
                raise FlowError(f"section '{line}' appears twice")
            sections[title] = []
        elif title is None or not line or set(line) <= set("=-") or line.split() == ["Group", "Slack"]:
            continue
        else:
            match = SLACK_LINE.match(line)
            if not match:
                raise FlowError(f"unreadable line '{line}' in section {' '.join(title)}")
            sections[title].append(float(match["slack"]))

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = sections.get((corner, check))
            if not values:
                raise FlowError(f"no {check} slack for the {corner} corner")
            slacks[(corner, check)] = min(values)
    return slacks


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


# ROUTING
def route_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log and its last DRC report, which must agree."""
    counts = VIOLATIONS_LINE.findall(log_text)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    reported = drc_text.count("violation type:")
    if int(counts[-1]) != reported:
        raise FlowError(f"the router's log ends with {counts[-1]} violations, its DRC report lists {reported}")
    return reported


# CELLS AND AREA
def cell_usage(log_text):
    """Standard cells without fill and taps, and the design's area in um2, from the final report's log."""
    lines = log_text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise FlowError("the final report has no cell type report") from None
    excluded = 0
    total = None
    for line in lines[start + 1:]:
        match = TOTAL_LINE.match(line)
        if match:
            total = int(match[1])
            break
        if line.strip().startswith(UNPLACED_CLASSES):
            excluded += int(line.split()[-2])
    if total is None:
        raise FlowError("the cell type report has no total")
    areas = [AREA_LINE.match(line.strip()) for line in lines]
    areas = [match for match in areas if match]
    if not areas:
        raise FlowError("the final report gives no design area")
    return total - excluded, float(areas[-1][1]), float(areas[-1][2])


# FLOW
def run_flow(work, log):
    """Runs flow/run.sh into work, its output into log, and returns the wall time in seconds."""
    started = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(["bash", str(RUN_SCRIPT), str(work)], cwd=ROOT, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"the flow took more than {TIME_LIMIT_S // 60} minutes, see {log}") from None
    if status != 0:
        raise FlowError(f"the flow failed with status {status}, see {log}")
    return time.monotonic() - started


def read_text(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text()


def main():
    work = folder()
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"
    try:
        seconds = run_flow(orfs, work / "flow.log")
        reports = orfs / "reports" / RESULT_PATH
        logs = orfs / "logs" / RESULT_PATH
        slacks = corner_slacks(read_text(reports / "6_corners.rpt"))
        violations = route_violations(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))
        cells, area, utilization = cell_usage(read_text(logs / "6_report.log"))
    except FlowError as error:
        sys.exit(str(error))

    for check in CHECKS:
        print(f"{check}_slack_ns = {worst(slacks, check):g}")
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:g}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:g}")
    print(f"utilization_pct = {utilization:g}")
    print(f"flow_seconds = {seconds:.0f}")
    print(f"bench_cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
