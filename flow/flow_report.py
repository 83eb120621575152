import math
import re
import sys


class ReportError(Exception):
    pass


def _single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def _number(value, what):
    try:
        number = float(value)
    except ValueError:
        raise ReportError(f"{what}: '{value}' is not a number") from None
    if not math.isfinite(number):
        raise ReportError(f"{what}: '{value}' is not finite, so some path is unconstrained")
    return number


def parse_timing(text, corner):
    """Worst setup and hold slack (ns) of one corner's timing log."""
    seen = _single(r"^corner (\S+)$", text, "corner")
    if seen != corner:
        raise ReportError(f"the log is of the {seen} corner, not {corner}")
    if _single(r"^constraints clean (\S+)$", text, f"{corner} constraints") != "1":
        raise ReportError(f"check_setup found unconstrained or unclocked paths at the {corner} corner")
    electrical = _single(r"^electrical violations (\S+)$", text, f"{corner} electrical violations")
    if electrical != "0":
        raise ReportError(f"{electrical} slew, capacitance or fanout violations at the {corner} corner")
    setup = _number(_single(r"^worst slack max (\S+)$", text, f"{corner} setup slack"), f"{corner} setup slack")
    hold = _number(_single(r"^worst slack min (\S+)$", text, f"{corner} hold slack"), f"{corner} hold slack")
    return setup, hold


def _last_count(text, tag, pattern, what):
    lines = re.findall(rf"^\[INFO {tag}\].*$", text, re.MULTILINE)
    if not lines:
        raise ReportError(f"no count of {what}")
    match = re.fullmatch(pattern, lines[-1])
    if not match:
        raise ReportError(f"unreadable count of {what}: '{lines[-1]}'")
    return int(match.group(1))


def parse_route(text):
    """Violations left by the detailed router and the antenna check after it."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("the detailed router did not complete")
    drc = _last_count(text, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                      "the router's violations")
    antenna = _last_count(text, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                          "antenna violations")
    return drc + antenna


def figures(slow_text, fast_text, route_text):
    slow = parse_timing(slow_text, "slow")
    fast = parse_timing(fast_text, "fast")
    return {
        "setup_slack_ns": min(slow[0], fast[0]),
        "hold_slack_ns": min(slow[1], fast[1]),
        "route_violations": parse_route(route_text),
    }


def main(argv):
    if len(argv) != 4:
        print("usage: flow_report.py TIMING_SLOW TIMING_FAST ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        texts = []
        for path in argv[1:]:
            with open(path) as log:
                texts.append(log.read())
        result = figures(*texts)
    except (OSError, ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
