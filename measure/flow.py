import json
import math
import os
import re
import subprocess

from measure.wrdata import RecordError, report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "flow", "run.sh")
STAGE = "sky130hd/ctrl/base"
LOGS = os.path.join(ROOT, "build", "flow", "logs", STAGE)
REPORTS = os.path.join(ROOT, "build", "flow", "reports", STAGE)
RESULTS = os.path.join(ROOT, "build", "flow", "results", STAGE)

CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
PERIOD_NS = 62.5
# the corner report prints four decimals, the metrics keep more
AGREEMENT_NS = 1e-3


def run_flow():
    try:
        result = subprocess.run(["bash", RUN], cwd=ROOT, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except OSError as error:
        raise RecordError(f"cannot start flow/run.sh: {error.strerror}") from None
    if result.returncode != 0:
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        reason = lines[-1] if lines else "no message"
        raise RecordError(f"flow/run.sh exited with {result.returncode}: {reason}")


def read_text(path):
    name = os.path.relpath(path, ROOT)
    try:
        with open(path) as stream:
            return stream.read()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not text"
        raise RecordError(f"cannot read {name}: {reason}") from None


def metric(path, key):
    name = os.path.relpath(path, ROOT)
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError:
        raise RecordError(f"{name} is not JSON") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise RecordError(f"{name} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{key} in {name} is {value!r}, not a finite number")
    return float(value)


def route_violations():
    """The router's count after its last iteration, which its DRC report must list one by one."""
    count = metric(os.path.join(LOGS, "5_2_route.json"), "detailedroute__route__drc_errors")
    if count < 0 or count != int(count):
        raise RecordError(f"detailedroute__route__drc_errors is {count:g}, not a count")
    listed = len(re.findall(r"^violation type:", read_text(os.path.join(REPORTS, "5_route_drc.rpt")),
                            flags=re.MULTILINE))
    if listed != count:
        raise RecordError(f"5_route_drc.rpt lists {listed} violations, the route metrics "
                          f"count {count:g}")
    return count


def check_derates():
    """The SDC that the final report read keeps the 5% derate, early and late."""
    path = os.path.join(RESULTS, "6_1_fill.sdc")
    found = {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if fields[:1] != ["set_timing_derate"]:
            continue
        if len(fields) != 3 or fields[1] not in ("-early", "-late"):
            raise RecordError(f"6_1_fill.sdc has a derate other than one factor for all "
                              f"delays: {line.strip()}")
        try:
            found[fields[1][1:]] = float(fields[2])
        except ValueError:
            raise RecordError(f"6_1_fill.sdc: {line.strip()} does not parse") from None
    for side, factor in DERATES.items():
        if side not in found:
            raise RecordError(f"6_1_fill.sdc has no {side} derate")
        if abs(found[side] - factor) > 1e-6:
            raise RecordError(f"6_1_fill.sdc derates {side} delays by {found[side]:g}, "
                              f"not {factor:g}")


def corner_slacks():
    """{(corner, check): slack in ns} from the corner report of the final stage."""
    path = os.path.join(REPORTS, "6_corner_slack.rpt")
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        match = re.fullmatch(r"(setup|hold)_ns", fields[1]) if len(fields) == 3 else None
        if match is None or fields[0] not in CORNERS:
            raise RecordError(f"line {number} of 6_corner_slack.rpt is not 'corner check_ns slack'")
        try:
            value = float(fields[2])
        except ValueError:
            raise RecordError(f"line {number} of 6_corner_slack.rpt does not parse") from None
        if not math.isfinite(value) or abs(value) > PERIOD_NS:
            raise RecordError(f"line {number} of 6_corner_slack.rpt: {fields[2]} ns is no slack "
                              f"of a {PERIOD_NS:g} ns clock (no path timed?)")
        slacks[(fields[0], match.group(1))] = value
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise RecordError(f"6_corner_slack.rpt has no {check} slack at {corner}")
    return slacks


def worst_slack(check, slacks):
    """The final report's worst slack, which must be the worse of the two corners."""
    value = metric(os.path.join(LOGS, "6_report.json"), f"finish__timing__{check}__ws")
    worst = min(slacks[(corner, check)] for corner in CORNERS)
    if abs(value - worst) > AGREEMENT_NS:
        raise RecordError(f"the final report's worst {check} slack {value:.4f} ns is not the "
                          f"worse corner's {worst:.4f} ns")
    return value


def measure():
    run_flow()
    violations = route_violations()
    check_derates()
    slacks = corner_slacks()
    return {
        "route_violations": violations,
        "setup_slack_ns": worst_slack("setup", slacks),
        "hold_slack_ns": worst_slack("hold", slacks),
    }


if __name__ == "__main__":
    report("flow", measure)
