import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("slow", "fast")
TYPES = {"max": "setup", "min": "hold"}


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class TimingPath:
    start: str
    end: str
    kind: str
    corner: str
    slack: float


def timing_paths(text):
    """Every path of an OpenSTA report_checks listing, in order."""
    paths = []
    blocks = re.split(r"(?m)^Startpoint: ", text)
    for block in blocks[1:]:
        start = block.splitlines()[0].strip()
        fields = {}
        for key in ("Endpoint", "Path Type", "Corner"):
            match = re.search(rf"(?m)^{key}: (\S+)", block)
            if match is None:
                raise ReportError(f"path from {start} has no {key}")
            fields[key] = match.group(1)
        slacks = re.findall(r"(?m)^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", block)
        if len(slacks) != 1:
            raise ReportError(f"path from {start} has {len(slacks)} slack lines")
        value, verdict = slacks[0]
        slack = float(value)
        if (verdict == "VIOLATED") != (slack < 0):
            raise ReportError(f"path from {start}: slack {slack} marked {verdict}")
        if fields["Path Type"] not in TYPES:
            raise ReportError(f"path from {start} has path type {fields['Path Type']}")
        paths.append(TimingPath(start, fields["Endpoint"], TYPES[fields["Path Type"]], fields["Corner"], slack))
    return paths


def worst(paths, corner, kind=None):
    """The path of least slack at one corner, of one kind or of either."""
    chosen = [p for p in paths if p.corner == corner and (kind is None or p.kind == kind)]
    if not chosen:
        raise ReportError(f"no {kind or 'timing'} path at the {corner} corner")
    return min(chosen, key=lambda p: p.slack)


def unconstrained(text):
    """Count of unconstrained endpoints from slack.tcl's own line, which must stand once; where check_setup also
    printed its sentence, the two must agree."""
    counts = re.findall(r"(?m)^unconstrained endpoint count = (\S+)\s*$", text)
    if len(counts) != 1:
        raise ReportError(f"the unconstrained endpoint count is printed {len(counts)} times")
    if not counts[0].isdigit():
        raise ReportError(f"unconstrained endpoint count {counts[0]!r}")
    count = int(counts[0])
    sentence = re.search(r"There (?:are|is) (\d+) unconstrained endpoints?", text)
    if sentence and int(sentence.group(1)) != count:
        raise ReportError(f"check_setup finds {sentence.group(1)} unconstrained endpoints, slack.tcl {count}")
    return count


def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"metric {key} missing")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"metric {key} is {value!r}")
    return value


def load_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error


def figures(route_json, report_json, slack_report):
    route = load_metrics(route_json)
    final = load_metrics(report_json)
    try:
        text = Path(slack_report).read_text()
    except OSError as error:
        raise ReportError(str(error)) from error
    if "unconstrained endpoints" not in text:
        raise ReportError(f"{slack_report} is not a slack report")
    paths = timing_paths(text)
    missing = unconstrained(text)
    if missing:
        raise ReportError(f"{missing} endpoints are unconstrained")

    values = {"route_violations": metric(route, "detailedroute__route__drc_errors")}
    chosen = {}
    for corner in CORNERS:
        for kind in TYPES.values():
            chosen[corner, kind] = worst(paths, corner, kind)
        values[f"slack_{corner}_ns"] = min(chosen[corner, kind].slack for kind in TYPES.values())
    for (corner, kind), path in chosen.items():
        values[f"{kind}_{corner}_ns"] = path.slack
    values["cell_count"] = metric(final, "finish__design__instance__count")
    values["cell_area_um2"] = metric(final, "finish__design__instance__area")
    values["core_area_um2"] = metric(final, "finish__design__core__area")
    values["die_area_um2"] = metric(final, "finish__design__die__area")
    return values, chosen


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--design", default="bectrim_logic")
    args = parser.parse_args()
    logs = Path(args.work) / "logs" / "ihp-sg13g2" / args.design / "base"
    try:
        values, chosen = figures(logs / "5_2_route.json", logs / "6_report.json", Path(args.work) / "slack.rpt")
    except ReportError as error:
        sys.exit(f"flow reports: {error}")
    for (corner, kind), path in chosen.items():
        print(f"worst {kind} at {corner}: {path.start} to {path.end}, {path.slack:.3f} ns")
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
