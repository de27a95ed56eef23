import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tester import CELLS, default_selection, trim, worst_inl  # noqa: E402
from tester.die import Die  # noqa: E402

OUT = ROOT / "build" / "yield"
TEMPS = (-40, 27, 105)
TRIM_TEMP = 27
UNIT = 2e-6
# every unit of one die, each its own instance
UNITS = 330
SEED = 1
DIES = 1000
# the unit's Vsd in the array, about its Vdsat plus 50 mV
UNIT_VSD = 0.25
SUPPLY = 1.2
LIMIT_LSB = 0.5
# Reading noise of the tester, 1% of a unit rms on every reading, as the plan's Monte Carlo assumed; the trim's
# toggle readings fall 2% of a unit short, as the tester's manual gives (1 to 3%).
NOISE = 0.01
LOADING = 0.02


def unit_deck():
    header = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = ["bectrim unit spread", f".lib {header / 'cornerMOSlv.lib'} mos_tt_mismatch", f".option seed={SEED}", "",
             f"vdda VDDA 0 {SUPPLY}", "iref vbu 0 2u", "xreference vbu vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u",
             f"vdrain drain 0 {SUPPLY - UNIT_VSD}"]
    for unit in range(UNITS):
        lines += [f"xunit{unit} drain{unit} vbu VDDA VDDA sg13_lv_pmos w=2u l=0.7u", f"vsense{unit} drain{unit} drain 0"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set appendwrite"]
    for temp in TEMPS:
        lines += [f"option temp={temp}", "op"]
        for first in range(0, UNITS, 30):
            names = " ".join(f"i(vsense{unit})" for unit in range(first, min(first + 30, UNITS)))
            lines.append(f"wrdata units_{temp}.txt {names}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_currents():
    """Each unit's current at each temperature, from one deck of UNITS unit instances at tt and 1.2 V."""
    folder = OUT / "units"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("units_*.txt"):
        old.unlink()
    (folder / "deck.sp").write_text(unit_deck())
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    with open(folder / "deck.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2")).returncode
    text = (folder / "deck.log").read_text()
    if code != 0 or "Error" in text or "error:" in text:
        sys.exit(f"ngspice failed; see {folder / 'deck.log'}")
    currents = {}
    for temp in TEMPS:
        path = folder / f"units_{temp}.txt"
        if not path.exists():
            sys.exit(f"no output {path}")
        values = []
        for line in path.read_text().splitlines():
            values += [-float(word) for word in line.split()[1:]]
        if len(values) != UNITS or not all(0.5 * UNIT < value < 2 * UNIT for value in values):
            sys.exit(f"{path}: {len(values)} unit currents, or some far from {UNIT * 1e6:g} uA")
        currents[temp] = numpy.array(values)
    return currents


def die_at(errors, temp_index):
    """A tester die from one set of relative unit errors (cells in order, selectable units then fixed)."""
    position = 0
    units, fixed = {}, {}
    for cell in CELLS:
        draws = errors[position:position + cell.spares + cell.fixed, temp_index]
        position += cell.spares + cell.fixed
        units[cell.name] = [UNIT * (1 + value) for value in draws[:cell.spares]]
        fixed[cell.name] = sum(UNIT * (1 + value) for value in draws[cell.spares:])
    return units, fixed


def main():
    currents = unit_currents()
    relative = numpy.stack([currents[temp] / currents[temp].mean() - 1 for temp in TEMPS], axis=1)
    sigma = relative.std(axis=0, ddof=1)
    covariance = numpy.cov(relative, rowvar=False)
    correlation = numpy.corrcoef(relative, rowvar=False)
    print(f"unit sigma from {UNITS} unit instances at tt, {SUPPLY} V, seed {SEED}: "
          + ", ".join(f"{s * 100:.3f}% at {temp} C" for s, temp in zip(sigma, TEMPS)))
    print("correlation of each unit's error with 27 C: "
          + ", ".join(f"{correlation[1, index]:.4f} at {temp} C" for index, temp in enumerate(TEMPS)))

    draw = numpy.random.default_rng(SEED)
    before = {temp: [] for temp in TEMPS}
    after = {temp: [] for temp in TEMPS}
    for _ in range(DIES):
        errors = draw.multivariate_normal(numpy.zeros(len(TEMPS)), covariance, size=UNITS)
        dies = {temp: Die(*die_at(errors, index), loading=LOADING * UNIT) for index, temp in enumerate(TEMPS)}
        readings = dies[TRIM_TEMP].readings()
        noisy = {name: value + draw.normal(0, NOISE * UNIT) for name, value in readings.items()}
        selection = trim(noisy).selection
        for temp, die in dies.items():
            before[temp].append(worst_inl(die.transfer(default_selection()))[0])
            after[temp].append(worst_inl(die.transfer(selection))[0])

    OUT.mkdir(parents=True, exist_ok=True)
    lines = ["temp_c,inl_before_99_lsb,inl_after_99_lsb,failures_before,failures_after"]
    print(f"{DIES} dies, seed {SEED}, trimmed at {TRIM_TEMP} C with {NOISE * 100:g}% of a unit of reading noise")
    print("| temperature | 99% INL before trim | 99% INL after trim | dies over 0.5 LSB before | after |")
    print("|---|---|---|---|---|")
    for temp in TEMPS:
        row = (numpy.percentile(before[temp], 99), numpy.percentile(after[temp], 99),
               sum(value > LIMIT_LSB for value in before[temp]), sum(value > LIMIT_LSB for value in after[temp]))
        lines.append(f"{temp},{row[0]:.4f},{row[1]:.4f},{row[2]},{row[3]}")
        print(f"| {temp} C | {row[0]:.3f} LSB | {row[1]:.3f} LSB | {row[2]} | {row[3]} |")
    failed = sum(any(after[temp][die] > LIMIT_LSB for temp in TEMPS) for die in range(DIES))
    print(f"dies over {LIMIT_LSB} LSB after trim at any of the three temperatures: {failed} of {DIES}")
    (OUT / "yield.csv").write_text("\n".join(lines) + "\n")
    with open(OUT / "dies.csv", "w") as table:
        table.write("die," + ",".join(f"before_{t},after_{t}" for t in TEMPS) + "\n")
        for die in range(DIES):
            table.write(f"{die}," + ",".join(f"{before[t][die]:.5f},{after[t][die]:.5f}" for t in TEMPS) + "\n")


if __name__ == "__main__":
    main()
