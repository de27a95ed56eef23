from random import Random
from dataclasses import dataclass

from .plan import ALL_CELLS, CELLS, cell_units, reading_plan


@dataclass
class Die:
    """A model die: currents in A of each cell's selectable units and of its fixed units.

    Unit currents are those at the cell's default count of enabled units. Each unit enabled
    beyond that count takes `loading` from the others, and each one short of it gives
    `loading` back, so a toggle reading falls `loading` short of its unit.
    """

    units: dict
    fixed: dict
    loading: float = 0.0

    @classmethod
    def flat(cls, unit_a=2e-6, loading=0.0):
        units = {cell.name: [unit_a] * cell.spares for cell in CELLS}
        fixed = {cell.name: cell.fixed * unit_a for cell in CELLS}
        return cls(units, fixed, loading)

    @classmethod
    def random(cls, seed, unit_a=2e-6, sigma=0.01, loading=0.0):
        draw = Random(seed)
        units = {cell.name: [unit_a * (1 + draw.gauss(0, sigma)) for _ in range(cell.spares)] for cell in CELLS}
        fixed = {cell.name: sum(unit_a * (1 + draw.gauss(0, sigma)) for _ in range(cell.fixed)) for cell in CELLS}
        return cls(units, fixed, loading)

    def cell_current(self, cell, units):
        enabled = self.units[cell.name]
        return self.fixed[cell.name] + sum(enabled[unit] for unit in units) - self.loading * (len(units) - cell.enabled)

    def current(self, address, selection):
        cells = [cell for cell in CELLS if address in (cell.address, ALL_CELLS)]
        if not cells:
            raise ValueError(f"no cell at address {address}")
        return sum(self.cell_current(cell, cell_units(selection, cell)) for cell in cells)

    def readings(self):
        return {reading.name: self.current(reading.address, reading.selection) for reading in reading_plan()}

    def transfer(self, selection):
        """Normal-mode currents for codes 0..255: binary bits drive B0..B3, the upper nibble is a thermometer over U1..U15."""
        binary = [self.current(cell.address, selection) for cell in CELLS[:4]]
        unary = [self.current(cell.address, selection) for cell in CELLS[4:]]
        return [sum(binary[bit] for bit in range(4) if code >> bit & 1) + sum(unary[:code >> 4]) for code in range(256)]
