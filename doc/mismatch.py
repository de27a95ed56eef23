import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester import load_readings, trim_reach  # noqa: E402

FIGURES = {"linearity": ["inl_before_lsb", "inl_after_lsb", "inl_drift_lsb", "trim_worst_cell_lsb"],
           "testmode": ["read_error_pct"], "disturbance": ["rejection_db"],
           "model": ["sfdr_dbc", "inl_agreement_lsb"]}
WORST_IS_LEAST = {"rejection_db", "sfdr_dbc"}
# only tt draws the untrimmed curve
TT_ONLY = {"inl_before_lsb"}
RUN = re.compile(r"(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
LINE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder):
    log = folder / "command.log"
    if not log.exists():
        sys.exit(f"no command.log in {folder}")
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def runs(spec, bench):
    if not (spec / bench).is_dir():
        sys.exit(f"no runs of {bench} in {spec}")
    found = {}
    for folder in sorted((spec / bench).iterdir()):
        match = RUN.match(folder.name)
        if match:
            found.setdefault(match["corner"], {})[int(match["sample"])] = folder
    if not found:
        sys.exit(f"no runs of {bench} in {spec}")
    return found


def main(spec):
    spec = Path(spec)
    print("| bench | figure | corner | dies | least | median | greatest | worst die |")
    print("|---|---|---|---|---|---|---|---|")
    for bench, names in FIGURES.items():
        for corner, samples in runs(spec, bench).items():
            values = {sample: figures(folder) for sample, folder in sorted(samples.items())}
            for name in names:
                got = {sample: figure[name] for sample, figure in values.items() if name in figure}
                if not got and name in TT_ONLY and corner != "tt":
                    continue
                if len(got) != len(values):
                    sys.exit(f"{bench} at {corner}: {name} missing in {len(values) - len(got)} of {len(values)} runs")
                pick = min if name in WORST_IS_LEAST else max
                worst = pick(got, key=got.get)
                print(f"| {bench} | {name} | {corner} | {len(got)} | {min(got.values()):.4f} | "
                      f"{statistics.median(got.values()):.4f} | {max(got.values()):.4f} | seed {worst} |")
    print()
    print("| corner | unary cells | at the edge | median half span | least half span | largest offset corrected | "
          "largest residual at the edge |")
    print("|---|---|---|---|---|---|---|")
    for corner, samples in runs(spec, "linearity").items():
        cells = []
        for folder in samples.values():
            cells += trim_reach(load_readings(folder / "readings.csv")).values()
        edge = [cell for cell in cells if cell.at_edge]
        inside = [abs(cell.offset_lsb) for cell in cells if not cell.at_edge]
        residual = [min(abs(cell.low_lsb), abs(cell.high_lsb)) for cell in edge]
        spans = [cell.half_span_lsb for cell in cells]
        print(f"| {corner} | {len(cells)} | {len(edge)} | {statistics.median(spans):.4f} | {min(spans):.4f} | "
              f"{max(inside, default=0):.4f} | {max(residual, default=0):.4f} |")


if __name__ == "__main__":
    main(sys.argv[1])
