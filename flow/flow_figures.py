"""Figures of the routed self-test counter."""

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = Path("sky130hd/isspra_selftest/base")
CORNERS = ("slow", "fast")
CLOCK = "clk_div"

HEADING = re.compile(r"^=+\n(.+)\n-+$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA = {
    "net": re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$"),
    "pin": re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$"),
}
DERATE_FLAGS = {"-early", "-late", "-rise", "-fall", "-clock", "-data",
                "-cell_delay", "-net_delay", "-cell_check"}


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None


def sections(text, name):
    headings = list(HEADING.finditer(text))
    found = {}
    for index, heading in enumerate(headings):
        end = headings[index + 1].start() if index + 1 < len(headings) else len(text)
        title = heading.group(1).strip()
        if title in found:
            raise ReportError(f"{name}: section '{title}' appears twice")
        found[title] = text[heading.end():end]
    return found


def section(found, title, name):
    if title not in found:
        raise ReportError(f"{name}: no section '{title}'")
    return found[title]


def clock_period(report, name="corner report", clock=CLOCK):
    body = section(sections(report, name), "report_clock_properties", name)
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0] != clock:
            continue
        try:
            return float(fields[1])
        except (IndexError, ValueError):
            raise ReportError(f"{name}: cannot read the period in '{line.strip()}'") from None
    raise ReportError(f"{name}: clock {clock} is not listed")


def path_slacks(body, corner, title):
    slacks = []
    for line in body.splitlines():
        corner_line = line.strip().startswith("Corner:")
        if corner_line and line.split(":", 1)[1].strip() != corner:
            raise ReportError(f"{title}: path of another corner ('{line.strip()}')")
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{title}: cannot read '{line.strip()}'")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED") and value != 0:
            raise ReportError(f"{title}: slack and verdict disagree in '{line.strip()}'")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{title}: no slack")
    return slacks


def worst_slack(report, check, name="corner report"):
    found = sections(report, name)
    worst = None
    for corner in CORNERS:
        title = f"corner {corner} {check}"
        slack = min(path_slacks(section(found, title, name), corner, f"{name}, {title}"))
        worst = slack if worst is None else min(worst, slack)
    return worst


def derate_percent(sdc, name="final SDC"):
    covered = set()
    margins = []
    for line in sdc.splitlines():
        if not line.strip().startswith("set_timing_derate"):
            continue

        # Split the options, factor and objects
        fields = line.split()[1:]
        objects = next((index for index, field in enumerate(fields) if field.startswith("[")), None)
        options = fields if objects is None else fields[:objects]
        flags = {field for field in options if field.startswith("-")}
        numbers = [field for field in options if not field.startswith("-")]
        if flags - DERATE_FLAGS or len(numbers) != 1:
            raise ReportError(f"{name}: cannot read '{line.strip()}'")
        try:
            factor = float(numbers[0])
        except ValueError:
            raise ReportError(f"{name}: cannot read '{line.strip()}'") from None

        # Record the delays and sides covered
        kinds = flags & {"-cell_delay", "-net_delay", "-cell_check"} or {"-cell_delay", "-net_delay"}
        kinds.discard("-cell_check")
        sides = flags & {"-early", "-late"} or {"-early", "-late"}
        for side in sides:
            if kinds:
                margins.append((factor - 1) * 100 if side == "-late" else (1 - factor) * 100)
            if objects is None:
                covered |= {(side, kind) for kind in kinds}

    missing = {(side, kind) for side in ("-early", "-late")
               for kind in ("-cell_delay", "-net_delay")} - covered
    if missing:
        listed = ", ".join(f"{side} {kind}" for side, kind in sorted(missing))
        raise ReportError(f"{name}: no design-wide derate for {listed}")
    return min(margins)


def routing_violations(report, name="router DRC report"):
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise ReportError(f"{name}: cannot read '{line.strip()}'")
    if report.strip() and not count:
        raise ReportError(f"{name}: no violation records in a non-empty report")
    return count


def route_log_violations(log, name="route log"):
    count = None
    for line in log.splitlines():
        if "DRT-0199" not in line:
            continue
        match = ROUTE_COUNT.match(line.strip())
        if not match:
            raise ReportError(f"{name}: cannot read '{line.strip()}'")
        count = int(match.group(1))
    if count is None:
        raise ReportError(f"{name}: no 'DRT-0199' line")
    return count


def antenna_violations(log, name="route log"):
    counts = []
    for line in log.splitlines():
        for kind, code in (("net", "ANT-0002"), ("pin", "ANT-0001")):
            if code not in line:
                continue
            match = ANTENNA[kind].match(line.strip())
            if not match:
                raise ReportError(f"{name}: cannot read '{line.strip()}'")
            counts.append((kind, int(match.group(1))))

    # Take the final check, which prints its net count and then its pin count
    if len(counts) < 2 or [kind for kind, _ in counts[-2:]] != ["net", "pin"]:
        raise ReportError(f"{name}: no net count followed by a pin count at the end")
    return max(count for _, count in counts[-2:])


def layout_violations(database, name="KLayout DRC database"):
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise ReportError(f"{name}: not XML ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{name}: no items section")
    count = 0
    for item in items:
        if item.tag != "item":
            raise ReportError(f"{name}: unexpected element '{item.tag}'")
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise ReportError(f"{name}: cannot read multiplicity '{multiplicity}'")
        count += int(multiplicity)
    return count


def violations(reports, logs):
    route_log = read(logs / "5_2_route.log")
    routed = routing_violations(read(reports / "5_route_drc.rpt"))
    if routed != route_log_violations(route_log):
        raise ReportError("router DRC report and route log disagree")
    return (routed + antenna_violations(route_log)
            + layout_violations(read(reports / "6_drc.lyrdb")))


def figures(out):
    out = Path(out)
    reports = out / "reports" / DESIGN
    logs = out / "logs" / DESIGN
    results = out / "results" / DESIGN

    def corner_report():
        return read(reports / "6_corners.rpt")

    return {
        "period_ns": lambda: clock_period(corner_report()),
        "derate_pct": lambda: derate_percent(read(results / "6_final.sdc")),
        "setup_slack_ns": lambda: worst_slack(corner_report(), "setup"),
        "hold_slack_ns": lambda: worst_slack(corner_report(), "hold"),
        "violations": lambda: violations(reports, logs),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    status = 0
    for name, measure in figures(argv[1]).items():
        try:
            value = measure()
        except ReportError as error:
            print(f"flow: {name} not found: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {round(value, 4):g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
