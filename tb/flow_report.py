import json
import math
import re
import sys

SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns = (\S+)$")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def corner_slack(path):
    found = {}
    with open(path) as log:
        for line in log:
            match = SLACK_LINE.match(line.strip())
            if not match:
                continue
            check, text = match.groups()
            if check in found:
                raise ReportError(f"{path}: {check} slack printed twice")
            try:
                value = float(text)
            except ValueError as error:
                raise ReportError(f"{path}: {check} slack is not a number: {text}") from error
            if not math.isfinite(value):
                raise ReportError(f"{path}: {check} slack is not finite: {text}")
            found[check] = value
    missing = {"setup", "hold"} - found.keys()
    if missing:
        raise ReportError(f"{path}: no {' or '.join(sorted(missing))} slack")
    return min(found.values())


def route_violations(path):
    with open(path) as metrics:
        try:
            data = json.load(metrics)
        except json.JSONDecodeError as error:
            raise ReportError(f"{path}: not JSON") from error
    if not isinstance(data, dict) or ROUTE_METRIC not in data:
        raise ReportError(f"{path}: no {ROUTE_METRIC}")
    count = data[ROUTE_METRIC]
    if type(count) is not int or count < 0:
        raise ReportError(f"{path}: {ROUTE_METRIC} is not a count: {count!r}")
    return count


def main(argv):
    if len(argv) != 4:
        print("usage: flow_report.py ROUTE_JSON SLOW_LOG FAST_LOG", file=sys.stderr)
        return 2
    route, slow, fast = argv[1:]
    try:
        figures = {
            "slack_slow_ns": f"{corner_slack(slow):.4f}",
            "slack_fast_ns": f"{corner_slack(fast):.4f}",
            "route_violations": str(route_violations(route)),
        }
    except (OSError, ReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
