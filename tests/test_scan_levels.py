import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from scan_levels import parse_levels, scan_levels  # noqa: E402
from tester import ALL_CELLS, CELL, SELECT_BITS, default_selection, normal_vector, reading_vector  # noqa: E402
from tester.plan import with_units  # noqa: E402

CELLS = 19


def selection_of(levels):
    return tuple(levels[f"sel{bit}"] for bit in range(SELECT_BITS))


def lines_of(levels):
    return [levels[f"tstb{index}"] for index in range(CELLS)], [levels[f"prkb{index}"] for index in range(CELLS)]


def test_levels_from_the_rtl(tmp_path):
    trimmed = with_units(default_selection(), CELL["B3"], (1, 3, 4, 8, 9, 12, 14, 15))
    trimmed = with_units(trimmed, CELL["U9"], (0, 5, 6, 7))
    states = [(1, CELL["U7"].address, trimmed), (1, ALL_CELLS, default_selection()), (1, 19, trimmed),
              (0, 0, trimmed), (1, CELL["B0"].address, default_selection())]
    vectors = [reading_vector(address, selection) if mode else normal_vector(selection)
               for mode, address, selection in states]
    reset, shifted = scan_levels(vectors, tmp_path)
    assert reset["tm"] == 0 and selection_of(reset) == default_selection()
    assert lines_of(reset) == ([1] * CELLS, [1] * CELLS)
    for (mode, address, selection), levels in zip(states, shifted):
        assert levels["tm"] == mode
        assert selection_of(levels) == selection
        assert all(levels[f"selb{bit}"] == 1 - selection[bit] for bit in range(SELECT_BITS))
        tested = [mode and address in (index, ALL_CELLS) for index in range(CELLS)]
        parked = [mode and not test for test in tested]
        assert lines_of(levels) == ([int(not test) for test in tested], [int(not park) for park in parked])


def text(*states, done=True):
    line = " ".join(["0", "1" * 150, "0" * 150, "1" * 19, "1" * 19, "x" * 156])
    return "\n".join([line] + list(states) + (["done"] if done else [])) + "\n"


def good(shifted="x" * 156, tm="1"):
    return " ".join([tm, "1" * 150, "0" * 150, "0" + "1" * 18, "1" + "0" * 18, shifted])


def test_parse_levels():
    vector = reading_vector(CELL["U15"].address, default_selection())
    reset, shifted = parse_levels(text(good(), good(vector)), [vector, vector])
    assert reset["tstb18"] == 1 and shifted[0]["tstb18"] == 0 and shifted[0]["tstb0"] == 1
    assert shifted[1]["prkb18"] == 1 and shifted[1]["prkb0"] == 0 and shifted[1]["sel149"] == 1


@pytest.mark.parametrize("states", [
    [good(tm="x")],
    [good(tm="z")],
    [good().replace("0" * 150, "0" * 149 + "x")],
    [good().replace(" 0" + "1" * 18, " z" + "1" * 18)],
    [good(tm="10")],
    [good().replace("1" * 150, "1" * 149)],
    [],
    [good(), good()],
])
def test_unknown_or_missing_level_fails(states):
    vector = reading_vector(CELL["U15"].address, default_selection())
    with pytest.raises(SystemExit):
        parse_levels(text(*states), [vector])


def test_unfinished_or_short_chain_fails():
    vector = reading_vector(CELL["U15"].address, default_selection())
    with pytest.raises(SystemExit):
        parse_levels(text(good(), done=False), [vector])
    with pytest.raises(SystemExit):
        parse_levels(text(good(), good(vector[1:] + "0")), [vector, vector])
