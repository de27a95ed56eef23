from collections.abc import Mapping
from dataclasses import dataclass

from .values import check_curve, current


def endpoint_inl(curve):
    """INL in LSB at codes 0..255 against the line through codes 0 and 255."""
    currents = check_curve(curve)
    first, last = currents[0], currents[-1]
    lsb = (last - first) / (len(currents) - 1)
    if lsb == 0:
        raise ValueError("curve: codes 0 and 255 carry the same current, the LSB is zero")
    return [(value - first - code * lsb) / lsb for code, value in enumerate(currents)]


def _worst(values):
    code = max(range(len(values)), key=lambda index: abs(values[index]))
    return abs(values[code]), code


def worst_inl(curve):
    """(max |INL| in LSB, its code); the lowest code wins a tie."""
    return _worst(endpoint_inl(curve))


def inl_drift(curve, other):
    """(max over codes of |INL difference| in LSB, its code) between two curves of one selection."""
    return _worst([a - b for a, b in zip(endpoint_inl(curve), endpoint_inl(other))])


@dataclass(frozen=True)
class ReadError:
    worst_pct: float
    unit: object
    errors: dict


def read_error(test_mode, normal_mode, mean_unit_a):
    """Test-mode reading against normal-mode contribution of each spare, in percent of the mean unit.

    Both are mappings keyed alike (unit names such as "U7:3") or sequences of equal length.
    The worst is the largest |error|; the first unit in order wins a tie.
    """
    mean = current("mean unit", mean_unit_a)
    if mean <= 0:
        raise ValueError(f"mean unit must be positive, got {mean!r}")
    tests, normals = _keyed("test-mode readings", test_mode), _keyed("normal-mode contributions", normal_mode)
    if not tests:
        raise ValueError("test-mode readings: none given")
    if not isinstance(test_mode, Mapping) and not isinstance(normal_mode, Mapping) and len(tests) != len(normals):
        raise ValueError(f"test-mode readings and normal-mode contributions differ in length: "
                         f"{len(tests)} and {len(normals)}")
    if tests.keys() != normals.keys():
        only_test = [str(key) for key in tests if key not in normals]
        only_normal = [str(key) for key in normals if key not in tests]
        raise ValueError("test-mode readings and normal-mode contributions differ in units: "
                         f"only test-mode {only_test}, only normal-mode {only_normal}")
    errors = {key: (tests[key] - normals[key]) / mean * 100 for key in tests}
    unit = max(errors, key=lambda key: abs(errors[key]))
    return ReadError(abs(errors[unit]), unit, errors)


def _keyed(what, values):
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{what}: expected a mapping or a sequence of currents")
    items = values.items() if isinstance(values, Mapping) else enumerate(values)
    return {key: current(f"{what} {key!r}", value) for key, value in items}
