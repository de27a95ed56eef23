import math

import pytest

from tester import endpoint_inl, inl_drift, read_error, worst_inl

ZERO = 0.5e-6
LSB = 2e-6


def curve(bumps=None, bow=0.0):
    """Currents with offset ZERO and step LSB, a parabolic bow peaking near mid-scale and bumps in LSB."""
    bumps = bumps or {}
    return [ZERO + (code + bow * 4 * code * (255 - code) / 255**2 + bumps.get(code, 0)) * LSB for code in range(256)]


def test_straight_line_has_no_inl():
    assert max(abs(value) for value in endpoint_inl(curve())) < 1e-9


def test_known_bow():
    inl = endpoint_inl(curve(bow=0.3))
    for code in (0, 1, 64, 127, 200, 255):
        assert inl[code] == pytest.approx(0.3 * 4 * code * (255 - code) / 255**2, abs=1e-9)
    value, code = worst_inl(curve(bow=0.3))
    assert value == pytest.approx(0.3 * 4 * 127 * 128 / 255**2, rel=1e-6)
    assert code in (127, 128)
    assert worst_inl(curve(bow=-0.3))[0] == pytest.approx(value, rel=1e-9)


def test_endpoints_set_the_line():
    # a step at code 255 tilts the line: INL at mid-scale moves by half of it
    inl = endpoint_inl(curve({255: 0.5}))
    assert inl[255] == pytest.approx(0, abs=1e-9)
    assert inl[0] == 0
    lsb = (255.5 * LSB) / 255
    assert inl[128] == pytest.approx((128 * LSB - 128 * lsb) / lsb, rel=1e-9)


@pytest.mark.parametrize("bumps, worst", [
    ({1: 0.4, 254: -0.2}, (0.4, 1)),
    ({1: -0.2, 254: 0.4}, (0.4, 254)),
    ({1: -0.4, 254: 0.2}, (0.4, 1)),
    ({1: 0.2, 254: -0.4}, (0.4, 254)),
])
def test_worst_inl_either_sign_and_end(bumps, worst):
    value, code = worst_inl(curve(bumps))
    assert (round(value, 9), code) == worst


def test_worst_inl_tie_takes_lowest_code():
    assert worst_inl(curve({10: 0.25, 20: -0.25}))[1] == 10


def test_drift():
    hot = curve({50: 0.1})
    cold = curve({50: -0.05, 240: 0.2})
    assert inl_drift(hot, cold) == (pytest.approx(0.2, abs=1e-9), 240)
    assert inl_drift(cold, hot) == (pytest.approx(0.2, abs=1e-9), 240)
    assert inl_drift(hot, curve({50: -0.1, 240: 0.05})) == (pytest.approx(0.2, abs=1e-9), 50)
    assert inl_drift(hot, hot) == (0, 0)


def test_drift_uses_each_curve_lsb():
    # a pure gain change is no INL drift
    scaled = [value * 1.07 for value in curve({90: 0.1})]
    assert inl_drift(curve({90: 0.1}), scaled)[0] < 1e-9


@pytest.mark.parametrize("values, message", [
    (curve()[:255], "expected 256 currents, got 255"),
    (curve() + [0.0], "expected 256 currents, got 257"),
    (curve()[:100] + [math.nan] + curve()[101:], "code 100 is not finite"),
    (curve()[:255] + [math.inf], "code 255 is not finite"),
    (["1e-6"] + curve()[1:], "code 0 is not a number"),
    (curve()[:7] + [None] + curve()[8:], "code 7 is not a number"),
    ([1e-6] * 256, "LSB is zero"),
])
def test_bad_curves(values, message):
    with pytest.raises(ValueError, match=message):
        worst_inl(values)


def test_bad_drift_curve():
    with pytest.raises(ValueError, match="expected 256"):
        inl_drift(curve(), curve()[:-1])


def test_read_error_known_offset():
    normal = {"U3:4": 2.0e-6, "U3:5": 2.02e-6}
    test = {"U3:4": 2.02e-6, "U3:5": 2.01e-6}
    result = read_error(test, normal, 2e-6)
    assert result.worst_pct == pytest.approx(1.0, rel=1e-9)
    assert result.unit == "U3:4"
    assert result.errors["U3:5"] == pytest.approx(-0.5, rel=1e-9)


@pytest.mark.parametrize("offsets, worst", [
    ([0.03, 0.0, -0.01], (1.5, 0)),
    ([0.01, 0.0, -0.03], (1.5, 2)),
    ([-0.03, 0.0, 0.01], (1.5, 0)),
    ([-0.01, 0.0, 0.03], (1.5, 2)),
])
def test_read_error_either_sign_and_end(offsets, worst):
    normal = [2e-6, 2e-6, 2e-6]
    test = [value + offset * 1e-6 for value, offset in zip(normal, offsets)]
    result = read_error(test, normal, 2e-6)
    assert (round(result.worst_pct, 9), result.unit) == worst
    assert math.copysign(1, result.errors[result.unit]) == math.copysign(1, offsets[worst[1]])


@pytest.mark.parametrize("test, normal, mean, message", [
    ({"U1:4": 2e-6}, {"U1:5": 2e-6}, 2e-6, "differ in units"),
    ([2e-6, 2e-6], [2e-6], 2e-6, "differ in length: 2 and 1"),
    ({"U1:4": math.nan}, {"U1:4": 2e-6}, 2e-6, "'U1:4' is not finite"),
    ({"U1:4": "2e-6"}, {"U1:4": 2e-6}, 2e-6, "'U1:4' is not a number"),
    ({"U1:4": 2e-6}, {"U1:4": 2e-6}, 0.0, "mean unit must be positive"),
    ({}, {}, 2e-6, "none given"),
])
def test_bad_read_error(test, normal, mean, message):
    with pytest.raises(ValueError, match=message):
        read_error(test, normal, mean)
