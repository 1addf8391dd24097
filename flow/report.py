import re
import sys
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise ReportError(f"no {what} in the route log")
    return int(found[-1])


def violations(route_log):
    """Routing violations left by the detailed router, plus antenna violations on nets."""
    routing = last_count(route_log, r"Number of violations = (\d+)\.", "count of routing violations")
    antenna = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna count")
    return routing + antenna


def corner_slack(slack_log):
    """The corner's name and its worst setup or hold slack in ns."""
    found = {}
    for corner, check, value in re.findall(rf"(?m)^corner (\w+) (setup|hold) (\S+)\s*$", slack_log):
        if not re.fullmatch(NUMBER, value):
            raise ReportError(f"{check} slack at {corner} is {value}, not a number")
        found.setdefault(corner, {})[check] = float(value)
    if len(found) != 1:
        raise ReportError(f"the slack log names {len(found)} corners, not one")
    (corner, checks), = found.items()
    if set(checks) != {"setup", "hold"}:
        raise ReportError(f"the slack log at {corner} lacks {' and '.join({'setup', 'hold'} - set(checks))}")
    return corner, min(checks.values())


def figures(route_log, slack_logs):
    result = {"violations": violations(route_log)}
    for text in slack_logs:
        corner, slack = corner_slack(text)
        result[f"slack_{corner}_ns"] = slack
    missing = {"slack_slow_ns", "slack_fast_ns"} - set(result)
    if missing:
        raise ReportError(f"no slack for {', '.join(sorted(missing))}")
    return result


def main(arguments):
    if len(arguments) != 3:
        print("usage: report.py ROUTE_LOG SLACK_LOG SLACK_LOG", file=sys.stderr)
        return 2
    try:
        texts = [Path(name).read_text() for name in arguments]
        result = figures(texts[0], texts[1:])
    except (OSError, ReportError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
