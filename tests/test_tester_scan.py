import pytest

from tester import (CELL, SCAN_BITS, SELECT_BITS, default_selection, normal_vector, parse_vector, plan_vectors,
                    reading_plan, reading_vector, scan_vector)


def only(*bits):
    return tuple(1 if bit in bits else 0 for bit in range(SELECT_BITS))


def shifted(vector):
    """A 156-bit chain after shifting vector in, position 0 next to SCAN_IN and 155 next to SCAN_OUT."""
    chain = ["-"] * SCAN_BITS
    for bit in vector:
        chain = [bit] + chain[:-1]
    return chain


def test_known_answer():
    assert scan_vector(1, 5, only(0, 149)) == "1" + "00101" + "1" + "0" * 148 + "1"
    assert scan_vector(0, 0, only(1)) == "0" + "00000" + "0" * 148 + "10"
    assert scan_vector(1, 31, only(148)) == "1" + "11111" + "01" + "0" * 148
    u15 = "00001111"
    assert normal_vector(default_selection()).startswith("0" + "00000" + u15 * 15)
    assert normal_vector(default_selection()).endswith(u15 + "0000000011111111" + "00001111" + "0011" + "01")


def test_chain_order():
    chain = shifted(scan_vector(1, 18, only(0)))
    assert chain[0] == "1" and chain[1:150] == ["0"] * 149
    assert chain[150:155] == list("10010")[::-1]
    assert chain[155] == "1"


def test_round_trip():
    for name, vector in plan_vectors():
        reading = next(reading for reading in reading_plan() if reading.name == name)
        assert len(vector) == SCAN_BITS
        assert parse_vector(vector) == (1, reading.address, reading.selection)
    assert parse_vector(normal_vector(default_selection())) == (0, 0, default_selection())


def test_reversed_order_reads_another_state():
    """A stream read in the other order gives another state for every reading of the plan."""
    for _, vector in plan_vectors():
        assert parse_vector(vector[::-1]) != parse_vector(vector)
    upper = parse_vector(reading_vector(CELL["U15"].address, default_selection())[::-1])
    assert upper[1] != CELL["U15"].address and upper[2] != default_selection()


@pytest.mark.parametrize("arguments", [
    (2, 0, default_selection()),
    (1, 32, default_selection()),
    (1, -1, default_selection()),
    (1, True, default_selection()),
    (1, 4.0, default_selection()),
    (1, 0, default_selection()[:-1]),
    (1, 0, default_selection() + (0,)),
    (1, 0, (2,) + default_selection()[1:]),
])
def test_bad_state(arguments):
    with pytest.raises(ValueError):
        scan_vector(*arguments)


@pytest.mark.parametrize("vector", ["", "0" * (SCAN_BITS - 1), "0" * (SCAN_BITS + 1), "x" + "0" * (SCAN_BITS - 1),
                                    "z" * SCAN_BITS])
def test_bad_vector(vector):
    with pytest.raises(ValueError):
        parse_vector(vector)
