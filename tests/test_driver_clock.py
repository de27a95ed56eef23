import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

from driver_clock import CELLS, FIRST_RISE, OFFSETS, PERIOD, analyse, window  # noqa: E402

VDD = 1.2
EDGE = 0.2e-9
TIME = np.arange(0, FIRST_RISE + 1.6 * PERIOD, 1e-12)


def clock(shift=0.0):
    """CLK rising at 10 and 30 ns and falling at 20 ns, moved later by shift."""
    points = [(0, 0)]
    for start, level in ((FIRST_RISE, 1), (FIRST_RISE + PERIOD / 2, 0), (FIRST_RISE + PERIOD, 1)):
        points += [(start + shift, 1 - level), (start + shift + EDGE, level)]
    times, levels = zip(*points)
    return VDD * np.interp(TIME, times, levels)


def waves(open_delays, hold_delays, leaking=()):
    """Columns as the deck writes them, each driver with its own inner clock delays; a leaking driver's gp moves
    during the high phase."""
    columns = [TIME, clock()]
    for cell in range(CELLS):
        gp = np.zeros_like(TIME)
        if cell in leaking:
            high = (TIME > FIRST_RISE + 1e-9) & (TIME < FIRST_RISE + 2e-9)
            gp[high] = VDD
        columns += [VDD - clock(open_delays[cell]), clock(hold_delays[cell]), gp, np.full_like(TIME, VDD)]
    return np.column_stack(columns)


def test_known_delay():
    delay, _ = analyse(waves([50e-12] * CELLS, [120e-12] * CELLS), VDD)
    assert delay == pytest.approx(120e-12, abs=2e-12)


def test_open_later_than_hold():
    delay, _ = analyse(waves([90e-12] * CELLS, [30e-12] * CELLS), VDD)
    assert delay == pytest.approx(90e-12, abs=2e-12)


@pytest.mark.parametrize("slow", [0, CELLS - 1])
def test_slowest_driver_in_either_place(slow):
    holds = [100e-12] * CELLS
    holds[slow] = 200e-12
    delay, _ = analyse(waves([50e-12] * CELLS, holds), VDD)
    assert delay == pytest.approx(200e-12, abs=2e-12)


def test_window_from_leaking_drivers():
    _, leaks = analyse(waves([50e-12] * CELLS, [100e-12] * CELLS, leaking=range(5)), VDD)
    latest, earliest = window(leaks)
    # data times count from the clock's 50 % crossing, 0.1 ns after the source starts its edge
    assert latest == pytest.approx(OFFSETS[4] + 0.05e-9 - 0.1e-9, abs=2e-12)
    assert earliest == pytest.approx(OFFSETS[5] + 0.05e-9 - 0.1e-9, abs=2e-12)


@pytest.mark.parametrize("leaks", [[(0.1, True), (-0.2, True), (0.0, False), (0.2, False)],
                                   [(0.2, False), (0.0, False), (-0.2, True), (0.1, True)]])
def test_window_in_either_order(leaks):
    assert window(leaks) == (0.1, 0.2)


def test_every_time_leaking_fails():
    with pytest.raises(SystemExit):
        window([(0.0, True), (0.1, True)])


def test_missing_edge_fails():
    data = waves([50e-12] * CELLS, [100e-12] * CELLS)
    data[:, 1] = np.where(TIME > FIRST_RISE + PERIOD / 2, 0.0, data[:, 1])
    with pytest.raises(SystemExit, match="rising"):
        analyse(data, VDD)


def test_missing_column_fails():
    data = waves([50e-12] * CELLS, [100e-12] * CELLS)
    with pytest.raises(SystemExit, match="shape"):
        analyse(data[:, :-1], VDD)
