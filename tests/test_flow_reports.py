import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

from reports import ReportError, figures, timing_paths, unconstrained, worst  # noqa: E402


def path(start, end, kind, corner, slack):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)
Endpoint: {end} (output port clocked by clk)
Path Group: clk
Path Type: {kind}
Corner: {corner}

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                            0.000    0.000   clock clk (rise edge)
                   0.014    0.000    0.412 ^ q/CLK (sg13g2_dfrbpq_1)
                                     0.631   data arrival time
---------------------------------------------------------------------------------
                                     0.500   data required time
                                    -0.631   data arrival time
---------------------------------------------------------------------------------
{slack:33.3f}   slack ({verdict})

"""


def report(*paths, unconstrained_count="0"):
    return (f"unconstrained endpoints\nunconstrained endpoint count = {unconstrained_count}\n"
            "worst max paths at slow\n" + "".join(paths))


def every_corner(slow_setup=5.0, slow_hold=0.2, fast_setup=6.0, fast_hold=0.1):
    return report(path("a", "b", "max", "slow", slow_setup), path("c", "d", "min", "slow", slow_hold),
                  path("e", "f", "max", "fast", fast_setup), path("g", "h", "min", "fast", fast_hold))


def write(folder, text, violations=0, cells=1268):
    (folder / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    (folder / "final.json").write_text(json.dumps({"finish__design__instance__count": cells,
                                                   "finish__design__instance__area": 25368.9,
                                                   "finish__design__core__area": 47056.5,
                                                   "finish__design__die__area": 64518.5}))
    (folder / "slack.rpt").write_text(text)
    return folder / "route.json", folder / "final.json", folder / "slack.rpt"


def test_known_answer(tmp_path):
    values, chosen = figures(*write(tmp_path, every_corner(), violations=3))
    assert values["route_violations"] == 3
    assert values["slack_slow_ns"] == pytest.approx(0.2)
    assert values["slack_fast_ns"] == pytest.approx(0.1)
    assert values["setup_slow_ns"] == pytest.approx(5.0)
    assert values["hold_fast_ns"] == pytest.approx(0.1)
    assert values["cell_count"] == 1268
    assert chosen["slow", "hold"].end == "d"


def test_negative_slack_is_kept_with_its_sign():
    paths = timing_paths(report(path("a", "b", "min", "fast", -0.125)))
    assert paths[0].slack == pytest.approx(-0.125)
    assert paths[0].kind == "hold"


@pytest.mark.parametrize("first, second", [(0.3, -0.05), (-0.05, 0.3)])
def test_worst_of_two_in_either_order(first, second):
    paths = timing_paths(report(path("a", "b", "max", "slow", first), path("c", "d", "max", "slow", second)))
    assert worst(paths, "slow").slack == pytest.approx(-0.05)


@pytest.mark.parametrize("setup, hold", [(0.4, 1.5), (1.5, 0.4)])
def test_corner_figure_is_worse_of_setup_and_hold(tmp_path, setup, hold):
    values, _ = figures(*write(tmp_path, every_corner(slow_setup=setup, slow_hold=hold)))
    assert values["slack_slow_ns"] == pytest.approx(0.4)


def test_corners_are_kept_apart(tmp_path):
    values, _ = figures(*write(tmp_path, every_corner(slow_hold=2.0, fast_hold=-0.3)))
    assert values["slack_slow_ns"] == pytest.approx(2.0)
    assert values["slack_fast_ns"] == pytest.approx(-0.3)


def test_missing_corner_fails(tmp_path):
    text = report(path("a", "b", "max", "slow", 5.0), path("c", "d", "min", "slow", 0.2))
    with pytest.raises(ReportError, match="fast"):
        figures(*write(tmp_path, text))


def test_missing_report_fails(tmp_path):
    route, final, slack = write(tmp_path, every_corner())
    slack.unlink()
    with pytest.raises(ReportError):
        figures(route, final, slack)


def test_missing_metric_fails(tmp_path):
    route, final, slack = write(tmp_path, every_corner())
    route.write_text("{}")
    with pytest.raises(ReportError, match="drc_errors"):
        figures(route, final, slack)


def test_garbled_metrics_fail(tmp_path):
    route, final, slack = write(tmp_path, every_corner())
    route.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(ReportError):
        figures(route, final, slack)


def test_garbled_slack_fails():
    text = report(path("a", "b", "max", "slow", 0.5)).replace("0.500   slack (MET)", "n/a   slack (MET)")
    with pytest.raises(ReportError, match="slack lines"):
        timing_paths(text)


def test_verdict_against_sign_fails():
    text = report(path("a", "b", "max", "slow", 0.5)).replace("(MET)", "(VIOLATED)")
    with pytest.raises(ReportError, match="VIOLATED"):
        timing_paths(text)


def test_unconstrained_endpoints_fail(tmp_path):
    text = every_corner().replace("count = 0", "count = 19")
    assert unconstrained(text) == 19
    with pytest.raises(ReportError, match="unconstrained"):
        figures(*write(tmp_path, text))


def test_unconstrained_count_required(tmp_path):
    # check_setup's sentence alone, or none at all, is no count
    text = every_corner().replace("unconstrained endpoint count = 0\n", "")
    for missing in (text, text + "Warning: There are 19 unconstrained endpoints.\n"):
        with pytest.raises(ReportError, match="printed 0 times"):
            figures(*write(tmp_path, missing))


def test_unconstrained_count_garbled(tmp_path):
    for count in ("", "-1", "1.5", "none"):
        with pytest.raises(ReportError, match="unconstrained endpoint count"):
            unconstrained(every_corner().replace("count = 0", f"count = {count}"))
    with pytest.raises(ReportError, match="printed 2 times"):
        unconstrained(every_corner() + "unconstrained endpoint count = 0\n")


def test_unconstrained_counts_disagree():
    with pytest.raises(ReportError, match="check_setup finds 3"):
        unconstrained(every_corner() + "Warning: There are 3 unconstrained endpoints.\n")
