import sys
from pathlib import Path

from transfer import curve_difference


def curves(path):
    rows = [line.split(",") for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0][0] != "code" or len(rows) != 257 or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError(f"{path}: expected a header and 256 codes of {len(rows[0]) if rows else 0} columns")
    if [int(row[0]) for row in rows[1:]] != list(range(256)):
        raise ValueError(f"{path}: codes out of order")
    return {name: [float(row[1 + index]) for row in rows[1:]] for index, name in enumerate(rows[0][1:])}


def main(fast, direct):
    """Largest difference at any code between the cell-sweep curves of the runs under fast and the direct .dc
    sweeps under direct, in LSB of the direct curve; every run and curve of direct must be under fast too."""
    runs = sorted(path.parent.name for path in Path(direct).glob("*/curves.csv"))
    if not runs:
        raise ValueError(f"no curves.csv under {direct}")
    largest = 0.0
    for run in runs:
        swept, solved = curves(Path(direct) / run / "curves.csv"), curves(Path(fast) / run / "curves.csv")
        if swept.keys() != solved.keys():
            raise ValueError(f"{run}: curves {sorted(solved)} against {sorted(swept)}")
        for name, reference in swept.items():
            difference, code = curve_difference(solved[name], reference)
            print(f"{run} {name}: {difference:.5f} LSB at code {code}")
            largest = max(largest, difference)
    print(f"largest_difference_lsb = {largest:.5f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: compare_curves.py FAST_RUNS DIRECT_RUNS")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
