import csv
import math
from collections.abc import Mapping
from numbers import Real

from .plan import PLAN_NAMES

CURVE_CODES = 256


def _listing(names, limit=8):
    names = list(names)
    shown = ", ".join(names[:limit])
    return shown + (f" and {len(names) - limit} more" if len(names) > limit else "")


def current(what, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value!r}")
    return value


def check_readings(readings):
    """Name -> current in A for the 170 plan readings, from a mapping or a sequence in plan order."""
    if isinstance(readings, Mapping):
        missing = [name for name in PLAN_NAMES if name not in readings]
        unknown = [repr(name) for name in readings if name not in PLAN_NAMES]
        if missing:
            raise ValueError(f"readings: {len(missing)} of {len(PLAN_NAMES)} missing: {_listing(missing)}")
        if unknown:
            raise ValueError(f"readings: unknown names: {_listing(unknown)}")
        values = {name: readings[name] for name in PLAN_NAMES}
    elif isinstance(readings, (str, bytes)):
        raise ValueError("readings must be a mapping of name to current or a sequence in plan order")
    else:
        values = list(readings)
        if len(values) != len(PLAN_NAMES):
            raise ValueError(f"readings: expected {len(PLAN_NAMES)} values in plan order, got {len(values)}")
        values = dict(zip(PLAN_NAMES, values))
    checked = {name: current(f"reading {name!r}", value) for name, value in values.items()}
    if checked["full"] <= 0:
        raise ValueError(f"reading 'full' must be positive (current out of IOUT_TEST), got {checked['full']!r}")
    return checked


def check_curve(curve):
    """Currents in A for codes 0..255, in code order."""
    if isinstance(curve, (str, bytes, Mapping)):
        raise ValueError(f"curve must be a sequence of {CURVE_CODES} currents in code order")
    values = list(curve)
    if len(values) != CURVE_CODES:
        raise ValueError(f"curve: expected {CURVE_CODES} currents, got {len(values)}")
    return [current(f"curve code {code}", value) for code, value in enumerate(values)]


def _rows(path, header):
    with open(path, newline="") as stream:
        lines = [(number, line) for number, line in enumerate(stream, 1)
                 if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty, expected the header {','.join(header)}")
    numbers = [number for number, _ in lines]
    rows = [[field.strip() for field in row] for row in csv.reader(line for _, line in lines)]
    if rows[0] != list(header):
        raise ValueError(f"{path}:{numbers[0]}: header must be {','.join(header)}, got {','.join(rows[0])}")
    for number, row in zip(numbers[1:], rows[1:]):
        if len(row) != 2:
            raise ValueError(f"{path}:{number}: expected 2 fields, got {len(row)}")
        yield number, row[0], row[1]


def _float(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}:{number}: current is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{number}: current is not finite: {text!r}")
    return value


def load_readings(path):
    """Readings from a CSV with header name,current_a; lines starting with # are skipped."""
    readings = {}
    for number, name, text in _rows(path, ("name", "current_a")):
        if name in readings:
            raise ValueError(f"{path}:{number}: duplicate reading {name!r}")
        readings[name] = _float(path, number, text)
    try:
        return check_readings(readings)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def load_curve(path):
    """Curve from a CSV with header code,current_a, one row per code 0..255 in any order."""
    currents = {}
    for number, text, value in _rows(path, ("code", "current_a")):
        try:
            code = int(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: code is not an integer: {text!r}") from None
        if not 0 <= code < CURVE_CODES:
            raise ValueError(f"{path}:{number}: code {code} outside 0..{CURVE_CODES - 1}")
        if code in currents:
            raise ValueError(f"{path}:{number}: duplicate code {code}")
        currents[code] = _float(path, number, value)
    missing = [str(code) for code in range(CURVE_CODES) if code not in currents]
    if missing:
        raise ValueError(f"{path}: {len(currents)} codes, expected {CURVE_CODES}; missing {_listing(missing)}")
    return [currents[code] for code in range(CURVE_CODES)]
