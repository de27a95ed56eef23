import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import linearity  # noqa: E402
from linearity import paired  # noqa: E402

TRIMMED = (1, 0, 1)
RESET = (1, 1, 0)


def test_two_temperatures_of_one_selection_pair_in_order():
    wanted = {"after_105": (TRIMMED, 105), "after_27": (TRIMMED, 27), "after_-40": (TRIMMED, -40)}
    assert paired(wanted) == [["after_105", "after_27"], ["after_-40"]]


def test_pair_keeps_the_order_given():
    wanted = {"after_27": (TRIMMED, 27), "after_105": (TRIMMED, 105)}
    assert paired(wanted) == [["after_27", "after_105"]]


def test_other_selection_or_same_temperature_stays_alone():
    assert paired({"after_27": (TRIMMED, 27), "before": (RESET, 27)}) == [["after_27"], ["before"]]
    assert paired({"a": (TRIMMED, 27), "b": (TRIMMED, 27)}) == [["a"], ["b"]]
    wanted = {"after_105": (TRIMMED, 105), "after_27": (TRIMMED, 27), "after_-40": (TRIMMED, -40),
              "before": (RESET, 27)}
    assert paired(wanted) == [["after_105", "after_27"], ["after_-40"], ["before"]]


def test_garbled_wanted_fails():
    with pytest.raises((TypeError, ValueError)):
        paired({"after_27": 27})


def test_cell_sweeps_decks_carry_each_pair_at_its_two_temperatures(monkeypatch):
    captured = {}

    def fake(decks):
        captured.update(decks)
        raise RuntimeError("stop")

    monkeypatch.setattr(linearity, "simulate", fake)
    monkeypatch.setattr(linearity, "state", lambda *args, **kwargs: {"scan": (args, kwargs)})

    class Result:
        mean_unit_a = 2e-6

    wanted = {"after_105": (TRIMMED, 105), "after_27": (TRIMMED, 27), "after_-40": (TRIMMED, -40)}
    with pytest.raises(RuntimeError):
        linearity.cell_sweeps({}, Result(), wanted, 1.08)
    assert list(captured) == ["die", "after_105+after_27", "after_-40"]
    assert captured["die"][1:3] == (1.2, (27,))
    assert captured["after_105+after_27"][1:3] == (1.08, (105, 27))
    assert captured["after_-40"][1:3] == (1.08, (-40,))
    assert len(captured["after_105+after_27"][0]) == len(captured["after_-40"][0])
