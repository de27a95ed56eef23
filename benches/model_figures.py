from itertools import combinations

import numpy

from tester import CELLS, unit_readings
from tester.plan import SELECT_BITS, base_name, direct, subset_name

# grid of the edge integrals
GRID = 20001


def crossing(time, values, level, start, stop, rising):
    """First time in start..stop where values cross level in the given direction, interpolated."""
    for index in numpy.nonzero((time >= start) & (time <= stop))[0][:-1]:
        a, b = values[index] - level, values[index + 1] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return float(time[index] + (time[index + 1] - time[index]) * a / (a - b))
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} between {start:g} and {stop:g} s")


def value_at(time, values, at):
    return float(numpy.interp(at, time, values))


def edge_charge(time, current, instant, start, stop):
    """Charge that a cell's current carries beyond a clean step at its switching instant, over start..stop."""
    before, after = value_at(time, current, start), value_at(time, current, stop)
    grid = numpy.linspace(start, stop, GRID)
    step = numpy.where(grid < instant, before, after)
    return float(numpy.trapezoid(numpy.interp(grid, time, current) - step, grid))


def driver_edges(waves, edges, window):
    """Switching instants, delays and edge charges of every cell at both full-scale edges: the code goes to 255
    through the falling CLK edge near edges[0] and back to 0 through the one near edges[1]; window is the span
    around each CLK crossing that the charges and the output capacitance are taken over."""
    names = ["time", "clock", "ioutp", "load_p"] + [f"{kind}_{cell.name.lower()}" for cell in CELLS
                                                     for kind in ("gp", "gn", "p", "n")]
    missing = [name for name in names if name not in waves]
    if missing:
        raise ValueError(f"edge vectors missing: {', '.join(missing)}")
    time = waves["time"]
    for name, values in waves.items():
        if len(values) != len(time) or not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"edge vector {name}: {len(values)} points, not {len(time)} finite ones")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("edge vectors: time runs backwards")
    if len(edges) != 2:
        raise ValueError(f"expected the rising and the falling full-scale edge, got {len(edges)} edges")
    clock_high = float(numpy.max(waves["clock"]))
    found = []
    for index, nominal in enumerate(edges):
        clock = crossing(time, waves["clock"], clock_high / 2, nominal - 0.1e-9, nominal + 0.5e-9, False)
        start, stop = clock + window[0], clock + window[1]
        to_p = index == 0
        cells = []
        for cell in CELLS:
            name = cell.name.lower()
            gp, gn = waves[f"gp_{name}"], waves[f"gn_{name}"]
            gates = crossing(time, gp - gn, 0.0, clock, stop, not to_p)
            p, n = waves[f"p_{name}"], waves[f"n_{name}"]
            middles = []
            for current in (p, n):
                before, after = value_at(time, current, start), value_at(time, current, stop)
                middles.append(crossing(time, current, (before + after) / 2, clock, stop, after > before))
            instant = sum(middles) / 2
            cells.append({"gates": gates - clock, "instant": instant - clock,
                          "charge_p": edge_charge(time, p, instant, start, stop),
                          "charge_n": edge_charge(time, n, instant, start, stop)})
        total = sum(waves[f"p_{cell.name.lower()}"] for cell in CELLS)
        swing = value_at(time, waves["ioutp"], stop) - value_at(time, waves["ioutp"], start)
        grid = numpy.linspace(start, stop, GRID)
        stored = float(numpy.trapezoid(numpy.interp(grid, time, total - waves["load_p"]), grid))
        # the edge's dip below IOUTP's level before it, in the first nanosecond
        span = (time >= clock) & (time <= clock + 1e-9)
        level = value_at(time, waves["ioutp"], clock)
        dip = level - float(numpy.min(waves["ioutp"][span])) if to_p else 0.0
        found.append({"cells": cells, "capacitance": stored / swing, "dip": dip})
    return found


def spread(edges, key):
    """Largest spread over the cells of one edge's key ("gates" or "instant"), over the edges."""
    if not edges or any(len(edge["cells"]) != len(CELLS) for edge in edges):
        raise ValueError(f"every edge needs the {len(CELLS)} cells")
    return max(max(cell[key] for cell in edge["cells"]) - min(cell[key] for cell in edge["cells"])
               for edge in edges)


def unit_currents(readings):
    """Each selectable unit's current and each cell's fixed group sum at reference conditions, from one pass of the
    tester's readings; a unit reading falls short of its unit, so each binary group's base reading is shared out."""
    units = [0.0] * SELECT_BITS
    fixed = [0.0] * len(CELLS)
    toggled = unit_readings(readings)
    for index, cell in enumerate(CELLS):
        bits = list(cell.bits)
        if direct(cell):
            subsets = list(combinations(range(cell.spares), cell.enabled))
            matrix = numpy.array([[1.0 if unit in subset else 0.0 for unit in range(cell.spares)]
                                  for subset in subsets])
            values = numpy.array([readings[subset_name(cell, subset)] for subset in subsets])
            solved = numpy.linalg.lstsq(matrix, values, rcond=None)[0]
            for unit, bit in enumerate(bits):
                units[bit] = float(solved[unit])
            continue
        spare = [toggled[f"{cell.name}:{unit}"] for unit in range(cell.spares)]
        base = readings[base_name(cell)]
        short = base - sum(spare[unit] for unit in cell.default_units)
        for unit, bit in enumerate(bits):
            units[bit] = spare[unit] + (short / cell.enabled if cell.binary else 0.0)
        if not cell.binary:
            fixed[index] = short
    return units, fixed


def scaled_units(units, fixed, selection, readings):
    """Units and fixed groups of unit_currents, each cell's scaled by one ratio so that its fixed group and enabled
    units add up to its reading in readings, one a cell in the order of CELLS."""
    if len(readings) != len(CELLS):
        raise ValueError(f"{len(readings)} cell readings, expected {len(CELLS)}")
    if len(units) != SELECT_BITS or len(fixed) != len(CELLS) or len(selection) != SELECT_BITS:
        raise ValueError(f"expected {SELECT_BITS} units and selection bits and {len(CELLS)} fixed groups")
    units, fixed = list(units), list(fixed)
    for index, (cell, reading) in enumerate(zip(CELLS, readings)):
        current = fixed[index] + sum(units[bit] for bit in cell.bits if selection[bit])
        if not (numpy.isfinite(reading) and numpy.isfinite(current) and reading > 0 and current > 0):
            raise ValueError(f"{cell.name}: reading {reading!r} against {current!r} from its units")
        ratio = reading / current
        for bit in cell.bits:
            units[bit] *= ratio
        fixed[index] *= ratio
    return units, fixed


def slope(volts, values, fit_volts):
    """Slope of the straight line fitted to values at the volts up to fit_volts."""
    if len(volts) != len(values):
        raise ValueError(f"{len(values)} values at {len(volts)} voltages")
    chosen = [(v, value) for v, value in zip(volts, values) if v <= fit_volts + 1e-9]
    if len(chosen) < 2 or not numpy.all(numpy.isfinite(chosen)):
        raise ValueError(f"{len(chosen)} points up to {fit_volts:g} V, at least 2 finite ones needed")
    return float(numpy.polyfit([v for v, _ in chosen], [value for _, value in chosen], 1)[0])
