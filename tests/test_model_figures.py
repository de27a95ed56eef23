import ast
import math
import sys
from itertools import combinations
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model_figures import crossing, driver_edges, edge_charge, slope, spread, unit_currents  # noqa: E402
from tester import CELLS, PLAN_NAMES  # noqa: E402
from tester.plan import base_name, direct, subset_name, toggle_name  # noqa: E402

PS = 1e-12
NS = 1e-9
# approx allows 1e-12 absolute by default, so charges compare in fC and currents in uA
FC = 1e15
UA = 1e6
UNIT = 2e-6
EDGES = (1.5 * NS, 6.5 * NS)
TIME = numpy.arange(0, 10501) * PS
VDD = 1.2
# clock crossings of VDD / 2 in the middle of each 0.2 ns fall
CLOCKS = (1.6 * NS, 6.6 * NS)
RAMP = 40 * PS
OUTPUT_PF = 2.25
SWING = 0.2
DIP = 0.004


def bench_constant(name):
    """A constant of the model bench, read from its source, as importing the bench runs it."""
    for node in ast.parse((ROOT / "benches" / "model.py").read_text()).body:
        if isinstance(node, ast.Assign) and [getattr(target, "id", None) for target in node.targets] == [name]:
            return ast.literal_eval(node.value)
    raise LookupError(f"benches/model.py sets no {name}")


WINDOW = bench_constant("WINDOW")


def pwl(points):
    return numpy.interp(TIME, [t for t, _ in points], [v for _, v in points])


def triangle(centre, width, area):
    """A triangle of the given area and base width."""
    height = 2 * area / width
    return pwl([(0, 0), (centre - width / 2, 0), (centre, height), (centre + width / 2, 0), (TIME[-1], 0)])


def cell_timing(index):
    """Gate crossing and switching instant of cell index after each clock crossing, how far IOUTP's current
    passes its midpoint before the instant and IOUTN's after it, the extra charge that lands on each output after
    the instant and the charge that moves in each output 0.3 ns before the clock crossing: each cell its own, the
    rising and falling edges apart."""
    gates = ((40 + index) * PS, (90 - 2 * index) * PS)
    instants = ((100 + 3 * index) * PS, (150 - index) * PS)
    apart = (5 + index) * PS
    extra_p = ((1 + 0.1 * index) / FC, (-0.5 - 0.05 * index) / FC)
    extra_n = ((-0.3 - 0.02 * index) / FC, (0.7 + 0.03 * index) / FC)
    before_p = ((0.4 + 0.02 * index) / FC, (-0.25 - 0.01 * index) / FC)
    before_n = ((-0.2 - 0.03 * index) / FC, (0.35 + 0.02 * index) / FC)
    return gates, instants, apart, extra_p, extra_n, before_p, before_n


def charges(index):
    """Each output's charge beyond a clean step at the instant: an early rise of IOUTP's current and a late fall
    of IOUTN's each add the cell's current over their distance from the instant, and take it away at the
    falling edge; the charge before the clock crossing counts too."""
    _, _, apart, extra_p, extra_n, before_p, before_n = cell_timing(index)
    moved = CELLS[index].weight * UNIT * apart
    return ((before_p[0] + extra_p[0] + moved, before_p[1] + extra_p[1] - moved),
            (before_n[0] + extra_n[0] + moved, before_n[1] + extra_n[1] - moved))


def waves():
    """Both full-scale edges: gp - gn falls through zero at the rising edge and rises at the falling one, each
    cell's currents swap around its instant with a linear ramp centred there, and extra charge lands after it and
    0.3 ns before the clock crossing, where the drivers' transistors move before CLK reaches mid-swing."""
    result = {"time": TIME}
    result["clock"] = pwl([(0, 0), (0.2 * NS, 0), (0.4 * NS, VDD), (1.5 * NS, VDD), (1.7 * NS, 0), (5.5 * NS, 0),
                           (5.7 * NS, VDD), (6.5 * NS, VDD), (6.7 * NS, 0), (TIME[-1], 0)])
    total = numpy.zeros_like(TIME)
    for index, cell in enumerate(CELLS):
        name = cell.name.lower()
        gates, instants, apart, extra_p, extra_n, before_p, before_n = cell_timing(index)
        rise, fall = CLOCKS[0] + gates[0], CLOCKS[1] + gates[1]
        result[f"gp_{name}"] = pwl([(0, VDD), (rise - 20 * PS, VDD), (rise + 20 * PS, 0), (fall - 20 * PS, 0),
                                    (fall + 20 * PS, VDD), (TIME[-1], VDD)])
        result[f"gn_{name}"] = numpy.full_like(TIME, VDD / 2)
        current = cell.weight * UNIT
        on, off = CLOCKS[0] + instants[0], CLOCKS[1] + instants[1]
        early, late = [pwl([(0, 0), (on + shift - RAMP / 2, 0), (on + shift + RAMP / 2, current),
                            (off + shift - RAMP / 2, current), (off + shift + RAMP / 2, 0), (TIME[-1], 0)])
                       for shift in (-apart, apart)]
        centres = (on + 0.3 * NS, off + 0.3 * NS, CLOCKS[0] - 0.3 * NS, CLOCKS[1] - 0.3 * NS)
        triangles_p = zip(centres, extra_p + before_p)
        triangles_n = zip(centres, extra_n + before_n)
        result[f"p_{name}"] = early + sum(triangle(centre, 0.2 * NS, charge) for centre, charge in triangles_p)
        result[f"n_{name}"] = current - late + sum(triangle(centre, 0.2 * NS, charge) for centre, charge in triangles_n)
        total = total + result[f"p_{name}"]
    # IOUTP dips right after the rising edge, then climbs to full scale, and falls after the falling edge
    first, second = CLOCKS
    ioutp = pwl([(0, 0), (first + 0.15 * NS, 0), (first + 0.2 * NS, -DIP), (first + 0.25 * NS, 0),
                 (first + 0.3 * NS, 0), (first + 1.3 * NS, SWING), (second + 0.3 * NS, SWING),
                 (second + 1.3 * NS, 0), (TIME[-1], 0)])
    result["ioutp"] = ioutp
    # what the output capacitance does not take flows into the load
    result["load_p"] = total - OUTPUT_PF * 1e-12 * numpy.gradient(ioutp, TIME)
    return result


def test_crossing_of_a_line():
    time = numpy.linspace(0, 10, 101)
    assert crossing(time, 2 * time, 5.0, 0, 10, True) == pytest.approx(2.5, abs=1e-12)
    assert crossing(time, -2 * time, -5.0, 0, 10, False) == pytest.approx(2.5, abs=1e-12)


def test_crossing_takes_the_direction_and_the_window():
    time = numpy.linspace(0, 10, 1001)
    # falls through zero at 2, rises through it at 6
    values = numpy.abs(time - 4) - 2
    assert crossing(time, values, 0.0, 0, 10, False) == pytest.approx(2.0, abs=1e-9)
    assert crossing(time, values, 0.0, 0, 10, True) == pytest.approx(6.0, abs=1e-9)
    # a sawtooth rising through 0.5 at 0.5, 1.5, 2.5 and on
    saw = time % 1.0
    assert crossing(time, saw, 0.5, 1.0, 10, True) == pytest.approx(1.5, abs=1e-9)
    assert crossing(time, saw, 0.5, 0.0, 10, True) == pytest.approx(0.5, abs=1e-9)


def test_no_crossing_fails():
    time = numpy.linspace(0, 10, 101)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing(time, time, 20.0, 0, 10, True)
    with pytest.raises(ValueError, match="no falling crossing"):
        crossing(time, time, 5.0, 0, 10, False)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing(time, time, 5.0, 6, 10, True)
    with pytest.raises(ValueError):
        crossing(time, numpy.full_like(time, math.nan), 5.0, 0, 10, True)


def test_edge_charge_of_a_clean_step_and_a_glitch():
    centre = 2 * NS
    step = pwl([(0, 0), (centre - RAMP / 2, 0), (centre + RAMP / 2, UNIT), (TIME[-1], UNIT)])
    assert edge_charge(TIME, step, centre, 1 * NS, 5 * NS) * FC == pytest.approx(0, abs=2e-3)
    glitch = step + triangle(3 * NS, 0.2 * NS, 1 / FC)
    assert edge_charge(TIME, glitch, centre, 1 * NS, 5 * NS) * FC == pytest.approx(1, abs=2e-3)
    dent = step - triangle(3 * NS, 0.2 * NS, 0.5 / FC)
    assert edge_charge(TIME, dent, centre, 1 * NS, 5 * NS) * FC == pytest.approx(-0.5, abs=2e-3)


def test_a_late_step_carries_the_missing_charge():
    # rising 100 ps after the instant: the step is short of UNIT for 100 ps
    step = pwl([(0, 0), (2.1 * NS - RAMP / 2, 0), (2.1 * NS + RAMP / 2, UNIT), (TIME[-1], UNIT)])
    assert edge_charge(TIME, step, 2 * NS, 1 * NS, 5 * NS) * FC == pytest.approx(-0.2, abs=2e-3)
    falling = UNIT - step
    assert edge_charge(TIME, falling, 2 * NS, 1 * NS, 5 * NS) * FC == pytest.approx(0.2, abs=2e-3)


def test_driver_edges_known_timing_and_charges():
    found = driver_edges(waves(), EDGES, WINDOW)
    assert len(found) == 2
    for edge, values in enumerate(found):
        for index, cell in enumerate(values["cells"]):
            gates, instants = cell_timing(index)[:2]
            charges_p, charges_n = charges(index)
            assert cell["gates"] / PS == pytest.approx(gates[edge] / PS, abs=0.01)
            assert cell["instant"] / PS == pytest.approx(instants[edge] / PS, abs=0.01)
            assert cell["charge_p"] * FC == pytest.approx(charges_p[edge] * FC, abs=0.01)
            assert cell["charge_n"] * FC == pytest.approx(charges_n[edge] * FC, abs=0.01)
        assert values["capacitance"] * 1e12 == pytest.approx(OUTPUT_PF, rel=1e-3)
    assert found[0]["dip"] * 1e3 == pytest.approx(DIP * 1e3, rel=1e-6)
    assert found[1]["dip"] == 0.0


def test_driver_edges_missing_or_garbled_vectors_fail():
    broken = waves()
    del broken["p_u8"]
    with pytest.raises(ValueError, match="missing: p_u8"):
        driver_edges(broken, EDGES, WINDOW)
    broken = waves()
    broken["n_b2"] = broken["n_b2"].copy()
    broken["n_b2"][5000] = math.nan
    with pytest.raises(ValueError, match="n_b2"):
        driver_edges(broken, EDGES, WINDOW)
    broken = waves()
    broken["gp_u3"] = numpy.full_like(TIME, VDD)
    with pytest.raises(ValueError, match="no falling crossing"):
        driver_edges(broken, EDGES, WINDOW)
    broken = waves()
    broken["load_p"] = broken["load_p"][:-1]
    with pytest.raises(ValueError, match="load_p"):
        driver_edges(broken, EDGES, WINDOW)
    with pytest.raises(ValueError, match="2 edges|1 edges"):
        driver_edges(waves(), EDGES[:1], WINDOW)


def edges_with(first, second, key="gates"):
    """Two edges whose cells carry the given values of key, the rest at 50 ps."""
    def cells(values):
        listed = [{key: 50 * PS} for _ in CELLS]
        for index, value in values.items():
            listed[index][key] = value * PS
        return {"cells": listed}
    return [cells(first), cells(second)]


@pytest.mark.parametrize("first, second, worst", [
    ({0: 20, 18: 80}, {3: 45, 7: 55}, 60),
    ({3: 45, 7: 55}, {0: 20, 18: 80}, 60),
    ({0: 80, 18: 20}, {3: 55, 7: 45}, 60),
    ({3: 55, 7: 45}, {0: 80, 18: 20}, 60),
    ({5: 50}, {9: 90, 10: 10}, 80),
])
def test_spread_takes_the_worst_edge_in_either_order(first, second, worst):
    assert spread(edges_with(first, second), "gates") / PS == pytest.approx(worst, abs=1e-6)
    assert spread(edges_with(first, second, "instant"), "instant") / PS == pytest.approx(worst, abs=1e-6)


def test_spread_of_too_few_cells_fails():
    edges = edges_with({}, {})
    edges[1]["cells"].pop()
    with pytest.raises(ValueError, match="19 cells"):
        spread(edges, "gates")
    with pytest.raises(ValueError, match="19 cells"):
        spread([], "gates")
    with pytest.raises(KeyError):
        spread(edges_with({}, {}), "instant")


def die(short=1.0):
    """Unit currents, each distinct, fixed groups of about 12 units, and the 170 readings that they give; a
    toggle reading of a non-direct cell is short times its unit."""
    units = [UNIT * (1 + 0.01 * ((bit * 37) % 11 - 5) + 1e-4 * bit) for bit in range(150)]
    fixed = [0.0 if cell.binary else 12 * UNIT * (1 + 0.003 * index) for index, cell in enumerate(CELLS)]
    readings = {"full": 255 * UNIT}
    for index, cell in enumerate(CELLS):
        bits = list(cell.bits)
        if direct(cell):
            for subset in combinations(range(cell.spares), cell.enabled):
                readings[subset_name(cell, subset)] = sum(units[bits[unit]] for unit in subset)
            continue
        base = fixed[index] + sum(units[bits[unit]] for unit in cell.default_units)
        readings[base_name(cell)] = base
        for unit in range(cell.spares):
            change = short * units[bits[unit]]
            readings[toggle_name(cell, unit)] = base - change if unit in cell.default_units else base + change
    assert set(readings) == set(PLAN_NAMES)
    return units, fixed, readings


def test_unit_currents_known_die():
    units, fixed, readings = die()
    found_units, found_fixed = unit_currents(readings)
    assert [value * UA for value in found_units] == pytest.approx([value * UA for value in units], rel=1e-9)
    assert [value * UA for value in found_fixed] == pytest.approx([value * UA for value in fixed], rel=1e-9)


def test_short_readings_go_to_the_binary_units_and_the_unary_fixed_group():
    units, fixed, readings = die(short=0.9)
    found_units, found_fixed = unit_currents(readings)
    for index, cell in enumerate(CELLS):
        bits = list(cell.bits)
        if direct(cell):
            expected = [units[bit] * UA for bit in bits]
            assert [found_units[bit] * UA for bit in bits] == pytest.approx(expected, rel=1e-9)
            continue
        missing = 0.1 * sum(units[bits[unit]] for unit in cell.default_units)
        if cell.binary:
            # the shortfall of the enabled half is shared out over every unit
            expected = [(0.9 * units[bit] + missing / cell.enabled) * UA for bit in bits]
            assert found_fixed[index] == 0.0
        else:
            expected = [0.9 * units[bit] * UA for bit in bits]
            assert found_fixed[index] * UA == pytest.approx((fixed[index] + missing) * UA, rel=1e-9)
        assert [found_units[bit] * UA for bit in bits] == pytest.approx(expected, rel=1e-9)


def test_short_readings_of_equal_binary_units_give_them_back():
    readings = die()[2]
    cell = next(cell for cell in CELLS if cell.name == "B2")
    readings[base_name(cell)] = 4 * UNIT
    for unit in range(cell.spares):
        readings[toggle_name(cell, unit)] = 4 * UNIT + (-0.9 if unit in cell.default_units else 0.9) * UNIT
    found = unit_currents(readings)[0]
    assert [found[bit] * UA for bit in cell.bits] == pytest.approx([UNIT * UA] * cell.spares, rel=1e-9)


@pytest.mark.parametrize("name, value, message", [
    ("U7:toggle3", None, "missing"),
    ("B1:{0+2}", None, "missing"),
    ("U2:S", math.nan, "not finite"),
    ("B3:toggle9", "2e-6", "not a number"),
])
def test_unit_currents_missing_or_garbled_reading_fails(name, value, message):
    readings = die()[2]
    if value is None:
        del readings[name]
    else:
        readings[name] = value
    with pytest.raises(ValueError, match=message):
        unit_currents(readings)


VOLTS = [step / 100 for step in range(26)]


def test_slope_of_a_known_line_up_to_the_fit_voltage():
    # beyond 0.22 V the values bend away, which the fit must leave out
    values = [3e-6 - 2e-6 * v + (1e-6 * (v - 0.22) if v > 0.225 else 0.0) for v in VOLTS]
    assert slope(VOLTS, values, 0.22) * UA == pytest.approx(-2, rel=1e-9)
    assert slope(VOLTS, [v / 400 for v in VOLTS], 0.22) == pytest.approx(1 / 400, rel=1e-9)


def test_slope_of_too_few_or_garbled_points_fails():
    with pytest.raises(ValueError, match="at least 2"):
        slope(VOLTS, VOLTS, 0.0)
    with pytest.raises(ValueError, match="values at"):
        slope(VOLTS, VOLTS[:-1], 0.22)
    with pytest.raises(ValueError, match="finite"):
        slope(VOLTS, VOLTS[:5] + [math.nan] + VOLTS[6:], 0.22)
