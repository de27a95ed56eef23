import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from disturbance_figures import rejection_db  # noqa: E402
from tester import best_subset  # noqa: E402

SPARES = 8
ENABLED = 4
WEIGHT = 16
TRIM_VOLTS = 1.2
TRIM_TEMP = 27
CELLS = ("a", "b")
STOP_HZ = 100e6
folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
vdd = float(os.environ["SIGNOFF_VDD"])
temp = float(os.environ["SIGNOFF_TEMP"])


def cell(name, selection, supply, test):
    sel = [supply * bit for bit in selection]
    levels = sel + [supply - level for level in sel]
    high = f"{supply:g}"
    # test mode holds both data switches off, as the driver does
    gates = {"gp": high if test else "0", "gn": high, "tstb": "0" if test else high, "prkb": high}
    return (f"x{name} VDDA VSSA vbu vbc " + " ".join(f"level_{name}{bit}" for bit in range(2 * SPARES)) +
            f" gp_{name} gn_{name} tstb_{name} prkb_{name} out_{name} VSSA test_{name} VSSA unary_cell\n" +
            "".join(f"vlevel_{name}{bit} level_{name}{bit} 0 {level:g}\n" for bit, level in enumerate(levels)) +
            "".join(f"v{gate}_{name} {gate}_{name} 0 {level}\n" for gate, level in gates.items()))


def deck(selections, supply, test, analysis):
    lines = ["bectrim disturbance of two unary cells", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", "",
             f"vdda VDDA 0 {supply:g}", "vssa VSSA 0 0", "biref IREF VSSA i = 20u * tanh(v(IREF, VSSA) / 50m)",
             "rref IREF VSSA 100meg", "cref IREF VSSA 2p",
             "xbias VDDA VSSA IREF vbu vbc bias",
             "* disturbance coupled onto the shared unit gate bias",
             "vdisturb disturb 0 dc 0 ac 1", "cdisturb disturb vbu 10f", ""]
    for name, selection in zip(CELLS, selections):
        lines.append(cell(name, selection, supply, test))
        lines.append(f"vsense_{name} out_{name} load_{name} 0")
        lines.append(f"vtest_{name} test_{name} VSSA 0.1")
    lines.append("xload load_a load_b VSSA load")
    lines += [".control", "set num_threads=1", f"option reltol=1e-6 klu temp={temp if not test else TRIM_TEMP:g}"]
    lines += analysis
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, name):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text(text)
    init = folder / ".spiceinit"
    if not init.exists():
        init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, work / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (work / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        sys.exit(f"ngspice failed in {work}")
    return work


def table(path, columns):
    rows = [row.split() for row in Path(path).read_text().splitlines() if row.strip()]
    if not rows or any(len(row) != columns for row in rows):
        sys.exit(f"{path}: unreadable output")
    return [[float(value) for value in row] for row in rows]


# test-mode readings of each cell at 27 C and 1.2 V: reset selection, then each spare toggled
base = tuple([1] * ENABLED + [0] * (SPARES - ENABLED))
readings = {}
for name in CELLS:
    points = [base] + [tuple(bit ^ (unit == index) for index, bit in enumerate(base)) for unit in range(SPARES)]
    analysis = []
    for number, selection in enumerate(points):
        for bit, level in enumerate(selection):
            analysis.append(f"alter vlevel_{name}{bit} dc={TRIM_VOLTS * level:g}")
            analysis.append(f"alter vlevel_{name}{bit + SPARES} dc={TRIM_VOLTS * (1 - level):g}")
        analysis += ["op", f"print i(vtest_{name}) > reading{number}.txt"]
    work = run(deck([base, base], TRIM_VOLTS, True, analysis), f"readings_{name}")
    values = []
    for number in range(len(points)):
        text = (work / f"reading{number}.txt").read_text()
        values.append(float(text.split("=")[-1]))
    readings[name] = values

mean_unit = sum(readings[name][0] for name in CELLS) / (len(CELLS) * WEIGHT)
selections = []
estimates = []
for name in CELLS:
    values = readings[name]
    unit_reading = [(values[1 + unit] - values[0]) * (1 if base[unit] == 0 else -1) for unit in range(SPARES)]

    def estimate(units, values=values, unit_reading=unit_reading):
        added = sum(unit_reading[unit] for unit in units if not base[unit])
        dropped = sum(unit_reading[unit] for unit in range(SPARES) if base[unit] and unit not in units)
        return values[0] + added - dropped

    units, current = best_subset(SPARES, ENABLED, estimate, WEIGHT * mean_unit)
    estimates.append(current)
    selections.append(tuple(int(unit in units) for unit in range(SPARES)))

analysis = [f"ac dec 20 1k {STOP_HZ:g}", "wrdata response.txt i(vsense_a) i(vsense_b)"]
work = run(deck(selections, vdd, False, analysis), "response")
rows = table(work / "response.txt", 6)
try:
    rejection = rejection_db(rows, STOP_HZ)
except ValueError as error:
    sys.exit(f"{work / 'response.txt'}: {error}")
print(f"rejection_db = {rejection:.3f}")
print(f"untrimmed_mismatch_lsb = {abs(readings['a'][0] - readings['b'][0]) / mean_unit:.5f}")
print(f"trimmed_mismatch_lsb = {abs(estimates[0] - estimates[1]) / mean_unit:.5f}")
