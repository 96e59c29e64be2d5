import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import flow  # noqa: E402
from corvale import flow_reports  # noqa: E402
from corvale.errors import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
STA = (CASES / "flow_sta.txt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()


# Routing

def test_route_violations_from_report_and_log():
    assert flow_reports.route_violations(DRC, ROUTE_LOG) == 2


def test_clean_route():
    assert flow_reports.route_violations("", ROUTE_LOG.replace("= 2.", "= 0.")) == 0


def test_route_log_and_report_disagree():
    with pytest.raises(MeasurementError, match="lists 0"):
        flow_reports.route_violations("", ROUTE_LOG)


@pytest.mark.parametrize("report, log", [(None, ROUTE_LOG), (DRC, None), (DRC, "routing stopped\n"),
                                         ("garbled text\n", ROUTE_LOG)])
def test_route_report_missing_or_garbled(report, log):
    with pytest.raises(MeasurementError):
        flow_reports.route_violations(report, log)


# Slack

def test_setup_and_hold_slack():
    assert flow_reports.worst_slack(STA, "max") == pytest.approx(20.672)
    assert flow_reports.worst_slack(STA, "min") == pytest.approx(35.229)


def test_negative_slack_keeps_its_sign():
    assert flow_reports.worst_slack("worst slack max -118.188\n", "max") == pytest.approx(-118.188)


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack max 1.0\nworst slack max 2.0\n",
                                  "worst slack max 12,5\n"])
def test_slack_missing_or_garbled(text):
    with pytest.raises(MeasurementError):
        flow_reports.worst_slack(text, "max")


def test_worst_in_both_orders():
    assert flow_reports.worst([20.7, -3.5]) == -3.5
    assert flow_reports.worst([-3.5, 20.7]) == -3.5
    with pytest.raises(MeasurementError):
        flow_reports.worst([])


# Cells and power

def test_cells_less_taps_and_fill():
    assert flow_reports.cell_count(STA) == 11142 - 6715 - 336


def test_cell_report_missing():
    with pytest.raises(MeasurementError):
        flow_reports.cell_count(STA.split("Cell type report")[0])


def test_total_power():
    assert flow_reports.total_power_w(STA) == pytest.approx(1.606451e-3)


@pytest.mark.parametrize("text", ["", STA.replace("1.606451e-03 100.0%", "3.212902e-03 100.0%"),
                                  STA.replace("Total                1.102516e-03", "Total                x")])
def test_power_missing_or_garbled(text):
    with pytest.raises(MeasurementError):
        flow_reports.total_power_w(text)


# Committed power figure

def test_power_drift_both_ways():
    assert flow_reports.power_drift_pct(1.02, 1.0) == pytest.approx(2.0)
    assert flow_reports.power_drift_pct(0.98, 1.0) == pytest.approx(2.0)
    assert flow_reports.power_drift_pct(2.0, 1.0) == pytest.approx(100.0)


def test_power_file_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "POWER_FILE", tmp_path / "logic_power.txt")
    flow.write_power(1.60646)
    assert flow_reports.read_logic_power(flow.POWER_FILE.read_text()) == pytest.approx(1.6065)


def test_committed_power_file_reads():
    assert flow_reports.read_logic_power(flow.POWER_FILE.read_text()) > 0
