import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from static_deck import read, staged, sources  # noqa: E402

HIGH = 1.2


def point(tested=None, parked=(), selected=(), code=0.0):
    """Levels of two cells with two unit selects: each cell to IOUT_TEST, to DUMP or neither."""
    levels = {"tm": HIGH if tested is not None else 0.0, "cell0": code}
    for cell in range(2):
        levels[f"tstb{cell}"] = 0.0 if cell == tested else HIGH
        levels[f"prkb{cell}"] = 0.0 if cell in parked else HIGH
    for bit in range(2):
        levels[f"sel{bit}"] = HIGH if bit in selected else 0.0
        levels[f"selb{bit}"] = 0.0 if bit in selected else HIGH
    return levels


def test_points_keep_their_order_and_places():
    points = [point(0, (1,)), point(1, (0,)), point(1, (0,), (1,))]
    steps, where = staged(points)
    assert [steps[index] for index in where] == points
    assert where[0] == 0 and where[-1] == len(steps) - 1


def test_path_gates_go_half_way_first():
    old, new = point(0, (1,)), point(1, (0,))
    steps, where = staged([old, new])
    assert where == [0, 2]
    middle = steps[1]
    assert all(middle[f"{line}{cell}"] == HIGH / 2 for line in ("tstb", "prkb") for cell in range(2))
    assert middle["tm"] == old["tm"]


def test_units_move_before_the_path():
    old, new = point(0, (1,), (0,)), point(1, (0,), (1,))
    steps, where = staged([old, new])
    assert where == [0, 3]
    units = steps[1]
    assert (units["sel0"], units["sel1"]) == (new["sel0"], new["sel1"])
    assert (units["tstb0"], units["tstb1"]) == (old["tstb0"], old["tstb1"])
    assert (steps[2]["sel0"], steps[2]["tstb0"], steps[2]["tstb1"]) == (new["sel0"], HIGH / 2, HIGH / 2)


def test_steps_that_keep_the_paths_are_left_alone():
    points = [point(0, (1,), (0,)), point(0, (1,), (1,)), point(0, (1,), (1,), HIGH)]
    steps, where = staged(points)
    assert steps == points and where == [0, 1, 2]


def test_sources_follow_the_supply():
    points = [{"tm": 1.0, "cell0": 0.0, "tstb0": 0.0}, {"tm": 1.0, "cell0": 0.0, "tstb0": 1.0}]
    lines = sources(points, follow=True)
    assert lines[0] == "etm tm 0 VDDA 0 1"
    assert lines[1] == "vcell0 cell0 0 0"
    assert lines[2].startswith("btstb0 tstb0 0 v = v(VDDA) * pwl(v(index), ")
    assert sources(points)[0] == "vtm tm 0 1"


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


def test_read_keeps_the_points_of_an_inner_temperature_sweep(tmp_path):
    path = tmp_path / "deck.txt"
    # three steps, the second one between the points, each at 105 C then 27 C
    write(path, [(temp, step * 10 + index, temp) for step in range(3) for index, temp in enumerate((105, 27))])
    currents = read(path, [0, 2], 1.2, (105, 27))
    assert currents[105] == [(0.0, 105.0), (20.0, 105.0)]
    assert currents[27] == [(1.0, 27.0), (21.0, 27.0)]


def test_read_takes_passes_one_after_another(tmp_path):
    path = tmp_path / "deck.txt"
    write(path, [(index, pass_ * 100 + index, 0.0) for pass_ in range(2) for index in range(4, 7)])
    currents = read(path, [0, 2], (1.2, 1.08), (27, -40))
    assert currents[27] == [(4.0, 0.0), (6.0, 0.0)]
    assert currents[-40] == [(104.0, 0.0), (106.0, 0.0)]


def test_read_refuses_short_or_missing_output(tmp_path):
    path = tmp_path / "deck.txt"
    with pytest.raises(SystemExit):
        read(path, [0, 1], 1.2, (27,))
    write(path, [(0, 1.0, 2.0)])
    with pytest.raises(SystemExit):
        read(path, [0, 1], 1.2, (27,))
