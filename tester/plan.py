from dataclasses import dataclass
from itertools import combinations

SELECT_BITS = 150
ALL_CELLS = 31


@dataclass(frozen=True)
class Cell:
    name: str
    address: int
    weight: int
    fixed: int
    first_bit: int
    spares: int

    @property
    def bits(self):
        return range(self.first_bit, self.first_bit + self.spares)

    @property
    def enabled(self):
        return self.spares // 2

    @property
    def default_units(self):
        return tuple(range(self.enabled))

    @property
    def binary(self):
        return self.fixed == 0


def _cells():
    cells = []
    first = 0
    for index in range(4):
        weight = 1 << index
        cells.append(Cell(f"B{index}", index, weight, 0, first, 2 * weight))
        first += 2 * weight
    for k in range(1, 16):
        cells.append(Cell(f"U{k}", 3 + k, 16, 12, first, 8))
        first += 8
    assert first == SELECT_BITS
    return tuple(cells)


CELLS = _cells()
CELL = {cell.name: cell for cell in CELLS}


def default_selection():
    bits = [0] * SELECT_BITS
    for cell in CELLS:
        for unit in cell.default_units:
            bits[cell.first_bit + unit] = 1
    return tuple(bits)


def with_units(selection, cell, units):
    bits = list(selection)
    for unit in range(cell.spares):
        bits[cell.first_bit + unit] = 1 if unit in units else 0
    return tuple(bits)


def cell_units(selection, cell):
    return tuple(unit for unit in range(cell.spares) if selection[cell.first_bit + unit])


def selection_string(selection):
    """Bit string with sel149 first, as in a Verilog literal for sel[149:0]."""
    if len(selection) != SELECT_BITS or any(bit not in (0, 1) for bit in selection):
        raise ValueError(f"selection must be {SELECT_BITS} bits of 0 or 1")
    return "".join(str(bit) for bit in reversed(selection))


def parse_selection(text):
    text = text.strip()
    if len(text) != SELECT_BITS or set(text) - {"0", "1"}:
        raise ValueError(f"selection string must be {SELECT_BITS} characters of 0 or 1, sel149 first")
    return tuple(int(bit) for bit in reversed(text))


def subset_name(cell, units):
    return f"{cell.name}:{{{'+'.join(str(unit) for unit in units)}}}"


def base_name(cell):
    return f"{cell.name}:S"


def toggle_name(cell, unit):
    return f"{cell.name}:toggle{unit}"


def unit_name(cell, unit):
    return f"{cell.name}:{unit}"


def direct(cell):
    return cell.name in ("B0", "B1")


@dataclass(frozen=True)
class Reading:
    name: str
    address: int
    selection: tuple


def reading_plan():
    """The 170 test-mode readings in measuring order; selection[i] is sel[i]."""
    s = default_selection()
    plan = [Reading("full", ALL_CELLS, s)]
    for cell in CELLS:
        if direct(cell):
            for units in combinations(range(cell.spares), cell.enabled):
                plan.append(Reading(subset_name(cell, units), cell.address, with_units(s, cell, units)))
            continue
        plan.append(Reading(base_name(cell), cell.address, s))
        for unit in range(cell.spares):
            bits = list(s)
            bits[cell.first_bit + unit] ^= 1
            plan.append(Reading(toggle_name(cell, unit), cell.address, tuple(bits)))
    return plan


PLAN_NAMES = tuple(reading.name for reading in reading_plan())
