import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from power import printed  # noqa: E402

LOG = """second_w            =  1.589196e-06 from=  3.000000e-08 to=  5.000765e-08
scan_mw = 1.584505e-03
cycle_change_pct = 5.902985e-01
"""


def test_known_values():
    values = printed(LOG, ["scan_mw", "cycle_change_pct"])
    assert values == {"scan_mw": pytest.approx(1.584505e-3), "cycle_change_pct": pytest.approx(0.5902985)}


def test_measure_lines_are_not_printed_values():
    with pytest.raises(ValueError, match="second_w printed 0 times"):
        printed(LOG, ["second_w"])


def test_missing_value_fails():
    with pytest.raises(ValueError, match="total_mw"):
        printed(LOG, ["scan_mw", "total_mw"])


def test_value_printed_twice_fails():
    with pytest.raises(ValueError, match="2 times"):
        printed(LOG + "scan_mw = 2.0e-03\n", ["scan_mw"])


@pytest.mark.parametrize("garbled", ["nan", "inf", "1.2.3", "mW"])
def test_garbled_value_fails(garbled):
    with pytest.raises(ValueError):
        printed(f"scan_mw = {garbled}\n", ["scan_mw"])
