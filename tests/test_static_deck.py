import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import static_deck  # noqa: E402
from static_deck import gate_levels, read, session, sources, staged, state  # noqa: E402
from tester.plan import SELECT_BITS  # noqa: E402
from transfer import CELL_COUNT  # noqa: E402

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


def test_sources_hold_or_follow_the_index():
    points = [{"tm": 1.0, "cell0": 0.0, "tstb0": 0.0}, {"tm": 1.0, "cell0": 0.0, "tstb0": 1.0}]
    lines = sources(points)
    assert lines[:2] == ["vtm tm 0 1", "vcell0 cell0 0 0"]
    assert lines[2] == "btstb0 tstb0 0 v = pwl(v(index), -0.3, 0, 0.3, 0, 0.7, 1, 1.3, 1)"


def test_gate_levels_follow_the_driver():
    assert gate_levels(True, False, 1.2) == (0.0, 1.2)
    assert gate_levels(False, False, 1.2) == (1.2, 0.0)
    assert gate_levels(True, True, 1.08) == (1.08, 1.08)
    assert gate_levels(False, True, 1.32) == (1.32, 1.32)


def test_normal_mode_steers_each_cell_by_its_code(monkeypatch):
    bits = {"tm": 0} | {f"{line}{index}": 1 for line in ("tstb", "prkb") for index in range(CELL_COUNT)}
    bits |= {f"{line}{bit}": 0 for line in ("sel", "selb") for bit in range(SELECT_BITS)}
    # code 17: B0 and U1 to IOUTP, the rest to IOUTN
    point = state(1.2, 17)
    monkeypatch.setitem(static_deck.rtl_levels, point["scan"][0], bits)
    levels = static_deck.resolved(point)
    assert (levels["gp_B0"], levels["gn_B0"]) == (0.0, 1.2)
    assert (levels["gp_U1"], levels["gn_U1"]) == (0.0, 1.2)
    assert (levels["gp_B1"], levels["gn_B1"]) == (1.2, 0.0)
    assert (levels["gp_U2"], levels["gn_U2"]) == (1.2, 0.0)
    point["cell3"] = 0.6
    with pytest.raises(SystemExit, match="cell3"):
        static_deck.resolved(point)


@pytest.fixture
def decks(monkeypatch, tmp_path):
    """Two decks of two points at unlike supplies and temperatures, the second at two temperatures; every scan
    vector sets test mode and no other bit."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    bits = {"tm": 1} | {f"{line}{index}": 0 for line in ("tstb", "prkb") for index in range(CELL_COUNT)}
    bits |= {f"{line}{bit}": 0 for line in ("sel", "selb") for bit in range(SELECT_BITS)}

    def points(vdd):
        made = [state(vdd, code) for code in (0, 255)]
        for point in made:
            monkeypatch.setitem(static_deck.rtl_levels, point["scan"][0], bits)
        return made

    return {"cold": (points(1.08), 1.08, (-40,), "cold deck"), "hot": (points(1.32), 1.32, (105, 27), "hot deck")}


def test_session_gives_each_deck_its_own_supply_and_temperature(decks):
    text, rows = session(decks)
    assert rows == {"cold": (0, [0, 1]), "hot": (2, [0, 1])}
    lines = text.splitlines()
    control = lines[lines.index(".control"):]
    cold, hot = control.index("* cold: cold deck"), control.index("* hot: hot deck")
    assert control[cold + 1].endswith(" temp=-40") and control[cold + 2] == "alter vdda dc=1.08"
    assert control[cold + 3] == "dc vindex 0 1 1"
    assert control[cold + 4].startswith("wrdata cold.txt v(index) i(vsense_p) i(vtest)")
    assert control[hot + 1].endswith(" temp=105") and control[hot + 2] == "alter vdda dc=1.32"
    assert control[hot + 3] == "dc TEMP 105 27 -78 vindex 2 3 1"
    assert control[hot + 4].startswith("wrdata hot.txt v(index) i(vsense_p) i(vtest)")
    # each deck's levels are made at its own supply: test mode at 1.08 V, then at 1.32 V
    levels = "-0.3, 1.08, 0.3, 1.08, 0.7, 1.08, 1.3, 1.08, 1.7, 1.32, 2.3, 1.32, 2.7, 1.32, 3.3, 1.32"
    assert f"bgp_B0 gp_B0 0 v = pwl(v(index), {levels})" in lines
    assert f"bgn_U15 gn_U15 0 v = pwl(v(index), {levels})" in lines
    assert not any(line.split()[:1] in (["vtm"], ["btm"], ["vcell0"], ["bcell0"]) for line in lines)
    assert "biref IREF VSSA i = 20u * tanh(v(IREF, VSSA) / 50m)" in lines
    assert not any(line.startswith("iref ") for line in lines)


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


def test_read_keeps_each_temperature_of_an_inner_temperature_sweep(tmp_path):
    path = tmp_path / "deck.txt"
    # indices 4 to 6, the second a staged point between the read ones, each at 105 C then 27 C
    write(path, [(temp, index, index * 10 + step, temp)
                 for index in range(4, 7) for step, temp in enumerate((105, 27))])
    currents = read(path, 4, [0, 2], (105, 27))
    assert currents[105] == [(40.0, 105.0), (60.0, 105.0)]
    assert currents[27] == [(41.0, 27.0), (61.0, 27.0)]


def test_read_takes_the_deck_own_points(tmp_path):
    path = tmp_path / "deck.txt"
    write(path, [(index, index, index * 10, 0.0) for index in range(7, 10)])
    assert read(path, 7, [0, 2], (27,)) == {27: [(70.0, 0.0), (90.0, 0.0)]}


@pytest.mark.parametrize("rows", [
    # another deck's points
    [(index, index, 1.0, 2.0) for index in range(0, 3)],
    # one index shifted
    [(7, 7, 1.0, 2.0), (9, 9, 1.0, 2.0), (9, 9, 1.0, 2.0)],
    [(index, index + 1, 1.0, 2.0) for index in range(7, 10)],
    # out of order
    [(index, index, 1.0, 2.0) for index in (7, 9, 8)],
])
def test_read_refuses_indices_not_the_deck_own(tmp_path, rows):
    path = tmp_path / "deck.txt"
    write(path, rows)
    with pytest.raises(SystemExit, match="point indices"):
        read(path, 7, [0, 2], (27,))


def test_read_refuses_temperatures_out_of_order(tmp_path):
    path = tmp_path / "deck.txt"
    write(path, [(temp, index, 1.0, 2.0) for index in range(2) for temp in (27, 105)])
    with pytest.raises(SystemExit, match="temperature"):
        read(path, 0, [0, 1], (105, 27))


def test_read_refuses_short_missing_or_garbled_output(tmp_path):
    path = tmp_path / "deck.txt"
    with pytest.raises(SystemExit, match="no output"):
        read(path, 0, [0, 1], (27,))
    write(path, [(0, 0, 1.0, 2.0)])
    with pytest.raises(SystemExit, match="expected 2"):
        read(path, 0, [0, 1], (27,))
    write(path, [(0, 0, 1.0, 2.0), (1, 1, 1.0)])
    with pytest.raises(SystemExit, match="equal columns"):
        read(path, 0, [0, 1], (27,))
    path.write_text("0 0 1.0 2.0\n1 1 1.0e-6x 2.0\n")
    with pytest.raises(SystemExit, match="unreadable"):
        read(path, 0, [0, 1], (27,))
    path.write_text("0 0 1.0 2.0\n1 1 nan 2.0\n")
    with pytest.raises(SystemExit, match="not finite"):
        read(path, 0, [0, 1], (27,))
