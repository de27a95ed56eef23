import os
import sys

from static_deck import code_order, simulate, state
from tester import CELLS, default_selection, endpoint_inl, inl_drift, reading_plan, trim, trim_reach, worst_inl
from tester.plan import ALL_CELLS, base_name, direct as read_directly, subset_name
from transfer import reading_error, transfer_curve

# the tester trims every die at 27 C and 1.2 V, whatever the corner's supply and temperature
TRIM_VOLTS = 1.2
TRIM_TEMP = 27
HOT = 105
COLD = -40
TEMPS = (COLD, TRIM_TEMP, HOT)

# Output voltages of the cell sweeps: full scale sits between 0.19 and 0.22 V at every corner.
SWEEP = [step / 100 for step in range(26)]
# each load resistor's design value, for where IOUTN sits
LOAD_OHMS = 400
GUARD_VOLTS = 0.1
# Address 19 names no cell, so every cell parks and IOUT_TEST carries only the leakage of the off test switches,
# 0.17% of a unit at tt and 105 C; it is taken off each reading.
NO_CELL = 19
# another die (another instance order) misses by about 10% of a unit
GUARD_UNITS = 0.01

def readings_at(supply, temp):
    """The tester's 170 test-mode readings by name at one supply and temperature."""
    plan = reading_plan()
    # Every cell onto IOUT_TEST at once is a step that Newton takes far better from the last cell's reading than
    # from the first reading to the next, so the deck measures it last.
    order = sorted(plan, key=lambda reading: reading.address == ALL_CELLS)
    points = [state(supply, selection=reading.selection, address=reading.address) for reading in order]
    measured = simulate({"readings": (points, supply, (temp,), f"bectrim readings at {supply:g} V and {temp:g} C")})
    by_name = {reading.name: current[1] for reading, current in zip(order, measured["readings"][temp])}
    return {reading.name: by_name[reading.name] for reading in plan}


def trim_die():
    """The readings at 27 C and 1.2 V and the tester's trim of them."""
    trim_readings = readings_at(TRIM_VOLTS, TRIM_TEMP)
    return trim_readings, trim(trim_readings)


def opposite(volts, mean_unit):
    """IOUTN near where it sits while IOUTP is at volts, so that the off switches leak as they do at that code."""
    return round(max(255 * mean_unit * LOAD_OHMS - volts, 0.0), 4)


def guard_points(selection, supply):
    return [state(supply, selection=selection, address=address, output=(GUARD_VOLTS, GUARD_VOLTS))
            for address in [NO_CELL] + list(range(len(CELLS)))]


def paired(wanted):
    """Names of wanted in pairs of one selection at two temperatures, in order, and the rest alone. A pair is one
    sweep with temperature inside, where each point at the second temperature starts from the first's solution."""
    groups = []
    for name, (selection, temp) in wanted.items():
        last = groups[-1] if groups else []
        if len(last) == 1 and wanted[last[0]][0] == selection and wanted[last[0]][1] != temp:
            last.append(name)
        else:
            groups.append([name])
    return groups


def cell_sweeps(trim_readings, result, wanted, vdd):
    """Each cell's IOUTP current against the IOUTP voltage, steered there and steered away, and the load's current,
    for each (selection, temp) of wanted; no driver flips during a sweep. Also each cell's test-mode reading in the
    same deck, less the leakage with no cell addressed, by name of wanted."""
    count = len(SWEEP)
    # The guard readings of a sweep deck come from that deck, so one deck of the same make first repeats the trim's
    # own readings of each cell at 27 C, 1.2 V and the reset selection: the sweeps run on the die that was trimmed.
    decks = {"die": (guard_points(default_selection(), TRIM_VOLTS), TRIM_VOLTS, (TRIM_TEMP,),
                     "bectrim test-mode readings of the trimmed die again")}
    for names in paired(wanted):
        selection = wanted[names[0]][0]
        temps = tuple(wanted[name][1] for name in names)
        points = guard_points(selection, vdd)
        held = [(volts, opposite(volts, result.mean_unit_a)) for volts in SWEEP]
        # Steered away first, rising, then steered to IOUTP, falling: the drivers keep the code of the test-mode
        # points and flip once, at one held voltage, where a flip of every driver costs the most iterations.
        points += [state(vdd, 0, selection, output=output) for output in held]
        points += [state(vdd, 255, selection, output=output) for output in reversed(held)]
        decks["+".join(names)] = (points, vdd, temps, f"bectrim cell currents against IOUTP, {' and '.join(names)}, "
                                  f"{' and '.join(f'{temp:g}' for temp in temps)} C")
    solved = simulate(decks)
    repeated = [row[1] for row in solved.pop("die")[TRIM_TEMP][1:]]
    solved = {name: solved["+".join(names)][wanted[name][1]] for names in paired(wanted) for name in names}
    first = [trim_readings[subset_name(cell, cell.default_units) if read_directly(cell) else base_name(cell)]
             for cell in CELLS]
    error = max(abs(a - b) for a, b in zip(repeated, first)) / result.mean_unit_a
    if error > GUARD_UNITS:
        sys.exit(f"a cell's test-mode reading is {error * 100:.2f}% of a unit off the trim's own, so the sweeps ran "
                 "on another die")
    print(f"die_reading_error_pct = {error * 100:.5f}")
    sweeps, guards = {}, {}
    worst = 0.0
    for name, rows in solved.items():
        tests = [row[1] - rows[0][1] for row in rows[1:1 + len(CELLS)]]
        steered_n, steered_p = rows[1 + len(CELLS):1 + len(CELLS) + count], rows[1 + len(CELLS) + count:][::-1]
        for row in steered_p + steered_n:
            if abs(sum(row[3:]) - row[0]) > 1e-10:
                sys.exit(f"{name}: the cells' IOUTP currents do not add up to the core's")
        to_p = [[row[3 + index] for row in steered_p] for index in range(len(CELLS))]
        to_n = [[row[3 + index] for row in steered_n] for index in range(len(CELLS))]
        error, cell = reading_error(SWEEP, to_p, tests, sum(tests) / 255, GUARD_VOLTS)
        if error > GUARD_UNITS:
            sys.exit(f"{name}: {CELLS[cell].name} at {GUARD_VOLTS} V is {error * 100:.2f}% of a unit off its test-mode "
                     "reading in the same deck")
        worst = max(worst, error)
        sweeps[name] = (to_p, to_n, [row[2] for row in steered_p])
        guards[name] = tests
    print(f"curve_reading_error_pct = {worst * 100:.5f}")
    return sweeps, guards


def fast_curves(trim_readings, result, wanted, vdd):
    """The IOUTP current at every code, where each code's cell currents meet the load's."""
    sweeps = cell_sweeps(trim_readings, result, wanted, vdd)[0]
    return {name: transfer_curve(SWEEP, *sweep) for name, sweep in sweeps.items()}


def direct_curves(result, wanted, vdd):
    """The codes as one .dc sweep of the whole DAC in an order that flips one driver a step."""
    codes = code_order()

    def curve_of(currents):
        curve = [0.0] * 256
        for code, current in zip(codes, currents):
            curve[code] = current[0]
        return curve

    trimmed = [state(vdd, code, result.selection) for code in codes]
    # Each code is solved hot first, where a driver flip converges in fewer iterations, and then carried to
    # 27 C or -40 C; both decks draw the hot curve, which must agree.
    decks = {"warm": (trimmed, vdd, (HOT, TRIM_TEMP), "bectrim transfer curves, trimmed, 105 C and 27 C"),
             "cold": (trimmed, vdd, (HOT, COLD), "bectrim transfer curves, trimmed, 105 C and -40 C")}
    if "before" in wanted:
        decks["before"] = ([state(vdd, code, default_selection()) for code in codes], vdd, (HOT, TRIM_TEMP),
                           "bectrim transfer curves, reset selection, 105 C and 27 C")
    # a make target, not CI, so its decks run side by side as they did when this was the only curve
    solved = simulate(decks, together=True)
    curves = {f"after_{HOT}": curve_of(solved["warm"][HOT]), f"after_{TRIM_TEMP}": curve_of(solved["warm"][TRIM_TEMP]),
              f"after_{COLD}": curve_of(solved["cold"][COLD])}
    if "before" in solved:
        curves["before"] = curve_of(solved["before"][TRIM_TEMP])
    again = curve_of(solved["cold"][HOT])
    if max(abs(a - b) for a, b in zip(again, curves[f"after_{HOT}"])) > 1e-10:
        sys.exit("the two 105 C curves differ by more than 0.1 nA: the sweep found two operating points")
    return curves


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    method = os.environ.get("BECTRIM_CURVE", "fast")
    if method not in ("fast", "direct"):
        sys.exit("BECTRIM_CURVE is fast or direct")

    trim_readings, result = trim_die()

    # hot first, so that 27 C follows it inside one sweep; the untrimmed curve is for the datasheet, so only tt
    # draws it
    wanted = {f"after_{temp}": (result.selection, temp) for temp in (HOT, TRIM_TEMP, COLD)}
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        wanted["before"] = (default_selection(), TRIM_TEMP)

    if method == "direct":
        curves = direct_curves(result, wanted, vdd)
    else:
        curves = fast_curves(trim_readings, result, wanted, vdd)

    after = {temp: worst_inl(curves[f"after_{temp}"])[0] for temp in TEMPS}
    drift = max(inl_drift(curves[f"after_{temp}"], curves[f"after_{TRIM_TEMP}"])[0] for temp in (COLD, HOT))

    if "before" in curves:
        print(f"inl_before_lsb = {worst_inl(curves['before'])[0]:.5f}")
    print(f"inl_after_m40c_lsb = {after[COLD]:.5f}")
    print(f"inl_after_27c_lsb = {after[TRIM_TEMP]:.5f}")
    print(f"inl_after_105c_lsb = {after[HOT]:.5f}")
    print(f"inl_after_lsb = {max(after.values()):.5f}")
    print(f"inl_drift_lsb = {drift:.5f}")

    # binary cells trimmed high or low show as the same rise over every 16 codes
    inl = endpoint_inl(curves[f"after_{TRIM_TEMP}"])
    rise = sum(inl[16 * group + 15] - inl[16 * group] for group in range(16)) / 16
    print(f"binary_sawtooth_lsb = {abs(rise):.5f}")
    print(f"trim_mean_unit_ua = {result.mean_unit_a * 1e6:.5f}")
    print(f"trim_worst_cell_lsb = {abs(result.worst.error_lsb):.5f}")
    print(f"trim_edge_cells = {sum(cell.at_edge for cell in trim_reach(trim_readings).values())}")

    with open(os.path.join(folder, "curves.csv"), "w") as table:
        names = [name for name in ("before", f"after_{COLD}", f"after_{TRIM_TEMP}", f"after_{HOT}") if name in curves]
        table.write("code," + ",".join(names) + "\n")
        for code in range(256):
            table.write(f"{code}," + ",".join(f"{curves[name][code]:.9e}" for name in names) + "\n")
    with open(os.path.join(folder, "readings.csv"), "w") as table:
        table.write("name,current_a\n")
        table.write("".join(f"{name},{current!r}\n" for name, current in trim_readings.items()))
    with open(os.path.join(folder, "selection.txt"), "w") as selection:
        selection.write("".join(str(bit) for bit in reversed(result.selection)) + "\n")


if __name__ == "__main__":
    main()
