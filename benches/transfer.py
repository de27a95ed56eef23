import math

CELL_COUNT = 19
CODES = 256


def steered(code):
    """Cells steered to IOUTP at a code: B0..B3 from the low nibble, U1..U15 as a thermometer of the high one."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    return [bool(code >> index & 1) if index < 4 else (code >> 4) > index - 4 for index in range(CELL_COUNT)]


def _finite(what, values, count=None):
    values = [float(value) for value in values]
    if count is not None and len(values) != count:
        raise ValueError(f"{what}: {len(values)} points, expected {count}")
    bad = [index for index, value in enumerate(values) if not math.isfinite(value)]
    if bad:
        raise ValueError(f"{what}: point {bad[0]} is not finite")
    return values


def _cells(what, cells, count):
    cells = list(cells)
    if len(cells) != CELL_COUNT:
        raise ValueError(f"{what}: {len(cells)} cells, expected {CELL_COUNT}")
    return [_finite(f"{what} cell {index}", cell, count) for index, cell in enumerate(cells)]


def _volts(volts):
    volts = _finite("output voltages", volts)
    if len(volts) < 4:
        raise ValueError(f"output voltages: {len(volts)} points, at least 4 needed")
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise ValueError("output voltages must rise from point to point")
    return volts


def interpolate(volts, values, volt):
    """Cubic through the four grid points around volt (three on one side at the ends of the grid)."""
    if not volts[0] <= volt <= volts[-1]:
        raise ValueError(f"{volt:g} V is outside the sweep, {volts[0]:g} to {volts[-1]:g} V")
    upper = next(index for index in range(1, len(volts)) if volt <= volts[index])
    first = min(max(upper - 2, 0), len(volts) - 4)
    total = 0.0
    for i in range(first, first + 4):
        weight = 1.0
        for j in range(first, first + 4):
            if j != i:
                weight *= (volt - volts[j]) / (volts[i] - volts[j])
        total += weight * values[i]
    return total


def operating_point(volts, source, load):
    """(voltage, current) where the summed cell currents `source` meet the load's current, both given on volts."""
    excess = [a - b for a, b in zip(source, load)]
    crossings = [index for index in range(len(volts) - 1) if excess[index] > 0 >= excess[index + 1]]
    if len(crossings) != 1 or any(b >= a for a, b in zip(excess, excess[1:])):
        raise ValueError("cell and load currents do not cross once inside the sweep")
    low, high = volts[crossings[0]], volts[crossings[0] + 1]
    # bisection on the cubics, to well below a microvolt
    for _ in range(60):
        middle = (low + high) / 2
        if interpolate(volts, excess, middle) > 0:
            low = middle
        else:
            high = middle
    volt = (low + high) / 2
    return volt, interpolate(volts, load, volt)


def transfer_curve(volts, to_p, to_n, load):
    """IOUTP current at every code from each cell's IOUTP current against the IOUTP voltage.

    to_p[k] is cell k's current into IOUTP when steered there, to_n[k] what it still sends into IOUTP when steered
    to IOUTN (the off switch's leakage), and load the load's current, all on the voltages volts.
    """
    volts = _volts(volts)
    to_p = _cells("cells steered to IOUTP", to_p, len(volts))
    to_n = _cells("cells steered to IOUTN", to_n, len(volts))
    load = _finite("load", load, len(volts))
    curve = []
    for code in range(CODES):
        cells = [p if on else n for on, p, n in zip(steered(code), to_p, to_n)]
        source = [sum(cell[point] for cell in cells) for point in range(len(volts))]
        curve.append(operating_point(volts, source, load)[1])
    return curve


def reading_error(volts, to_p, readings, unit, volt=0.1):
    """(worst |sweep - test-mode reading| in units, its cell) of each cell's current at volt against its reading;
    the first cell wins a tie."""
    volts = _volts(volts)
    to_p = _cells("cells steered to IOUTP", to_p, len(volts))
    readings = _finite("test-mode readings", readings, CELL_COUNT)
    unit = _finite("unit", [unit])[0]
    if unit <= 0:
        raise ValueError(f"unit must be positive, got {unit!r}")
    errors = [abs(interpolate(volts, cell, volt) - reading) / unit for cell, reading in zip(to_p, readings)]
    cell = max(range(CELL_COUNT), key=lambda index: errors[index])
    return errors[cell], cell


def curve_difference(curve, reference):
    """(largest |curve - reference| in LSB of the reference, its code); the lowest code wins a tie."""
    curve = _finite("curve", curve, CODES)
    reference = _finite("reference curve", reference, CODES)
    lsb = (reference[-1] - reference[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("reference curve: code 255 carries no more current than code 0")
    differences = [abs(a - b) / lsb for a, b in zip(curve, reference)]
    code = max(range(CODES), key=lambda index: differences[index])
    return differences[code], code
