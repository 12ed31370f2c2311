"""Read slack, derate and routing violations of pearl_correct from the OpenROAD flow's reports."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ReportError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


# SLACK
def corner_slacks(text):
    """Setup and hold slack of each corner, from the blocks 'corner NAME' of the corner report."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    slacks = {}
    for index, line in enumerate(lines):
        if not line.startswith("corner "):
            continue
        corner = line.split()[1]
        if corner in slacks:
            raise ReportError(f"corner {corner} is reported twice")
        figures = {}
        for kind, row in zip(("max", "min"), lines[index + 1:index + 3]):
            match = re.fullmatch(rf"worst slack {kind} {NUMBER}", row)
            if not match:
                raise ReportError(f"corner {corner}: cannot read {row!r} as the worst {kind} slack")
            figures[kind] = float(match.group(1))
        if len(figures) != 2:
            raise ReportError(f"corner {corner}: the report ends before both slacks")
        slacks[corner] = {"setup": figures["max"], "hold": figures["min"]}
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise ReportError(f"no slack for corner {', '.join(missing)}")
    return slacks


def overall_setup(text):
    """Worst setup slack over every corner, as the flow's final report prints it."""
    values = re.findall(rf"^worst slack max {NUMBER}\s*$", text, re.M)
    if len(values) != 1:
        raise ReportError(f"expected one worst setup slack in the final report, found {len(values)}")
    return float(values[0])


# DERATE
def derate_pct(sdc_text):
    """Smallest of the early and late derates on cell and net delays, in percent."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = set(words[1:-1])
        try:
            value = float(words[-1])
        except ValueError:
            raise ReportError(f"cannot read the factor of {line.strip()!r}") from None
        known = {"-early", "-late", "-cell_delay", "-net_delay"}
        if options - known or len(options & {"-early", "-late"}) != 1:
            raise ReportError(f"cannot read {line.strip()!r}")
        when = "early" if "-early" in options else "late"
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options] or ["cell", "net"]
        for kind in kinds:
            factors[when, kind] = value
    needed = [(when, kind) for when in ("early", "late") for kind in ("cell", "net")]
    missing = [f"{when} {kind}" for when, kind in needed if (when, kind) not in factors]
    if missing:
        raise ReportError(f"no derate for {', '.join(missing)} delays")
    margins = []
    for (when, kind), value in factors.items():
        margins.append((1.0 - value if when == "early" else value - 1.0) * 100.0)
    return round(min(margins), 3)


# ROUTING
def route_violations(drc_text, route_log):
    """Detailed-route DRC violations, checked against the router's log, plus antenna violations."""
    in_report = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise ReportError("the route log gives no final number of violations")
    if int(counts[-1]) != in_report:
        raise ReportError(f"the route log gives {counts[-1]} violations, its DRC report {in_report}")
    antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", route_log)
    if not antenna:
        raise ReportError("the route log gives no antenna check")
    return in_report + int(antenna[-1])


def figures(work):
    work = Path(work)
    reports = work / "reports/ihp-sg13g2/pearl_correct/base"
    results = work / "results/ihp-sg13g2/pearl_correct/base"
    logs = work / "logs/ihp-sg13g2/pearl_correct/base"

    slacks = corner_slacks(read(reports / "6_finish_corners.rpt"))
    overall = overall_setup(read(reports / "6_finish.rpt"))
    worst = min(slacks[corner]["setup"] for corner in CORNERS)
    if abs(overall - worst) > 0.011:
        raise ReportError(f"the final report gives {overall} ns setup slack, the corners {worst} ns")

    return {
        "setup_slack_slow_ns": slacks["slow"]["setup"],
        "hold_slack_slow_ns": slacks["slow"]["hold"],
        "setup_slack_fast_ns": slacks["fast"]["setup"],
        "hold_slack_fast_ns": slacks["fast"]["hold"],
        "derate_pct": derate_pct(read(results / "6_final.sdc")),
        "route_violations": route_violations(read(reports / "5_route_drc.rpt"),
                                             read(logs / "5_2_route.log")),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
