import json
import shutil
from pathlib import Path

import pytest

from measure import flow

CASE = Path(__file__).parent / "cases" / "flow"
REPORTS = Path("reports") / flow.DESIGN
LOGS = Path("logs") / flow.DESIGN


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


# FIGURES

def test_known_case(work):
    figures = flow.figures(work)
    assert figures["setup_slack_slow_ns"] == pytest.approx(4.2462)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3772)
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.6849)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.1577)
    assert figures["route_violations"] == 2
    assert figures["cell_count"] == 118
    assert figures["flow_hold_slack_ns"] == pytest.approx(0.154657)
    assert figures["flow_wall_s"] == pytest.approx(68.75)
    assert figures["flow_cpu_s"] == pytest.approx(77.54)


def test_corners_are_not_swapped(work):
    slow = work / REPORTS / "arbiter_slow.rpt"
    fast = work / REPORTS / "arbiter_fast.rpt"
    slow_text, fast_text = slow.read_text(), fast.read_text()
    slow.write_text(fast_text)
    fast.write_text(slow_text)
    figures = flow.figures(work)
    assert figures["hold_slack_slow_ns"] == pytest.approx(-0.1577)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.3772)


def test_supply_current_scaled_to_one_volt(work):
    # 1.44 uW of dynamic power at 1.2 V is 1.2 uA there and 1.0 uA at 1.0 V; 12 nW of leakage adds 10 nA.
    assert flow.figures(work)["supply_current_na"] == pytest.approx(1010.0)


# BROKEN INPUTS

@pytest.mark.parametrize("name", ["arbiter_slow.rpt", "arbiter_fast.rpt", "arbiter_power.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(work, name):
    (work / REPORTS / name).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_garbled_slack_fails(work):
    path = work / REPORTS / "arbiter_slow.rpt"
    path.write_text(path.read_text().replace("setup_slack_ns 4.2462", "setup_slack_ns INF"))
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_unparsed_line_fails(work):
    path = work / REPORTS / "arbiter_fast.rpt"
    path.write_text(path.read_text() + "Warning: no paths found\n")
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_missing_key_fails(work):
    path = work / REPORTS / "arbiter_fast.rpt"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("hold_slack")))
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_route_counts_must_agree(work):
    path = work / LOGS / "5_2_route.json"
    values = json.loads(path.read_text())
    values["detailedroute__route__drc_errors"] = 0
    path.write_text(json.dumps(values))
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_dropped_parasitics_fail(work):
    path = work / "corner_slow.log"
    path.write_text(path.read_text() + "[WARNING STA-1650] 6_final.spef line 2054, net clkbuf_0_in\\[1\\] not found.\n")
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_missing_final_metric_fails(work):
    path = work / LOGS / "6_report.json"
    values = json.loads(path.read_text())
    del values["finish__timing__setup__ws"]
    path.write_text(json.dumps(values))
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_garbled_time_fails(work):
    (work / "time.txt").write_text("Command terminated by signal 9\n")
    with pytest.raises(flow.FlowError):
        flow.figures(work)
