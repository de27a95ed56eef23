import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "spice"))

from core import analog_ports  # noqa: E402
from scan_levels import scan_levels  # noqa: E402
from tester.plan import CELLS, SELECT_BITS, default_selection  # noqa: E402
from tester.scan import normal_vector, reading_vector  # noqa: E402
from transfer import CELL_COUNT, steered  # noqa: E402

TEST_VOLTS = 0.1

# A driver flipping in a .dc step leaves Newton without limiting on the kit's OSDI devices, and
# ngspice falls back to gmin stepping at nearly every code. A 3 Tohm shunt on every node (0.4 pA
# at most, 2e-7 of a unit) took a 40-code sweep from 290 to 75 iterations a point.
OPTIONS = f"reltol={os.environ.get('BECTRIM_RELTOL', '1e-6')} rshunt=3e12"


def state(vdd, code=0, selection=None, address=None, output=None):
    """One point: normal mode at a code, or test mode at an address; output, if given, holds IOUTP and IOUTN at its
    two voltages. The code levels are sources; the scan vector's levels come from the RTL when a deck is written."""
    selection = default_selection() if selection is None else selection
    vector = normal_vector(selection) if address is None else reading_vector(address, selection)
    point = {"scan": (vector, vdd)}
    for index, on in enumerate(steered(code)):
        point[f"cell{index}"] = vdd * on if address is None else 0.0
    if output is not None:
        point["held_p"], point["held_n"] = output
    return point


# levels of each scan vector shifted so far, from the RTL
rtl_levels = {}


def shift(states, name):
    """Shifts every new vector of states through the scan controller in one simulation."""
    vectors = list(dict.fromkeys(point["scan"][0] for point in states if point["scan"][0] not in rtl_levels))
    if vectors:
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / f"scan_{name}"
        rtl_levels.update(zip(vectors, scan_levels(vectors, folder)[1]))


def resolved(point):
    """Every core input's level at one point, in the order of its sources."""
    vector, vdd = point["scan"]
    bits = rtl_levels[vector]
    result = {"tm": vdd * bits["tm"]}
    for index in range(CELL_COUNT):
        result[f"cell{index}"] = point[f"cell{index}"]
        result[f"tstb{index}"] = vdd * bits[f"tstb{index}"]
        result[f"prkb{index}"] = vdd * bits[f"prkb{index}"]
    for bit in range(SELECT_BITS):
        result[f"sel{bit}"] = vdd * bits[f"sel{bit}"]
        result[f"selb{bit}"] = vdd * bits[f"selb{bit}"]
    for held in ("held_p", "held_n"):
        if held in point:
            result[held] = point[held]
    return result


def code_order():
    """Every code once, one driver flipping per step: the low nibble in Gray order, reversed on odd rows."""
    gray = [k ^ (k >> 1) for k in range(16)]
    codes = []
    for upper in range(16):
        codes += [(upper << 4) | low for low in (gray if upper % 2 == 0 else gray[::-1])]
    return codes


def sources(states):
    """One source a core input; inputs that move from point to point follow v(index)."""
    lines = []
    for net in states[0]:
        values = [levels[net] for levels in states]
        if all(value == values[0] for value in values):
            lines.append(f"v{net} {net} 0 {values[0]:g}")
            continue
        points = []
        for index, value in enumerate(values):
            if 0 < index < len(values) - 1 and values[index - 1] == value == values[index + 1]:
                continue
            points += [f"{index - 0.3:g}", f"{value:g}", f"{index + 0.3:g}", f"{value:g}"]
        lines.append(f"b{net} {net} 0 v = pwl(v(index), {', '.join(points)})")
    return lines


def deck(states, vdd, temps, title):
    """A static deck that sweeps the points of states at one or two temperatures, writing IOUTP and IOUT_TEST
    currents; where states hold the outputs, also the load's IOUTP current and each cell's."""
    shift(states, "deck")
    states = [resolved(point) for point in states]
    held = "held_p" in states[0]
    ports = [{"IOUTP": "core_p", "IOUTN": "core_n"}.get(port, port) for port in analog_ports()]
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'spice' / 'core.sp'}", f".include {ROOT / 'spice' / 'bectrim_analog.sp'}", ""]
    lines += [f"vdda VDDA 0 {vdd:g}", "vssa VSSA 0 0", "iref IREF VSSA 20u", "rref IREF VSSA 100meg",
              "vclk CLK 0 0", "vindex index 0 0", ""]
    lines += sources(states)
    lines.append("")
    lines.append("xanalog")
    for start in range(0, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))
    lines.append("+ bectrim_analog")
    lines += ["vsense_p core_p IOUTP 0", "vsense_n core_n IOUTN 0", "xload load_p load_n VSSA load",
              "vload_p IOUTP load_p 0", "vload_n IOUTN load_n 0", "cpad_p IOUTP VSSA 2p", "cpad_n IOUTN VSSA 2p",
              f"vtest IOUT_TEST VSSA {TEST_VOLTS}", "vdump DUMP VSSA 0", ""]
    if held:
        # the load stays in the deck, after the core as in every deck of the run, so that it keeps its draws
        lines += ["vhold_p held_p IOUTP 0", "vhold_n held_n IOUTN 0", ""]
    lines += [".control", "set num_threads=1", f"option {OPTIONS} temp={temps[0]:g}", "set wr_singlescale"]
    if len(temps) == 1:
        lines.append(f"dc vindex 0 {len(states) - 1} 1")
    else:
        # Temperature as the inner sweep: a code's second temperature starts from its first, and only the
        # step to the next code flips a driver, so the cold curve costs a third of a sweep of its own.
        first, second = temps
        lines.append(f"dc TEMP {first:g} {second:g} {second - first:g} vindex 0 {len(states) - 1} 1")
    columns = ["i(vsense_p)", "i(vtest)"]
    if held:
        columns += ["i(vload_p)"] + [f"i(v.xanalog.xcore.vsense_p_{cell.name.lower()})" for cell in CELLS]
    lines += [f"wrdata points.txt {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start(text, name):
    """Starts one deck in its own folder under the run folder."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    init = folder.parent / ".spiceinit"
    if not init.exists():
        init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    log = open(folder / "deck.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, PDK="ihp-sg13g2"))
    return folder, process


def finish(folder, process, count, temps):
    """The written currents, one tuple a point for each temperature; any ngspice failure is fatal."""
    code = process.wait()
    log = (folder / "deck.log").read_text()
    if code != 0 or "Error" in log or "error:" in log:
        sys.exit(f"ngspice failed in {folder}; see {folder / 'deck.log'}")
    # a failed operating point falls back to a transient one and would leave the latches undecided
    if "transient op" in log.lower():
        sys.exit(f"ngspice found no true operating point in {folder}")
    path = folder / "points.txt"
    if not path.exists():
        sys.exit(f"no output {path}")
    rows = [row.split() for row in path.read_text().splitlines() if row.strip()]
    columns = len(rows[0]) if rows else 0
    if len(rows) != count * len(temps) or columns < 3 or any(len(row) != columns for row in rows):
        sys.exit(f"{path}: {len(rows)} points, expected {count * len(temps)} of equal columns")
    if len(temps) == 1:
        return {temps[0]: [tuple(float(value) for value in row[1:]) for row in rows]}
    currents = {}
    for index, temp in enumerate(temps):
        block = rows[index::len(temps)]
        if any(abs(float(row[0]) - temp) > 1e-6 for row in block):
            sys.exit(f"{path}: points out of temperature order")
        currents[temp] = [tuple(float(value) for value in row[1:]) for row in block]
    return currents


def simulate(decks, together=False):
    """Runs the named decks, each (states, vdd, temps, title), one after another or all at once, and returns their
    currents by temperature."""
    shift([point for arguments in decks.values() for point in arguments[0]], next(iter(decks)))
    # sign-off already spreads runs over the cores, so in CI a second process here only slows every run
    if not together:
        return {name: finish(*start(deck(*arguments), name), len(arguments[0]), arguments[2])
                for name, arguments in decks.items()}
    started = {name: (start(deck(*arguments), name), len(arguments[0]), arguments[2])
               for name, arguments in decks.items()}
    return {name: finish(folder, process, count, temps)
            for name, ((folder, process), count, temps) in started.items()}
