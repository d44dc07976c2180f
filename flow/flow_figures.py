#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
RUN = Path("ihp-sg13g2") / "gt_cal" / "base"

NUMBER = r"[-+]?\d+(?:\.\d+)?"
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."


class FigureError(RuntimeError):
    pass


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"no {what} ({path}): {error.strerror}") from None


def sta_figures(text, corner):
    """Setup and hold slack (ns) from one corner's OpenSTA report."""
    for line in text.splitlines():
        if line.startswith("Error"):
            raise FigureError(f"{corner} report holds an OpenSTA error: {line}")

    found = {}
    for name in ("corner", "setup_slack_ns", "hold_slack_ns"):
        lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
        if len(lines) != 1:
            raise FigureError(f"{corner} report: expected one '{name} = ' line, found {len(lines)}")
        found[name] = lines[0].split("=", 1)[1].strip()

    if found["corner"] != corner:
        raise FigureError(f"{corner} report was written for corner {found['corner']!r}")

    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = found[name]
        if not re.fullmatch(NUMBER, value):
            raise FigureError(f"{corner} report: {name} is not a number: {value!r}")
        slack = float(value)

        # OpenSTA gives 1e30 when no path is constrained.
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise FigureError(f"{corner} report: {name} = {value} means no constrained path")
        slacks[name] = slack
    return slacks


def route_violations(log, drc_report):
    """Violations left by the last detailed routing run, checked against the router's DRC report."""
    done = log.rfind(ROUTER_DONE)
    if done < 0:
        raise FigureError("detailed routing did not complete")

    counts = []
    for line in log[:done].splitlines():
        if "DRT-0199" in line:
            match = ROUTER_COUNT.search(line)
            if not match:
                raise FigureError(f"unparsed router line: {line.strip()}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FigureError("the router log has no violation count")

    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    if listed != counts[-1]:
        raise FigureError(f"the router counted {counts[-1]} violations but its DRC report lists {listed}")
    return counts[-1]


def figures(reports, log, drc_report):
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FigureError(f"no report for corner {', '.join(missing)}")
    slacks = [sta_figures(reports[corner], corner) for corner in CORNERS]
    return {
        "setup_slack_ns": min(slack["setup_slack_ns"] for slack in slacks),
        "hold_slack_ns": min(slack["hold_slack_ns"] for slack in slacks),
        "route_violations": route_violations(log, drc_report),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and routing figures of the gt_cal flow")
    parser.add_argument("build", type=Path, nargs="?", default=ROOT / "build" / "flow")
    parser.add_argument("--route-log", type=Path, help="default: the flow's 5_2_route.log")
    parser.add_argument("--drc-report", type=Path, help="default: the flow's 5_route_drc.rpt")
    args = parser.parse_args(argv)
    route_log = args.route_log or args.build / "logs" / RUN / "5_2_route.log"
    drc_report = args.drc_report or args.build / "reports" / RUN / "5_route_drc.rpt"

    try:
        reports = {corner: read(args.build / f"sta_{corner}.rpt", f"{corner} timing report") for corner in CORNERS}
        result = figures(reports, read(route_log, "router log"), read(drc_report, "router DRC report"))
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
