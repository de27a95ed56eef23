import math


def rejection_db(rows, stop_hz):
    """Least ratio over frequency of the smaller of two cells' responses to their difference, in dB, from rows of
    (frequency, real a, imaginary a, frequency, real b, imaginary b) that run from low to high up to stop_hz."""
    if not rows:
        raise ValueError("no response")
    least = math.inf
    previous = 0.0
    for number, row in enumerate(rows, 1):
        if len(row) != 6 or not all(math.isfinite(value) for value in row):
            raise ValueError(f"row {number}: expected 6 finite values, got {row!r}")
        frequency, a_real, a_imag, other, b_real, b_imag = row
        if frequency != other or frequency <= previous:
            raise ValueError(f"row {number}: frequencies {frequency:g} and {other:g} after {previous:g}")
        previous = frequency
        a = complex(a_real, a_imag)
        b = complex(b_real, b_imag)
        if a == 0 or b == 0:
            raise ValueError(f"row {number}: a cell does not respond at {frequency:g} Hz")
        difference = abs(a - b)
        ratio = min(abs(a), abs(b)) / difference if difference > 0 else math.inf
        least = min(least, ratio)
    if previous < stop_hz * (1 - 1e-6):
        raise ValueError(f"the response stops at {previous:g} Hz, short of {stop_hz:g} Hz")
    if least == math.inf:
        raise ValueError("the two responses are equal at every frequency, so the cells hold no mismatch")
    return 20 * math.log10(least)
