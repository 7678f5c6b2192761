import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow_work"
STAGE = Path("ihp-sg13g2/tw_seq/base")

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "flow_report.py")
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "work"
    shutil.copytree(CASE, copy)
    return copy


def test_known_case():
    assert flow_report.collect(CASE) == {
        "violations": 3,
        "worst_slack_slow_ns": pytest.approx(0.3175),
        "worst_slack_fast_ns": pytest.approx(-0.0210),
        "routed_failures": 1,
        "routed_unknown_outputs": 2,
    }


def test_known_case_prints_figures_and_fails(capsys):
    assert flow_report.main(["flow_report.py", str(CASE)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3",
        "worst_slack_slow_ns = 0.3175",
        "worst_slack_fast_ns = -0.0210",
        "routed_failures = 1",
        "routed_unknown_outputs = 2",
    ]


def test_clean_testbenches_pass(work, capsys):
    (work / "routed_tb_fast.log").write_text("failures = 0\n")
    (work / "routed_reset_tb.log").write_text("unknown_outputs = 0\n")
    assert flow_report.main(["flow_report.py", str(work)]) == 0
    assert "routed_failures = 0" in capsys.readouterr().out


@pytest.mark.parametrize("setup, hold, worst", [(0.5, 0.2, 0.2), (0.2, 0.5, 0.2), (-0.3, 0.1, -0.3), (0.1, -0.3, -0.3)])
def test_worse_of_setup_and_hold(setup, hold, worst):
    text = f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
    assert flow_report.corner_slack(text) == pytest.approx(worst)


def test_drc_count_and_last_route_counts():
    assert flow_report.route_drc_count("") == 0
    log = (CASE / "logs" / STAGE / "5_2_route.log").read_text()
    assert flow_report.route_log_counts(log) == (2, 1)


@pytest.mark.parametrize("name", [
    "reports/ihp-sg13g2/tw_seq/base/5_route_drc.rpt",
    "logs/ihp-sg13g2/tw_seq/base/5_2_route.log",
    "timing_slow.log",
    "timing_fast.log",
    "routed_tb_slow.log",
    "routed_tb_fast.log",
    "routed_reset_tb.log",
])
def test_missing_report_fails(work, name, capsys):
    (work / name).unlink()
    with pytest.raises(flow_report.ReportError, match="missing"):
        flow_report.collect(work)
    assert flow_report.main(["flow_report.py", str(work)]) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name, text", [
    ("reports/ihp-sg13g2/tw_seq/base/5_route_drc.rpt", "violation type: Short\n\tsrcs: net:a\nrouting aborted\n"),
    ("reports/ihp-sg13g2/tw_seq/base/5_route_drc.rpt", "violation type: Short\n\tsrcs: net:a net:b\n"),
    ("logs/ihp-sg13g2/tw_seq/base/5_2_route.log", "[INFO DRT-0194] Start detail routing.\n"),
    ("logs/ihp-sg13g2/tw_seq/base/5_2_route.log", "[INFO DRT-0199]   Number of violations = 2.\n"),
    ("timing_slow.log", "setup_slack_ns = 1.0\nhold_slack_ns = fast\n"),
    ("timing_slow.log", "setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.1\n"),
    ("timing_slow.log", "setup_slack_ns = 1e+30\nhold_slack_ns = 0.2\n"),
    ("timing_fast.log", "[ERROR STA-0164] spef parse error\nsetup_slack_ns = 1.0\nhold_slack_ns = 0.2\n"),
    ("routed_tb_slow.log", "untrimmed 0.75 Tref: lock after 37.0 Tref\n"),
    ("routed_tb_fast.log", "SDF ERROR: routed_fast.sdf:9: Chosen value not defined.\nfailures = 0\n"),
    ("routed_tb_fast.log", 'SDF WARNING: routed_sdf.sv:3: Unable to open SDF file "routed_fast.sdf". Skipping this annotation.\nfailures = 0\n'),
    ("routed_reset_tb.log", "unknown_outputs = x\n"),
])
def test_garbled_report_fails(work, name, text):
    (work / name).write_text(text)
    with pytest.raises(flow_report.ReportError):
        flow_report.collect(work)


def test_drc_report_disagreeing_with_route_log_fails(work):
    drc = work / "reports" / STAGE / "5_route_drc.rpt"
    drc.write_text(drc.read_text().split("violation type: Short")[0])
    with pytest.raises(flow_report.ReportError, match="route log ends on 2"):
        flow_report.collect(work)
