import math
from itertools import combinations

import pytest

from tester import CELL, best_subset, check_readings, reading_plan, trim, unit_readings
from tester.die import Die

UNIT = 2e-6


def bits(cell, units):
    return tuple(1 if unit in units else 0 for unit in range(CELL[cell].spares))


def known_die():
    die = Die.flat(UNIT)
    die.units["B0"][:] = [1.03 * UNIT, 0.99 * UNIT]
    die.units["B1"][:] = [0.97 * UNIT, UNIT, 1.02 * UNIT, 1.05 * UNIT]
    die.units["B3"][5] = 1.04 * UNIT
    die.units["B3"][12] = 0.96 * UNIT
    die.units["U7"][1] = 0.96 * UNIT
    return die


def test_known_die_selection():
    # S deviations sum to zero (B0 +0.03, B1 -0.03, B3 +0.04, U7 -0.04), so the mean unit is UNIT
    result = trim(known_die().readings())
    assert result.mean_unit_a == pytest.approx(UNIT, rel=1e-12)
    selection = result.selection
    assert selection[0:2] == bits("B0", {1})
    assert selection[2:6] == bits("B1", {0, 2})
    assert selection[6:14] == bits("B2", {0, 1, 2, 3})
    # B3: dropping unit 7 for unit 12 and dropping unit 5 for unit 8 both hit 8 units; the first subset wins
    assert selection[14:30] == bits("B3", {0, 1, 2, 3, 4, 5, 6, 12})
    assert selection[78:86] == bits("U7", {0, 2, 3, 4})
    for name in ("U1", "U6", "U8", "U15"):
        assert result.cells[name].units == (0, 1, 2, 3)
    assert result.cells["B0"].error_lsb == pytest.approx(-0.01, abs=1e-9)
    assert result.cells["B1"].error_lsb == pytest.approx(-0.01, abs=1e-9)
    assert result.cells["B3"].error_lsb == pytest.approx(0, abs=1e-9)
    assert result.cells["U7"].estimate_a == pytest.approx(16 * UNIT, rel=1e-12)
    assert result.cells["U7"].target_a == pytest.approx(16 * UNIT, rel=1e-12)


def test_unit_readings_sign():
    die = known_die()
    units = unit_readings(die.readings())
    assert units["B3:5"] == pytest.approx(1.04 * UNIT)
    assert units["B3:12"] == pytest.approx(0.96 * UNIT)
    assert units["U7:1"] == pytest.approx(0.96 * UNIT)
    assert units["U7:6"] == pytest.approx(UNIT)
    assert "B0:0" not in units and "B1:0" not in units and len(units) == 8 + 16 + 15 * 8


def test_worst_cell_either_sign_and_order():
    die = Die.flat(UNIT)
    die.units["B0"][:] = [1.05 * UNIT, 1.05 * UNIT]
    die.units["U15"][:] = [0.9 * UNIT] * 8
    mean = (255 + 0.05 - 0.4) / 255
    result = trim(die.readings())
    assert result.worst.cell == "U15"
    assert result.worst.error_lsb == pytest.approx((15.6 - 16 * mean) / mean, rel=1e-9)
    assert result.cells["B0"].error_lsb == pytest.approx((1.05 - mean) / mean, rel=1e-9)

    die.units["U15"][:] = [0.99 * UNIT] * 8
    mean = (255 + 0.05 - 0.04) / 255
    result = trim(die.readings())
    assert result.worst.cell == "B0"
    assert result.worst.error_lsb == pytest.approx((1.05 - mean) / mean, rel=1e-9)
    assert result.cells["U15"].error_lsb == pytest.approx((15.96 - 16 * mean) / mean, rel=1e-9)


def test_sequence_in_plan_order():
    readings = known_die().readings()
    values = [readings[reading.name] for reading in reading_plan()]
    assert trim(values).selection == trim(readings).selection


def b3_target_error(die, units):
    mean = die.readings()["full"] / 255
    return (die.cell_current(CELL["B3"], units) - 8 * mean) / mean


def test_loading_plain_sum_picks_wrong_subset():
    die = Die.flat(UNIT, loading=0.02 * UNIT)
    die.units["B3"][0] = 1.10 * UNIT
    die.units["B3"][15] = 1.16 * UNIT
    # keeps the full array at 255 units so the B3 target stays 8 units
    die.units["U1"][0] = 0.90 * UNIT
    readings = die.readings()
    units = unit_readings(readings)
    assert units["B3:3"] == pytest.approx(0.98 * UNIT) and units["B3:9"] == pytest.approx(0.98 * UNIT)

    chosen = trim(readings).cells["B3"].units
    assert chosen == (1, 2, 3, 4, 5, 6, 7, 8)
    assert b3_target_error(die, chosen) == pytest.approx(0, abs=1e-3)

    mean = readings["full"] / 255
    plain, _ = best_subset(16, 8, lambda subset: sum(units[f"B3:{unit}"] for unit in subset), 8 * mean, 1e-9 * mean)
    assert plain == (1, 2, 3, 4, 5, 6, 7, 15)
    assert b3_target_error(die, plain) == pytest.approx(0.16, abs=1e-3)


def test_loading_random_die_matches_true_best():
    die = Die.random(seed=7, unit_a=UNIT, sigma=0.01, loading=0.02 * UNIT)
    readings = die.readings()
    units = unit_readings(readings)
    cell = CELL["B3"]
    target = 8 * readings["full"] / 255
    truth = min(combinations(range(16), 8), key=lambda subset: abs(die.cell_current(cell, subset) - target))
    assert trim(readings).cells["B3"].units == truth
    plain, _ = best_subset(16, 8, lambda subset: sum(units[f"B3:{unit}"] for unit in subset), target)
    assert plain != truth
    assert abs(b3_target_error(die, truth)) < 0.01
    assert abs(b3_target_error(die, plain)) > 5 * abs(b3_target_error(die, truth))


@pytest.mark.parametrize("edit, message", [
    (lambda r: r.pop("U7:toggle3"), "missing: U7:toggle3"),
    (lambda r: r.update({"U16:S": 1e-6}), "unknown names: 'U16:S'"),
    (lambda r: r.update({"B2:S": "8e-6"}), "'B2:S' is not a number"),
    (lambda r: r.update({"B2:S": None}), "'B2:S' is not a number"),
    (lambda r: r.update({"B3:toggle1": math.nan}), "'B3:toggle1' is not finite"),
    (lambda r: r.update({"full": math.inf}), "'full' is not finite"),
    (lambda r: r.update({"full": -255 * UNIT}), "'full' must be positive"),
])
def test_bad_readings(edit, message):
    readings = Die.flat(UNIT).readings()
    edit(readings)
    with pytest.raises(ValueError, match=message.replace("{", r"\{").replace("(", r"\(")):
        trim(readings)


def test_bad_reading_count():
    values = list(Die.flat(UNIT).readings().values())
    with pytest.raises(ValueError, match="expected 170 values in plan order, got 169"):
        check_readings(values[:-1])
    with pytest.raises(ValueError, match="got 171"):
        check_readings(values + [UNIT])
