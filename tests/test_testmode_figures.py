import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from testmode_figures import spare_readings  # noqa: E402
from tester import CELLS, read_error  # noqa: E402
from tester.plan import unit_name  # noqa: E402

UNIT = 2e-6
FULL = 255 * UNIT


def spares():
    return [(cell, unit) for cell in CELLS for unit in range(cell.spares)]


def unit_current(number):
    """Each spare its own current, about a unit."""
    return UNIT * (1 + 0.001 * number)


def currents(offsets=None):
    """Test-mode and normal-mode currents in bench order: a spare in the reset selection drops out when toggled,
    one outside it adds; its test-mode reading is off its contribution by offsets[name] units."""
    offsets = offsets or {}
    test, normal = [], [FULL]
    for cell_index, cell in enumerate(CELLS):
        base = UNIT * (3 + cell_index)
        test.append(base)
        for unit in range(cell.spares):
            number = len(normal)
            change = unit_current(number) * (-1 if unit in cell.default_units else 1)
            normal.append(FULL + change)
            test.append(base + change + offsets.get(unit_name(cell, unit), 0.0) * UNIT)
    return test, normal


def test_readings_and_contributions_pair_by_unit():
    readings, contributions = spare_readings(*currents())
    assert list(readings) == [unit_name(cell, unit) for cell, unit in spares()]
    for number, (cell, unit) in enumerate(spares(), 1):
        sign = -1 if unit in cell.default_units else 1
        assert readings[unit_name(cell, unit)] * 1e6 == pytest.approx(sign * unit_current(number) * 1e6, abs=1e-9)
        assert contributions[unit_name(cell, unit)] * 1e6 == pytest.approx(sign * unit_current(number) * 1e6,
                                                                            abs=1e-9)
    assert read_error(readings, contributions, FULL / 255).worst_pct == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("offsets, worst, unit", [
    ({"B2:1": 0.004, "U9:6": -0.009}, 0.9, "U9:6"),
    ({"B2:1": -0.009, "U9:6": 0.004}, 0.9, "B2:1"),
    ({"B0:0": 0.012, "U15:7": -0.003}, 1.2, "B0:0"),
    ({"B0:0": 0.003, "U15:7": -0.012}, 1.2, "U15:7"),
])
def test_read_error_pct_names_the_worst_spare_in_either_order(offsets, worst, unit):
    result = read_error(*spare_readings(*currents(offsets)), FULL / 255)
    assert result.worst_pct == pytest.approx(worst, abs=1e-6)
    assert result.unit == unit
    assert math.copysign(1, result.errors[unit]) == math.copysign(1, offsets[unit])


def test_missing_or_garbled_currents_fail():
    test, normal = currents()
    with pytest.raises(ValueError, match="169 test-mode and 151 normal-mode"):
        spare_readings(test[:-1], normal)
    with pytest.raises(ValueError, match="169 test-mode and 151 normal-mode"):
        spare_readings(test, normal + [FULL])
    garbled = list(test)
    garbled[40] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        read_error(*spare_readings(garbled, normal), FULL / 255)
    garbled = list(normal)
    garbled[0] = math.inf
    with pytest.raises(ValueError, match="not finite"):
        read_error(*spare_readings(test, garbled), FULL / 255)
