import math
import os
import subprocess
import sys

import numpy

from linearity import SWEEP, cell_sweeps, trim_die
from model_figures import driver_edges, scaled_units, slope, spread, unit_currents
from spectrum import inl_agreement, read_waveform, sfdr_dbc, spurs
from static_deck import ROOT, deck, rtl_levels, start, state
from tester import CELLS
from transfer import transfer_curve

# spice/ is on the path from static_deck
from core import CELLS as CORE_CELLS, driver  # noqa: E402

vdd = float(os.environ["SIGNOFF_VDD"])
temp = float(os.environ["SIGNOFF_TEMP"])
folder = os.environ.get("SIGNOFF_DIR", ".")

TEST_VOLTS = 0.1
PERIOD = 20e-9
POINTS = 16
UPDATES = 4096
CYCLES = 401
# spurs are searched up to 25 MHz, bin 2048 of the 4096-update record
LAST_BIN = 2048
WARM = 16
# conductance and load are fitted where the output runs, up to full scale
FIT_VOLTS = 0.22

# edge transient: the code goes to 255 while CLK is high and passes on the falling edge at 1.5 ns, then back to 0
# through the falling edge at 6.5 ns
EDGES = (1.5e-9, 6.5e-9)
CELL_NAMES = [name for name, _, _ in CORE_CELLS]
CLOCK = "pwl(0 0 0.2n 0 0.4n {v} 1.5n {v} 1.7n 0 5.5n 0 5.7n {v} 6.5n {v} 6.7n 0)"
CODE = "pwl(0 0 0.6n 0 0.8n {v} 5.8n {v} 6n 0)"
WINDOW = (-0.5e-9, 3.8e-9)
STOP = 10.5e-9
# The step stays at 20 ps or finer only from 0.6 ns before each falling CLK crossing to 1.5 ns after it, where the
# cells' currents have settled, held there by 1 fF on each of four phases of a windowed 5.25 GHz wave, nodes that
# connect to nothing else. Elsewhere it may grow to 0.1 ns; at 0.2 ns the output's RC tail moved output_pf by 0.1 %.
FINE = (-0.5e-9, 1.6e-9)
FINE_STEP = 20e-12
FINE_HERTZ = 5.25e9
# The charge tolerance sets each capacitor's step, which varies by 12 % over a period with two phases and ngspice
# rejected one time point in five; four phases vary it by 3 %. At 5 GHz a step reached 20.03 ps.
PHASES = 4
LONGEST_STEP = 0.1e-9


def edge_deck(selection):
    """A transient of the drivers and cells of the trimmed die through both full-scale edges, and its vectors by
    name. It is a static deck's own text with clock, gate levels and analysis replaced, and the drivers added after
    every other device, so that it has the static decks' instance order and is the same die."""
    point = state(vdd, 0, selection)
    text = deck([point], vdd, (temp,), "bectrim driver edges")
    if ".control" not in text:
        sys.exit("the static deck has no control section to replace")
    tm = vdd * rtl_levels[point["scan"][0]]["tm"]
    if tm != 0:
        sys.exit("the scan controller holds test mode in the normal vector")
    # code 0 in normal mode: each cell's gp high and gn low
    held = {f"gp_{name.lower()}": vdd for name in CELL_NAMES} | {f"gn_{name.lower()}": 0.0 for name in CELL_NAMES}
    lines = []
    replaced = set()
    for line in text[:text.index(".control")].splitlines():
        words = line.split()
        if words[:2] == ["vclk", "CLK"]:
            # clock and code through 50 ohm with 0.2 ns edges
            lines += [f"vclock clock_source 0 {CLOCK.format(v=f'{vdd:g}')}", "rclock clock_source CLK 50"]
            replaced.add("CLK")
        elif len(words) == 4 and words[0].lower() == f"v{words[1].lower()}" and words[1].lower() in held:
            if float(words[3]) != held[words[1].lower()]:
                sys.exit(f"the static deck holds {words[1]} at {words[3]} V at code 0")
            replaced.add(words[1].lower())
        else:
            lines.append(line)
        if words[:2] == ["rref", "IREF"]:
            lines.append("cref IREF VSSA 2p")
    if replaced != {"CLK", *held}:
        sys.exit("the static deck does not hold CLK and every switch gate at a constant level")
    lines += ["", "* drivers, after every other device so that the array and load keep their mismatch numbers",
              f"vtm tm 0 {tm:g}"]
    for index, name in enumerate(CELL_NAMES):
        lines += [f"vcode{index} code_source{index} 0 {CODE.format(v=f'{vdd:g}')}",
                  f"rcode{index} code_source{index} cell{index} 50", driver(index, name)]
    # The window is a B source's pwl, which sets no breakpoints: each costs four or five short steps after it. That
    # pwl extrapolates past its last point, so a flat stretch ends it.
    window = [0, 0]
    for edge in EDGES:
        window += [edge + FINE[0] - 0.1e-9, 0, edge + FINE[0], 1, edge + FINE[1], 1, edge + FINE[1] + 0.1e-9, 0]
    window = f"pwl(time, {', '.join(f'{value:g}' for value in window + [1, 0])})"
    lines += ["", "* step guard"]
    for phase in range(PHASES):
        wave = f"cos(2 * 3.141592653589793 * ({FINE_HERTZ:g} * time - {phase / (2 * PHASES):g}))"
        lines += [f"bstep_{phase} step_{phase} 0 v = {window} * {wave}", f"cstep_{phase} step_{phase} 0 1f"]
    vectors = {"clock": "v(CLK)", "ioutp": "v(IOUTP)", "ioutn": "v(IOUTN)", "load_p": "i(vload_p)",
               "load_n": "i(vload_n)"}
    for cell in CELLS:
        name = cell.name.lower()
        vectors |= {f"gp_{name}": f"v(gp_{name})", f"gn_{name}": f"v(gn_{name})",
                    f"p_{name}": f"i(v.xcore.vsense_p_{name})", f"n_{name}": f"i(v.xcore.vsense_n_{name})"}
    # Newton from nothing never finds this deck's operating point, and gmin stepping always does: skipping the
    # first attempt took a third off the operating point's iterations at slow, seed 1. KLU at its default pivot
    # threshold stopped on a singular matrix at a driver's output; at 0.1, as in the function deck, it took 15 %
    # off the run with the same time points and every vector within 10 nV or 5 pA.
    lines += [".control", "set num_threads=1",
              f"option method=gear reltol=1e-4 klu pivrel=0.1 noopiter temp={temp:g}",
              "set wr_singlescale", f"save {' '.join(vectors.values())}", f"tran 2p {STOP:g} 0 {LONGEST_STEP:g}",
              f"wrdata edges.txt {' '.join(vectors.values())}", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(vectors)


def run_edges(selection):
    text, names = edge_deck(selection)
    run, process = start(text, "edges")
    code = process.wait()
    log = (run / "deck.log").read_text()
    if code != 0 or "Error" in log or "error:" in log:
        sys.exit(f"ngspice failed in {run}; see {run / 'deck.log'}")
    # a failed operating point falls back to a transient one, which would start the drivers anywhere
    if "transient op" in log.lower():
        sys.exit(f"ngspice found no true operating point in {run}")
    waves = read_edges(run / "edges.txt", names)
    for edge in EDGES:
        time = waves["time"][(waves["time"] >= edge + FINE[0]) & (waves["time"] <= edge + FINE[1])]
        longest = float(numpy.max(numpy.diff(time))) if len(time) > 1 else FINE[1] - FINE[0]
        if longest > FINE_STEP * 1.001:
            sys.exit(f"the edge transient took a {longest * 1e12:.1f} ps step in its fine window at {edge * 1e9:g} ns")
    return waves


def read_edges(path, names):
    """The written vectors of the edge transient by name, time first."""
    if not path.exists():
        sys.exit(f"no output {path}")
    try:
        table = numpy.array([[float(word) for word in row.split()] for row in path.read_text().splitlines()
                             if row.strip()])
    except ValueError:
        sys.exit(f"{path}: unreadable")
    if table.ndim != 2 or table.shape[1] != 1 + len(names) or len(table) < 100:
        sys.exit(f"{path}: {table.shape} values, expected time and {len(names)} vectors at 100 points or more")
    return {name: table[:, index] for index, name in enumerate(["time"] + names)}


def run_model(parameters, selection, codes, name):
    """The model's averaged outputs over every update after the first WARM of codes: differential and IOUTP."""
    folder_path = os.path.join(folder, "model")
    codes_path = os.path.join(folder_path, f"{name}_codes.txt")
    output = os.path.join(folder_path, f"{name}.txt")
    with open(codes_path, "w") as file:
        file.write("".join(f"{code}\n" for code in codes))
    bits = "".join(str(bit) for bit in reversed(selection))
    command = ["vvp", "-n", os.path.join(folder_path, "bench.vvp"), f"+dac_parameters={parameters}",
               f"+codes={codes_path}", f"+output={output}", f"+selection={bits}", f"+points={POINTS}",
               f"+warm={WARM}"]
    run = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder_path, f"{name}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or "error" in (run.stdout + run.stderr).lower():
        sys.exit(f"the model failed on {name}; see {folder_path}/{name}.log")
    try:
        return read_waveform(output, (len(codes) - WARM) * POINTS, 2)
    except ValueError as error:
        sys.exit(f"the model's {name} waveform: {error}")


def compile_model():
    folder_path = os.path.join(folder, "model")
    os.makedirs(folder_path, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", os.path.join(folder_path, "bench.vvp"), str(ROOT / "model" / "dac.sv"),
               str(ROOT / "benches" / "model_bench.sv")]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit("iverilog failed on the model:\n" + run.stdout + run.stderr)


# selection from the tester's readings at 27 C and 1.2 V, as on a tester
trim_readings, result = trim_die()
selection = result.selection

# Cell sweeps of the trimmed die at the run's conditions. Their guard points read each trimmed cell in test mode
# there, to which each cell's units and fixed group from the trim readings are scaled.
sweeps, guards = cell_sweeps(trim_readings, result, {"trimmed": (selection, temp)}, vdd)
to_p, to_n, load = sweeps["trimmed"]
try:
    units, fixed = scaled_units(*unit_currents(trim_readings), selection, guards["trimmed"])
except ValueError as error:
    sys.exit(f"the units at the run's conditions: {error}")
transistors = transfer_curve(SWEEP, to_p, to_n, load)
conductance = [-slope(SWEEP, cell, FIT_VOLTS) for cell in to_p]
resistance = 1 / slope(SWEEP, load, FIT_VOLTS)

try:
    edges = driver_edges(run_edges(selection), EDGES, WINDOW)
except ValueError as error:
    sys.exit(f"the edge transient: {error}")
rise, fall = edges[0]["cells"], edges[1]["cells"]
capacitance = sum(edge["capacitance"] for edge in edges) / 2

# both edges' charges, into the output that a cell switches to and into the one it leaves
charge_on = [(a["charge_p"] + b["charge_n"]) / 2 for a, b in zip(rise, fall)]
charge_off = [(a["charge_n"] + b["charge_p"]) / 2 for a, b in zip(rise, fall)]

parameters = os.path.join(folder, "dac_parameters.txt")
with open(parameters, "w") as file:
    lines = [f"unit {bit} {value!r}" for bit, value in enumerate(units)]
    lines += [f"fixed {index} {value!r}" for index, value in enumerate(fixed)]
    lines += [f"conductance {index} {value!r}" for index, value in enumerate(conductance)]
    lines += [f"delay_p {index} {cell['instant']!r}" for index, cell in enumerate(rise)]
    lines += [f"delay_n {index} {cell['instant']!r}" for index, cell in enumerate(fall)]
    lines += [f"charge_on {index} {value!r}" for index, value in enumerate(charge_on)]
    lines += [f"charge_off {index} {value!r}" for index, value in enumerate(charge_off)]
    lines += [f"reference_volts 0 {TEST_VOLTS!r}", f"test_volts 0 {TEST_VOLTS!r}",
              f"resistance_p 0 {resistance!r}", f"resistance_n 0 {resistance!r}",
              f"capacitance_p 0 {capacitance!r}", f"capacitance_n 0 {capacitance!r}",
              f"step 0 {PERIOD / POINTS!r}"]
    file.write("\n".join(lines) + "\n")

with open(os.path.join(folder, "selection.txt"), "w") as file:
    file.write("".join(str(bit) for bit in reversed(selection)) + "\n")

compile_model()

# static curve: each code held one update, read over the last sixteenth of it
ramp = run_model(parameters, selection, [0] * WARM + list(range(256)), "ramp")[1]
model_curve = [ramp[code * POINTS + POINTS - 1] / resistance for code in range(256)]
agreement, agreement_code = inl_agreement(model_curve, transistors)

sine = [min(255, max(0, round(127.5 + 127.5 * math.sin(2 * math.pi * CYCLES * n / UPDATES)))) for n in range(UPDATES)]
differential = run_model(parameters, selection, sine[-WARM:] + sine, "sine")[0]
sfdr, spur_bin = sfdr_dbc(differential, CYCLES, LAST_BIN)
largest = spurs(differential, CYCLES, LAST_BIN, 4)

mean_unit = sum(guards["trimmed"]) / 255

print(f"sfdr_dbc = {sfdr:.3f}")
print(f"sfdr_spur_mhz = {spur_bin / (UPDATES * PERIOD) / 1e6:.4f}")
print("spurs: " + ", ".join(f"{index / (UPDATES * PERIOD) / 1e6:.3f} MHz {level:.1f} dBc" for index, level in largest))
print(f"inl_agreement_lsb = {agreement:.5f}")
print(f"inl_agreement_code = {agreement_code}")
print("skew_ps is the spread of the drivers' gate crossings (gp = gn) after the falling CLK edge, worst edge")
print(f"skew_ps = {spread(edges, 'gates') * 1e12:.3f}")
print(f"current_skew_ps = {spread(edges, 'instant') * 1e12:.3f}")
print(f"delay_ps = {sum(cell['instant'] for cell in rise + fall) / len(rise + fall) * 1e12:.2f}")
print(f"edge_charge_fc = {sum(charge_on) * 1e15:.3f}")
print(f"edge_dip_mv = {edges[0]['dip'] * 1e3:.3f}")
# the model lands each edge's charge at once, so its dip is the whole charge on the output capacitance
print(f"model_edge_dip_mv = {-sum(charge_on) / capacitance * 1e3:.3f}")
print(f"unit_mean_ua = {mean_unit * 1e6:.5f}")
print(f"load_ohms = {resistance:.2f}")
print(f"output_pf = {capacitance * 1e12:.4f}")
print(f"conductance_ns_per_unit = {max(g / cell.weight for g, cell in zip(conductance, CELLS)) * 1e9:.4f}")
