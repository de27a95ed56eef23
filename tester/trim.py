from dataclasses import dataclass
from itertools import combinations

from .plan import CELLS, base_name, default_selection, direct, subset_name, toggle_name, unit_name, with_units
from .values import check_readings

FULL_SCALE = 255

# Subsets whose deviations differ by less than this many mean units are ties, so that
# rounding in the sums cannot reorder estimates that are equal on paper.
TIE = 1e-9


@dataclass(frozen=True)
class CellTrim:
    cell: str
    units: tuple
    estimate_a: float
    target_a: float
    error_lsb: float


@dataclass(frozen=True)
class Trim:
    selection: tuple
    mean_unit_a: float
    cells: dict

    @property
    def worst(self):
        return max(self.cells.values(), key=lambda cell: abs(cell.error_lsb))


def mean_unit(readings):
    return check_readings(readings)["full"] / FULL_SCALE


def unit_readings(readings):
    """Name "cell:unit" -> reading in A of each selectable unit of B2, B3 and the unary cells."""
    readings = check_readings(readings)
    units = {}
    for cell in CELLS:
        if direct(cell):
            continue
        base = readings[base_name(cell)]
        for unit in range(cell.spares):
            toggled = readings[toggle_name(cell, unit)]
            units[unit_name(cell, unit)] = base - toggled if unit in cell.default_units else toggled - base
    return units


def best_subset(spares, enabled, estimate, target, tie=0.0):
    """The subset of `enabled` of range(spares) whose estimate is nearest the target.

    Subsets are tried in itertools.combinations order and a later one wins only if it is
    nearer by more than `tie`, so ties go to the lexicographically first subset; the default
    selection is the first subset of all, so it wins every tie it is part of.
    """
    best = None
    for units in combinations(range(spares), enabled):
        value = estimate(units)
        deviation = abs(value - target)
        if best is None or deviation < best[2] - tie:
            best = (units, value, deviation)
    return best[0], best[1]


def _estimator(cell, readings, units):
    if direct(cell):
        return lambda chosen: readings[subset_name(cell, chosen)]
    base = readings[base_name(cell)]
    default = set(cell.default_units)
    reading = [units[unit_name(cell, unit)] for unit in range(cell.spares)]

    def estimate(chosen):
        added = sum(reading[unit] for unit in chosen if unit not in default)
        dropped = sum(reading[unit] for unit in default if unit not in chosen)
        return base + added - dropped

    return estimate


def trim(readings):
    """Selection nearest each cell's weight in mean units, from the 170 plan readings."""
    readings = check_readings(readings)
    mean = readings["full"] / FULL_SCALE
    units = unit_readings(readings)
    selection = default_selection()
    cells = {}
    for cell in CELLS:
        target = cell.weight * mean
        chosen, estimate = best_subset(cell.spares, cell.enabled, _estimator(cell, readings, units), target, TIE * mean)
        selection = with_units(selection, cell, chosen)
        cells[cell.name] = CellTrim(cell.name, chosen, estimate, target, (estimate - target) / mean)
    return Trim(selection, mean, cells)
