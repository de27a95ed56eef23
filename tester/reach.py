from dataclasses import dataclass
from itertools import combinations

from .plan import CELLS, base_name, unit_name
from .trim import FULL_SCALE, unit_readings
from .values import check_readings


@dataclass(frozen=True)
class Reach:
    cell: str
    fixed_error_lsb: float
    low_lsb: float
    high_lsb: float

    @property
    def half_span_lsb(self):
        """Largest offset from the middle of the span that a choice of spares can correct."""
        return (self.high_lsb - self.low_lsb) / 2

    @property
    def offset_lsb(self):
        """The cell's estimate at the middle of the span, against its target."""
        return (self.high_lsb + self.low_lsb) / 2

    @property
    def at_edge(self):
        return self.low_lsb > 0 or self.high_lsb < 0


def trim_reach(readings):
    """For each unary cell, from the plan readings: the fixed group's error against its count of mean units, and
    the least and largest cell estimate that a choice of spares gives, each against the cell's target, in LSB.

    The fixed group reads as I(S) less the readings of the spares that S enables, so it carries their loading
    error, as the trim's own estimates do. A cell whose target lies outside the span sits at the edge of the trim.
    """
    readings = check_readings(readings)
    mean = readings["full"] / FULL_SCALE
    units = unit_readings(readings)
    reach = {}
    for cell in CELLS:
        if cell.binary:
            continue
        reading = [units[unit_name(cell, unit)] for unit in range(cell.spares)]
        fixed = readings[base_name(cell)] - sum(reading[unit] for unit in cell.default_units)
        sums = [sum(reading[unit] for unit in chosen) for chosen in combinations(range(cell.spares), cell.enabled)]
        target = cell.weight * mean
        reach[cell.name] = Reach(cell.name, (fixed - cell.fixed * mean) / mean,
                                 (fixed + min(sums) - target) / mean, (fixed + max(sums) - target) / mean)
    return reach
