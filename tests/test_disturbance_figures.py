import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from disturbance_figures import rejection_db  # noqa: E402

STOP = 100e6
FREQUENCIES = [1e3 * 10 ** (step / 20) for step in range(101)]


def rows(response_a, response_b, frequencies=FREQUENCIES):
    """Rows as ngspice's wrdata writes two complex vectors of an ac sweep."""
    table = []
    for frequency in frequencies:
        a, b = response_a(frequency), response_b(frequency)
        table.append([frequency, a.real, a.imag, frequency, b.real, b.imag])
    return table


def response(frequency):
    """A cell's current from the disturbance: rising with frequency through a pole at 20 MHz."""
    return 1e-6 * 1j * (frequency / 20e6) / (1 + 1j * frequency / 20e6)


def test_known_ratio_in_magnitude_and_phase():
    # 1% apart in magnitude is 40 dB
    assert rejection_db(rows(response, lambda f: 1.01 * response(f)), STOP) == pytest.approx(
        20 * math.log10(1 / 0.01), abs=1e-6)
    # equal magnitudes 0.01 rad apart differ by 2 sin(0.005) of either
    shifted = rows(response, lambda f: response(f) * cmath.exp(0.01j))
    assert rejection_db(shifted, STOP) == pytest.approx(-20 * math.log10(2 * math.sin(0.005)), abs=1e-6)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_ratio_takes_the_smaller_response_either_way(scale):
    # one response twice the other: the difference equals the smaller, 0 dB
    assert rejection_db(rows(response, lambda f: scale * response(f)), STOP) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("low, high, least", [(0.02, 0.001, 0.02), (0.001, 0.02, 0.02), (0.005, 0.005, 0.005)])
def test_least_ratio_over_frequency_in_either_order(low, high, least):
    def other(frequency):
        return response(frequency) * (1 + (low if frequency < 1e5 else high))
    assert rejection_db(rows(response, other), STOP) == pytest.approx(-20 * math.log10(least), abs=1e-6)


def test_missing_or_garbled_response_fails():
    other = lambda f: 1.01 * response(f)  # noqa: E731
    good = rows(response, other)
    with pytest.raises(ValueError, match="no response"):
        rejection_db([], STOP)
    with pytest.raises(ValueError, match="short of"):
        rejection_db(good[:-1], STOP)
    with pytest.raises(ValueError, match="6 finite"):
        rejection_db(good[:50] + [good[50][:5]] + good[51:], STOP)
    garbled = [list(row) for row in good]
    garbled[30][2] = math.nan
    with pytest.raises(ValueError, match="6 finite"):
        rejection_db(garbled, STOP)
    garbled = [list(row) for row in good]
    garbled[30][3] *= 1.1
    with pytest.raises(ValueError, match="frequencies"):
        rejection_db(garbled, STOP)
    with pytest.raises(ValueError, match="frequencies"):
        rejection_db(good[::-1], STOP)
    with pytest.raises(ValueError, match="does not respond"):
        rejection_db(rows(response, lambda f: 0j), STOP)
    with pytest.raises(ValueError, match="equal at every frequency"):
        rejection_db(rows(response, response), STOP)
