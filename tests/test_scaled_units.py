import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model_figures import scaled_units  # noqa: E402
from tester import CELLS  # noqa: E402
from tester.plan import default_selection, with_units  # noqa: E402

UA = 1e6
UNIT = 2e-6


def die():
    """Distinct units and fixed groups, a selection other than the reset one, and each cell's reading at another
    corner: its own ratio to the trim's current times the trim's current."""
    units = [UNIT * (1 + 0.01 * ((bit * 37) % 11 - 5)) for bit in range(150)]
    fixed = [0.0 if cell.binary else 12 * UNIT * (1 + 0.003 * index) for index, cell in enumerate(CELLS)]
    selection = default_selection()
    for cell in CELLS:
        selection = with_units(selection, cell, tuple(range(1, cell.enabled + 1)))
    ratios = [0.9 + 0.01 * index for index in range(len(CELLS))]
    readings = [ratio * (fixed[index] + sum(units[bit] for bit in cell.bits if selection[bit]))
                for index, (cell, ratio) in enumerate(zip(CELLS, ratios))]
    return units, fixed, selection, ratios, readings


def test_each_cell_scaled_to_its_own_reading():
    units, fixed, selection, ratios, readings = die()
    found_units, found_fixed = scaled_units(units, fixed, selection, readings)
    for index, (cell, ratio) in enumerate(zip(CELLS, ratios)):
        assert [found_units[bit] * UA for bit in cell.bits] == pytest.approx(
            [ratio * units[bit] * UA for bit in cell.bits], rel=1e-12)
        assert found_fixed[index] * UA == pytest.approx(ratio * fixed[index] * UA, rel=1e-12)
        enabled = sum(found_units[bit] for bit in cell.bits if selection[bit])
        assert (found_fixed[index] + enabled) * UA == pytest.approx(readings[index] * UA, rel=1e-12)
    # the inputs stay as they were
    assert (units, fixed) == die()[:2]


def test_a_doubled_or_swapped_reading_moves_its_cells_alone():
    units, fixed, selection, _, readings = die()
    expected = scaled_units(units, fixed, selection, readings)
    doubled = list(readings)
    doubled[7] *= 2
    found = scaled_units(units, fixed, selection, doubled)
    assert found[1][7] * UA == pytest.approx(2 * expected[1][7] * UA, rel=1e-12)
    assert found[1][:7] + found[1][8:] == expected[1][:7] + expected[1][8:]
    swapped = list(readings)
    swapped[5], swapped[6] = swapped[6], swapped[5]
    found = scaled_units(units, fixed, selection, swapped)
    assert found[1][5] * UA != pytest.approx(expected[1][5] * UA, rel=1e-6)
    assert found[1][6] * UA != pytest.approx(expected[1][6] * UA, rel=1e-6)


@pytest.mark.parametrize("change", ["missing", "nan", "inf", "zero", "negative"])
def test_a_missing_or_garbled_reading_fails(change):
    units, fixed, selection, _, readings = die()
    if change == "missing":
        readings.pop()
    else:
        readings[3] = {"nan": math.nan, "inf": math.inf, "zero": 0.0, "negative": -readings[3]}[change]
    with pytest.raises(ValueError):
        scaled_units(units, fixed, selection, readings)


def test_a_short_selection_or_unit_list_fails():
    units, fixed, selection, _, readings = die()
    with pytest.raises(ValueError):
        scaled_units(units[:-1], fixed, selection, readings)
    with pytest.raises(ValueError):
        scaled_units(units, fixed, selection[:-8], readings)
