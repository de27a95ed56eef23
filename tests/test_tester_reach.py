import math

import pytest

from tester import trim, trim_reach
from tester.die import Die

UNIT = 2e-6


def test_flat_die_has_no_reach():
    reach = trim_reach(Die.flat(UNIT).readings())
    assert len(reach) == 15
    for cell in reach.values():
        assert cell.fixed_error_lsb == pytest.approx(0, abs=1e-9)
        assert cell.low_lsb == pytest.approx(0, abs=1e-9) and cell.high_lsb == pytest.approx(0, abs=1e-9)
        assert not cell.at_edge


def test_fixed_group_beyond_reach_either_sign():
    die = Die.flat(UNIT)
    die.fixed["U3"] += 0.5 * UNIT
    die.fixed["U9"] -= 0.5 * UNIT
    die.units["U3"][:] = [0.95 * UNIT] * 4 + [0.9 * UNIT] * 4
    die.units["U9"][:] = [1.05 * UNIT] * 4 + [1.1 * UNIT] * 4
    # the full array stays 255 units, so the mean unit is UNIT
    assert die.readings()["full"] == pytest.approx(255 * UNIT, rel=1e-12)
    reach = trim_reach(die.readings())
    high, low = reach["U3"], reach["U9"]
    assert high.fixed_error_lsb == pytest.approx(0.5, rel=1e-9)
    assert high.low_lsb == pytest.approx(0.5 - 0.4, rel=1e-9)
    assert high.high_lsb == pytest.approx(0.5 - 0.2, rel=1e-9)
    assert high.at_edge and high.half_span_lsb == pytest.approx(0.1, rel=1e-9)
    assert high.offset_lsb == pytest.approx(0.2, rel=1e-9)
    assert low.fixed_error_lsb == pytest.approx(-0.5, rel=1e-9)
    assert low.low_lsb == pytest.approx(-0.5 + 0.2, rel=1e-9)
    assert low.high_lsb == pytest.approx(-0.5 + 0.4, rel=1e-9)
    assert low.at_edge and low.half_span_lsb == pytest.approx(0.1, rel=1e-9)
    assert low.offset_lsb == pytest.approx(-0.2, rel=1e-9)
    # the trim stops at the edge: the residual is the span's near end
    assert trim(die.readings()).cells["U3"].error_lsb == pytest.approx(high.low_lsb, rel=1e-9)
    assert trim(die.readings()).cells["U9"].error_lsb == pytest.approx(low.high_lsb, rel=1e-9)


def test_fixed_group_within_reach():
    die = Die.flat(UNIT)
    die.fixed["U5"] -= 0.1 * UNIT
    die.units["U5"][:] = [UNIT] * 4 + [1.0 * UNIT, 1.02 * UNIT, 1.05 * UNIT, 1.08 * UNIT]
    die.fixed["U6"] += 0.05 * UNIT
    reach = trim_reach(die.readings())
    mean = die.readings()["full"] / 255
    cell = reach["U5"]
    assert not cell.at_edge
    assert cell.half_span_lsb == pytest.approx(0.15 * UNIT / mean / 2, rel=1e-9)
    assert cell.fixed_error_lsb == pytest.approx((11.9 * UNIT - 12 * mean) / mean, rel=1e-9)
    assert reach["U6"].at_edge and reach["U6"].low_lsb > 0


def test_loading_stays_in_the_fixed_group():
    die = Die.flat(UNIT, loading=0.02 * UNIT)
    reach = trim_reach(die.readings())
    # each spare reads 2% short, so the fixed group reads four of those high
    assert reach["U1"].fixed_error_lsb == pytest.approx(0.08, rel=1e-6)
    assert reach["U1"].low_lsb == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("edit", [lambda r: r.pop("U4:toggle0"), lambda r: r.update({"U4:S": math.nan})])
def test_bad_readings_fail(edit):
    readings = Die.flat(UNIT).readings()
    edit(readings)
    with pytest.raises(ValueError):
        trim_reach(readings)
