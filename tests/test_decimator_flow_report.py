import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import decimator_flow_report as report  # noqa: E402
from decimator_flow_report import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROUTE_LOG = CASES / "decimator_route.log"
STA_LOG = CASES / "decimator_sta_fast.log"


def write(path, text):
    path.write_text(text)
    return path


# ROUTE
def test_clean_route(tmp_path):
    assert report.route_violations(ROUTE_LOG, write(tmp_path / "drc.rpt", "")) == 0


def test_route_with_two_violations(tmp_path):
    log = write(tmp_path / "route.log", ROUTE_LOG.read_text().replace("Number of violations = 0.", "Number of violations = 2."))
    assert report.route_violations(log, CASES / "decimator_route_two.rpt") == 2


def test_route_report_must_agree_with_log():
    with pytest.raises(ReportError, match="lists 2 violations where the route log counts 0"):
        report.route_violations(ROUTE_LOG, CASES / "decimator_route_two.rpt")


def test_unfinished_route(tmp_path):
    log = write(tmp_path / "route.log", ROUTE_LOG.read_text().replace("Complete detail routing", "Start detail routing"))
    with pytest.raises(ReportError, match="did not complete"):
        report.route_violations(log, write(tmp_path / "drc.rpt", ""))


def test_route_log_without_count(tmp_path):
    text = "\n".join(line for line in ROUTE_LOG.read_text().splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError, match="no violation count"):
        report.route_violations(write(tmp_path / "route.log", text), write(tmp_path / "drc.rpt", ""))


def test_missing_route_report(tmp_path):
    with pytest.raises(ReportError, match="no such file"):
        report.route_violations(ROUTE_LOG, tmp_path / "absent.rpt")


# TIMING
def test_slacks():
    assert report.slacks(STA_LOG, "fast") == (773.9023, 0.1418)


def test_slacks_of_other_corner_missing():
    with pytest.raises(ReportError, match="0 lines of setup_slack_slow_ns"):
        report.slacks(STA_LOG, "slow")


@pytest.mark.parametrize("old, new, message", [
    ("hold_slack_fast_ns = 0.1418", "hold_slack_fast_ns = nan", "not a slack"),
    ("hold_slack_fast_ns = 0.1418", "hold_slack_fast_ns = 1e+30", "not a slack"),
    ("hold_slack_fast_ns = 0.1418", "hold_slack_fast_ns = 1000000000000000019884624838656.0000", "no path is constrained"),
    ("hold_slack_fast_ns = 0.1418", "", "0 lines of hold_slack_fast_ns"),
    ("hold_slack_fast_ns = 0.1418", "hold_slack_fast_ns = 0.1418\nhold_slack_fast_ns = 0.2", "2 lines of hold_slack_fast_ns"),
    ("[INFO ORD-0030] Using 2 thread(s).", "Warning: There are 17 unconstrained endpoints.", "unconstrained endpoints"),
    ("[INFO ORD-0030] Using 2 thread(s).", "[ERROR STA-0123] cannot read", "cannot read"),
])
def test_garbled_timing_log(tmp_path, old, new, message):
    text = STA_LOG.read_text()
    assert old in text
    with pytest.raises(ReportError, match=message):
        report.slacks(write(tmp_path / "sta.log", text.replace(old, new)), "fast")


def test_missing_timing_log(tmp_path):
    with pytest.raises(ReportError, match="no such file"):
        report.slacks(tmp_path / "sta_fast.log", "fast")


def test_negative_slack_is_read(tmp_path):
    text = STA_LOG.read_text().replace("hold_slack_fast_ns = 0.1418", "hold_slack_fast_ns = -0.0312")
    assert report.slacks(write(tmp_path / "sta.log", text), "fast")[1] == -0.0312


# WHOLE REPORT
def test_main_fails_on_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["decimator_flow_report.py", str(tmp_path)])
    assert report.main() == 1
    assert "no such file" in capsys.readouterr().err


# CELL COUNT
def test_cell_counts(tmp_path):
    metrics = '{"finish__design__instance__count__stdcell": 1182, "finish__design__instance__count__class:tap_cell": 270}'
    assert report.cell_counts(write(tmp_path / "6_report.json", metrics)) == (1182, 270)


@pytest.mark.parametrize("text", ["", "{", '{"finish__design__instance__count__stdcell": 1182}',
                                  '{"finish__design__instance__count__stdcell": "many", "finish__design__instance__count__class:tap_cell": 0}'])
def test_bad_cell_counts(tmp_path, text):
    with pytest.raises(ReportError):
        report.cell_counts(write(tmp_path / "6_report.json", text))
