import math
from pathlib import Path

import numpy

from tester.linearity import inl_drift


def read_waveform(path, count, columns=1):
    """Each column of a waveform file of count lines; anything missing, extra, unreadable or not finite fails."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no waveform {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != columns:
            raise ValueError(f"{path}:{number}: {len(words)} values, expected {columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: not finite")
        rows.append(row)
    if len(rows) != count:
        raise ValueError(f"{path}: {len(rows)} points, expected {count}")
    return [list(column) for column in zip(*rows)]


def spectrum(samples):
    """Amplitude of each bin of a record taken as one period."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8 or not numpy.all(numpy.isfinite(samples)):
        raise ValueError("a waveform of at least 8 finite points is needed")
    return numpy.abs(numpy.fft.rfft(samples)) / len(samples)


def spurs(samples, cycles, last_bin, count=5):
    """The count largest bins from 1 to last_bin other than the tone's, as (bin, dBc), largest first; the lower bin
    wins a tie."""
    amplitude = spectrum(samples)
    if not 0 < cycles <= last_bin < len(amplitude):
        raise ValueError(f"tone bin {cycles} and last bin {last_bin} must lie inside 1..{len(amplitude) - 1}")
    tone = amplitude[cycles]
    if tone <= 0 or tone < amplitude[1:last_bin + 1].max():
        raise ValueError(f"bin {cycles} is not the largest below bin {last_bin}, so the waveform holds no such tone")
    others = [(float(amplitude[index]), index) for index in range(1, last_bin + 1) if index != cycles]
    others.sort(key=lambda pair: (-pair[0], pair[1]))
    return [(index, 20 * math.log10(level / tone) if level > 0 else -math.inf) for level, index in others[:count]]


def sfdr_dbc(samples, cycles, last_bin):
    """(tone over the largest other bin from 1 to last_bin in dB, that bin)."""
    index, level = spurs(samples, cycles, last_bin, 1)[0]
    return -level, index


def inl_agreement(model, transistors):
    """(largest |model INL - transistor INL| in LSB, its code), each curve on its own endpoint line."""
    return inl_drift(model, transistors)
