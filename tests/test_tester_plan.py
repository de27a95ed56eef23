from collections import Counter

from tester import ALL_CELLS, CELL, PLAN_NAMES, default_selection, parse_selection, reading_plan, selection_string


def ones(selection):
    return [bit for bit, value in enumerate(selection) if value]


def test_plan_counts_and_order():
    plan = reading_plan()
    assert len(plan) == 170
    assert len(set(PLAN_NAMES)) == 170
    assert [reading.name for reading in plan[:3]] == ["full", "B0:{0}", "B0:{1}"]
    assert [reading.name for reading in plan[3:9]] == ["B1:{0+1}", "B1:{0+2}", "B1:{0+3}", "B1:{1+2}", "B1:{1+3}", "B1:{2+3}"]
    assert plan[9].name == "B2:S" and plan[-1].name == "U15:toggle7"
    per_cell = Counter(reading.name.split(":")[0] for reading in plan)
    assert per_cell["B2"] == 9 and per_cell["B3"] == 17 and per_cell["U7"] == 9
    assert all(len(reading.selection) == 150 for reading in plan)


def test_cell_bits():
    assert list(CELL["B0"].bits) == [0, 1]
    assert list(CELL["B1"].bits) == [2, 3, 4, 5]
    assert list(CELL["B3"].bits) == list(range(14, 30))
    assert list(CELL["U1"].bits) == list(range(30, 38))
    assert list(CELL["U7"].bits) == list(range(78, 86))
    assert list(CELL["U15"].bits) == list(range(142, 150))
    assert [CELL[name].address for name in ("B0", "B3", "U1", "U15")] == [0, 3, 4, 18]


def test_default_selection():
    s = default_selection()
    assert sum(s) == 1 + 2 + 4 + 8 + 15 * 4
    assert s[0] == 1 and s[1] == 0
    assert s[2:6] == (1, 1, 0, 0)
    assert s[30:38] == (1, 1, 1, 1, 0, 0, 0, 0)
    assert s[142:150] == (1, 1, 1, 1, 0, 0, 0, 0)


def test_readings_address_and_selection():
    plan = {reading.name: reading for reading in reading_plan()}
    s = default_selection()
    assert plan["full"].address == ALL_CELLS and plan["full"].selection == s
    assert plan["B0:{1}"].address == 0 and ones(plan["B0:{1}"].selection) == [1] + ones(s)[1:]
    b1 = plan["B1:{1+3}"]
    assert b1.address == 1 and b1.selection[2:6] == (0, 1, 0, 1) and b1.selection[6:] == s[6:]
    assert plan["B2:S"].address == 2 and plan["B2:S"].selection == s
    on = plan["U7:toggle3"]
    assert on.address == 10 and set(ones(s)) - set(ones(on.selection)) == {81}
    off = plan["U7:toggle5"]
    assert set(ones(off.selection)) - set(ones(s)) == {83}
    assert set(ones(plan["B3:toggle15"].selection)) - set(ones(s)) == {29}


def test_selection_string_has_sel149_first():
    bits = [0] * 150
    bits[0] = 1
    bits[148] = 1
    text = selection_string(bits)
    assert len(text) == 150 and text[-1] == "1" and text[1] == "1" and text.count("1") == 2
    assert parse_selection(text) == tuple(bits)
