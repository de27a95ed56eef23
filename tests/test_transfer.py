import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from transfer import CELL_COUNT, curve_difference, reading_error, steered, transfer_curve  # noqa: E402

UNIT = 2e-6
WEIGHTS = [1, 2, 4, 8] + [16] * 15
VOLTS = [step / 100 for step in range(26)]
OHMS = 400.0
# output conductance of a cell, a fraction of its current per volt at its output
DROOP = 0.02
LEAK = 1e-9


def cells(droop=DROOP, leak=LEAK, errors=None):
    """Cells of weight w x UNIT, each off by errors[k] units, falling by droop per volt; leak when steered away."""
    errors = errors or {}
    to_p = [[(w + errors.get(k, 0.0)) * UNIT * (1 - droop * v) for v in VOLTS] for k, w in enumerate(WEIGHTS)]
    to_n = [[leak * (1 + v) for v in VOLTS] for _ in WEIGHTS]
    return to_p, to_n


def load(ohms=OHMS):
    return [v / ohms for v in VOLTS]


def solved(code, droop=DROOP, leak=LEAK, ohms=OHMS, errors=None):
    """Closed form: I = A (1 - droop V) + L (1 + V) with V = I R."""
    errors = errors or {}
    source = sum((WEIGHTS[k] + errors.get(k, 0.0)) * UNIT for k, on in enumerate(steered(code)) if on)
    leaks = leak * sum(1 for on in steered(code) if not on)
    return (source + leaks) / (1 + (source * droop - leaks) * ohms)


def test_steering_follows_the_code():
    assert steered(0) == [False] * CELL_COUNT
    assert steered(255) == [True] * CELL_COUNT
    assert steered(0x35) == [True, False, True, False] + [True] * 3 + [False] * 12
    assert sum(w for w, on in zip(WEIGHTS, steered(200)) if on) == 200


def test_known_curve():
    to_p, to_n = cells(errors={0: 0.1, 6: -0.3})
    curve = transfer_curve(VOLTS, to_p, to_n, load())
    for code in range(256):
        assert curve[code] == pytest.approx(solved(code, errors={0: 0.1, 6: -0.3}), abs=1e-13)
    # the load's 0.2 V takes about 0.4% off full scale at 2% a volt
    assert curve[255] == pytest.approx(254.8 * UNIT / (1 + 254.8 * UNIT * DROOP * OHMS), rel=1e-9)
    assert curve[255] == pytest.approx(254.8 * UNIT * 0.99594, rel=1e-5)


def test_leakage_of_cells_steered_away_counts():
    to_p, to_n = cells(leak=2e-9)
    curve = transfer_curve(VOLTS, to_p, to_n, load())
    assert curve[0] == pytest.approx(19 * 2e-9, rel=1e-3)
    assert curve[0] == pytest.approx(solved(0, leak=2e-9), abs=1e-14)


def test_wrong_load_or_sign_moves_the_curve():
    to_p, to_n = cells()
    right = transfer_curve(VOLTS, to_p, to_n, load())
    half = transfer_curve(VOLTS, to_p, to_n, load(OHMS / 2))
    assert curve_difference(half, right)[0] > 0.3
    rising = [[value * (1 + 2 * DROOP * v) for value, v in zip(cell, VOLTS)] for cell in to_p]
    assert curve_difference(transfer_curve(VOLTS, rising, to_n, load()), right)[0] > 0.5


def test_short_sweep_fails():
    to_p, to_n = cells()
    short = VOLTS[:15]
    with pytest.raises(ValueError, match="cross"):
        transfer_curve(short, [cell[:15] for cell in to_p], [cell[:15] for cell in to_n], load()[:15])
    with pytest.raises(ValueError, match="points"):
        transfer_curve(VOLTS, [cell[:15] for cell in to_p], to_n, load())
    with pytest.raises(ValueError, match="at least 4"):
        transfer_curve(VOLTS[:3], [cell[:3] for cell in to_p], [cell[:3] for cell in to_n], load()[:3])


def test_missing_cell_fails():
    to_p, to_n = cells()
    with pytest.raises(ValueError, match="18 cells"):
        transfer_curve(VOLTS, to_p[:18], to_n, load())
    with pytest.raises(ValueError, match="18 cells"):
        reading_error(VOLTS, to_p[:18], [w * UNIT for w in WEIGHTS], UNIT)


def test_garbled_values_fail():
    to_p, to_n = cells()
    to_p[5][7] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        transfer_curve(VOLTS, to_p, to_n, load())
    to_p, to_n = cells()
    with pytest.raises(ValueError, match="rise"):
        transfer_curve(VOLTS[::-1], to_p, to_n, load())
    with pytest.raises(ValueError, match="not finite"):
        reading_error(VOLTS, to_p, [math.inf] + [UNIT] * 18, UNIT)
    with pytest.raises(ValueError, match="positive"):
        reading_error(VOLTS, to_p, [UNIT] * 19, -UNIT)


def test_reading_error_names_the_worst_cell_in_either_order():
    to_p, _ = cells()
    at = [w * UNIT * (1 - DROOP * 0.1) for w in WEIGHTS]
    assert reading_error(VOLTS, to_p, at, UNIT)[0] == pytest.approx(0, abs=1e-9)
    off = list(at)
    off[2] += 0.004 * UNIT
    off[9] -= 0.03 * UNIT
    assert reading_error(VOLTS, to_p, off, UNIT) == (pytest.approx(0.03), 9)
    off = list(at)
    off[2] -= 0.03 * UNIT
    off[9] += 0.004 * UNIT
    assert reading_error(VOLTS, to_p, off, UNIT) == (pytest.approx(0.03), 2)


def test_curve_difference_in_lsb_in_either_order():
    reference = [code * UNIT for code in range(256)]
    curve = list(reference)
    curve[10] += 0.002 * UNIT
    curve[200] -= 0.0005 * UNIT
    assert curve_difference(curve, reference) == (pytest.approx(0.002), 10)
    curve = list(reference)
    curve[10] += 0.0005 * UNIT
    curve[200] -= 0.002 * UNIT
    assert curve_difference(curve, reference) == (pytest.approx(0.002), 200)
    with pytest.raises(ValueError, match="255 points"):
        curve_difference(curve[:255], reference)
