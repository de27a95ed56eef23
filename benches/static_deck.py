import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "spice"))

from core import CELLS as CORE_CELLS, array_ports  # noqa: E402
from scan_levels import scan_levels  # noqa: E402
from tester.plan import CELLS, SELECT_BITS, default_selection  # noqa: E402
from tester.scan import normal_vector, reading_vector  # noqa: E402
from transfer import CELL_COUNT, steered  # noqa: E402

TEST_VOLTS = 0.1

# While the static decks held the drivers, a driver flipping in a .dc step left Newton without limiting on the
# kit's OSDI devices, and ngspice fell back to gmin stepping at nearly every code. A 3 Tohm shunt on every node
# (0.4 pA at most, 2e-7 of a unit) took a 40-code sweep from 290 to 75 iterations a point.
OPTIONS = f"reltol={os.environ.get('BECTRIM_RELTOL', '1e-6')} rshunt=3e12"
# KLU takes a fifth off a static sweep. It breaks .noise, so that deck keeps Sparse.
SOLVER = "klu"

# PMOS gates driven straight by scan levels: each cell's paths to IOUT_TEST and DUMP, and its unit selects
PATH = re.compile(r"(tstb|prkb)\d+$")
SELECT = re.compile(r"(sel|selb)\d+$")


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


def gate_levels(code, tested, vdd):
    """A driver's outputs while CLK is low and its latch passes d: in normal mode gp low and gn high steer the cell
    to IOUTP, the reverse to IOUTN; in test mode both stay high."""
    if tested:
        return vdd, vdd
    return (0.0, vdd) if code else (vdd, 0.0)


def resolved(point):
    """Every input level of the array at one point, in the order of its sources."""
    vector, vdd = point["scan"]
    bits = rtl_levels[vector]
    result = {}
    for index, (name, _, _) in enumerate(CORE_CELLS):
        code = point[f"cell{index}"]
        if code not in (0.0, vdd):
            sys.exit(f"cell{index} at {code:g} V, neither rail of {vdd:g} V")
        result[f"gp_{name}"], result[f"gn_{name}"] = gate_levels(code == vdd, bits["tm"] == 1, vdd)
    for index in range(CELL_COUNT):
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


def staged(points):
    """The points with steps between them where cells change their paths, and where each point sits among them."""
    steps, where = [points[0]], [0]
    for old, new in zip(points, points[1:]):
        moved = [net for net in new if new[net] != old[net]]
        # Newton, with no limiting on the kit's OSDI devices, overshoots and falls back to gmin stepping where a
        # cell's path gates step from rail to rail, the more so as its units move too: the units move first, and
        # the path gates go half way before they go all the way. This took a third off the readings' iterations.
        if any(PATH.match(net) for net in moved):
            step = dict(old)
            step.update({net: new[net] for net in moved if SELECT.match(net)})
            if step != old:
                steps.append(dict(step))
            step.update({net: (old[net] + new[net]) / 2 for net in moved if PATH.match(net)})
            steps.append(step)
        where.append(len(steps))
        steps.append(new)
    return steps, where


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


def netlist(states, vdd, title):
    """The static decks' top with one source an array input over the points of states, already resolved. The array
    is the core without its drivers, whose outputs sit at the rails while CLK is low; held by sources, they took a
    quarter off the readings deck's time."""
    held = "held_p" in states[0]
    ports = [{"IOUTP": "core_p", "IOUTN": "core_n"}.get(port, port) for port in array_ports()]
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'spice' / 'array.sp'}", ""]
    # A reference has compliance: within 4 ppm of 20 uA from 0.33 V up, where the pin sits at every corner, and no
    # current at 0 V. An ideal source drove IREF far off wherever Newton lost the bias (design review, finding 36).
    lines += [f"vdda VDDA 0 {vdd:g}", "vssa VSSA 0 0", "biref IREF VSSA i = 20u * tanh(v(IREF, VSSA) / 50m)",
              "rref IREF VSSA 100meg", "vclk CLK 0 0", "vindex index 0 0", ""]
    lines += sources(states)
    lines.append("")
    lines.append("xcore")
    for start in range(0, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))
    lines.append("+ array")
    lines += ["vsense_p core_p IOUTP 0", "vsense_n core_n IOUTN 0", "xload load_p load_n VSSA load",
              "vload_p IOUTP load_p 0", "vload_n IOUTN load_n 0", "cpad_p IOUTP VSSA 2p", "cpad_n IOUTN VSSA 2p",
              f"vtest IOUT_TEST VSSA {TEST_VOLTS}", "vdump DUMP VSSA 0", ""]
    if held:
        # the load stays in the deck, after the core as in every deck of the run, so that it keeps its draws
        lines += ["vhold_p held_p IOUTP 0", "vhold_n held_n IOUTN 0", ""]
    return lines


def columns(held):
    names = ["v(index)", "i(vsense_p)", "i(vtest)"]
    if held:
        names += ["i(vload_p)"] + [f"i(v.xcore.vsense_p_{cell.name.lower()})" for cell in CELLS]
    return names


def sweep(first, last, temps):
    if len(temps) == 1:
        return f"dc vindex {first} {last} 1"
    one, two = temps
    # Temperature as the inner sweep: a code's second temperature starts from its first, and only the step to the
    # next code flips a driver, so the cold curve costs a third of a sweep of its own.
    return f"dc TEMP {one:g} {two:g} {two - one:g} vindex {first} {last} 1"


def deck(states, vdd, temps, title):
    """A static deck that sweeps the points of states at one or two temperatures, writing IOUTP and IOUT_TEST
    currents; where states hold the outputs, also the load's IOUTP current and each cell's."""
    shift(states, "deck")
    states = [resolved(point) for point in states]
    lines = netlist(states, vdd, title)
    lines += [".control", "set num_threads=1", f"option {OPTIONS} {SOLVER} temp={temps[0]:g}",
              "set wr_singlescale", sweep(0, len(states) - 1, temps),
              f"wrdata points.txt {' '.join(columns('held_p' in states[0]))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def session(decks):
    """One simulator run for decks of one make, each (states, vdd, temps, title) by name: one top and instance
    order, read once, and a sweep of each deck's points in turn at its own supply and temperature, each written to
    its own file. Returns the text and, for each deck, its first point index and its rows of its file by point."""
    names = list(decks)
    points, rows = [], {}
    for name in names:
        states = [resolved(point) for point in decks[name][0]]
        steps, where = staged(states)
        rows[name] = (len(points), where)
        points += steps
    makes = {"held_p" in point for point in points}
    if len(makes) != 1:
        sys.exit(f"decks {', '.join(names)} do not all hold the outputs or all leave them to the load")
    held = makes.pop()
    title = "bectrim static decks: " + "; ".join(decks[name][3] for name in names)
    lines = netlist(points, decks[names[0]][1], title)
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for name in names:
        _, vdd, temps, _ = decks[name]
        first, where = rows[name]
        lines += [f"* {name}: {decks[name][3]}", f"option {OPTIONS} {SOLVER} temp={temps[0]:g}",
                  f"alter vdda dc={vdd:g}", sweep(first, first + where[-1], temps),
                  f"wrdata {name}.txt {' '.join(columns(held))}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", rows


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


def checked(folder, process):
    """Waits for a run; any ngspice failure is fatal."""
    code = process.wait()
    log = (folder / "deck.log").read_text()
    if code != 0 or "Error" in log or "error:" in log:
        sys.exit(f"ngspice failed in {folder}; see {folder / 'deck.log'}")
    # a failed operating point falls back to a transient one and would leave the latches undecided
    if "transient op" in log.lower():
        sys.exit(f"ngspice found no true operating point in {folder}")


def read(path, first, where, temps):
    """The written currents of the points at where, one tuple a point for each temperature. Each row holds the
    sweep's scale, v(index) and the currents; a file whose indices are not the deck's own, first to its last point
    in order at each temperature, is another deck's or a broken run's."""
    if not path.exists():
        sys.exit(f"no output {path}")
    try:
        rows = [[float(value) for value in row.split()] for row in path.read_text().splitlines() if row.strip()]
    except ValueError:
        sys.exit(f"{path}: unreadable")
    if not all(math.isfinite(value) for row in rows for value in row):
        sys.exit(f"{path}: a value is not finite")
    count = where[-1] + 1
    width = len(rows[0]) if rows else 0
    if len(rows) != count * len(temps) or width < 4 or any(len(row) != width for row in rows):
        sys.exit(f"{path}: {len(rows)} points, expected {count * len(temps)} of equal columns")
    currents = {}
    for index, temp in enumerate(temps):
        block = rows[index::len(temps)]
        if any(abs(row[1] - (first + step)) > 1e-6 for step, row in enumerate(block)):
            sys.exit(f"{path}: point indices are not {first} to {first + count - 1} in order")
        if len(temps) > 1 and any(abs(row[0] - temp) > 1e-6 for row in block):
            sys.exit(f"{path}: points out of temperature order")
        currents[temp] = [tuple(block[point][2:]) for point in where]
    return currents


def simulate(decks, together=False):
    """Runs the named decks, each (states, vdd, temps, title), and returns their currents by temperature; two
    temperatures sweep each point at both. Decks of one make share one simulator run, or with together each deck
    runs in its own process, all at once."""
    shift([point for arguments in decks.values() for point in arguments[0]], next(iter(decks)))
    if together:
        started = {}
        for name, arguments in decks.items():
            text, rows = session({name: arguments})
            started[name] = (start(text, name), rows[name], arguments[2])
        for (folder, process), _, _ in started.values():
            checked(folder, process)
        return {name: read(folder / f"{name}.txt", *rows, temps)
                for name, ((folder, _), rows, temps) in started.items()}
    # sign-off already spreads runs over the cores, so in CI a second process here only slows every run
    runs = {}
    for name, arguments in decks.items():
        runs.setdefault("held_p" in arguments[0][0], {})[name] = arguments
    result = {}
    for group in runs.values():
        text, rows = session(group)
        folder, process = start(text, "+".join(group))
        checked(folder, process)
        result |= {name: read(folder / f"{name}.txt", *rows[name], group[name][2]) for name in group}
    return result
