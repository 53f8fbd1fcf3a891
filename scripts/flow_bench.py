import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "sicapo_ctrl", "config.mk")
REPORTS = os.path.join("reports", "sky130hd", "sicapo_ctrl", "base")
LOGS = os.path.join("logs", "sky130hd", "sicapo_ctrl", "base")
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

# The bench is given 20 minutes, so the flow stops first and says why.
TIMEOUT_MINUTES = 18


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as text:
            return text.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def corner_slacks(text):
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in CORNERS or match.group(2) not in SLACKS:
            raise FlowError(f"unexpected line in the corner slack report: {line!r}")
        corner, name, value = match.groups()
        if (corner, name) in found:
            raise FlowError(f"{corner} {name} is reported twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"{corner} {name} is {value!r}, not a number") from error
        if not math.isfinite(number):
            raise FlowError(f"{corner} {name} is {value}")
        found[(corner, name)] = number

    worst = {}
    for name in SLACKS:
        for corner in CORNERS:
            if (corner, name) not in found:
                raise FlowError(f"the corner slack report has no {name} at the {corner} corner")
        worst[name] = min(found[(corner, name)] for corner in CORNERS)
    return worst


def constraint_warnings(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError("check_setup found incomplete constraints: " + "; ".join(lines[:5]))


def route_violations(metrics_text, drc_text):
    # The router's count must agree with the markers in its report, so that neither a
    # truncated report nor a stale metric passes.
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError("the routing metrics hold no table")
    count = metrics.get("detailedroute__route__drc_errors")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"the routing metrics give {count!r} violations")
    markers = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if markers != count:
        raise FlowError(f"the routing metrics count {count} violations and its report {markers}")
    return count


def run_flow(folder):
    # A report left by an earlier run must never be read as this run's.
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)

    # The flow runs serially on one core and must not join the jobserver of a make that
    # started this bench. Yosys's ABC hangs under a long TMPDIR.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["TMPDIR"] = "/tmp"
    if not environment.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", os.path.join(environment["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", "NUM_CORES=1"]

    log = os.path.join(folder, "flow.log")
    with open(log, "w") as out:
        try:
            status = subprocess.run(command, cwd=folder, env=environment, stdout=out,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    timeout=TIMEOUT_MINUTES * 60).returncode
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"the flow did not finish in {TIMEOUT_MINUTES} minutes, see {log}") from error
    if status != 0:
        tail = read(log).splitlines()[-20:]
        raise FlowError(f"the flow failed with status {status}, see {log}:\n" + "\n".join(tail))


def main():
    signoff_folder = os.environ.get("SIGNOFF_DIR")
    folder = os.path.join(signoff_folder, "flow") if signoff_folder else os.path.join(ROOT, "build", "flow")
    try:
        run_flow(folder)
        constraint_warnings(read(os.path.join(folder, REPORTS, "6_check_setup.rpt")))
        slacks = corner_slacks(read(os.path.join(folder, REPORTS, "6_corner_slack.rpt")))
        violations = route_violations(read(os.path.join(folder, LOGS, "5_2_route.json")),
                                      read(os.path.join(folder, REPORTS, "5_route_drc.rpt")))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {slacks['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slacks['hold_slack_ns']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
