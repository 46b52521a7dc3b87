# ----------------------------------------------------------------------------
# test_flow_figures.py   known answers for the flow report readers
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import run_flow  # noqa: E402
from flow_reports import write_tree  # noqa: E402


def test_known_tree(tmp_path):
    results, counts, powers = run_flow.figures(write_tree(tmp_path, setup=7.5, hold=0.12))
    assert results["setup_slack_ns"] == pytest.approx(7.5)
    assert results["hold_slack_ns"] == pytest.approx(0.12)
    assert results["violations"] == 0
    assert powers == pytest.approx({"slow": 130e-6, "fast": 197e-6})
    assert results["logic_power_uw"] == pytest.approx(197.0)


@pytest.mark.parametrize("slow, fast", [(130e-6, 197e-6), (197e-6, 130e-6)])
def test_power_takes_the_larger_corner(tmp_path, slow, fast):
    results, _, _ = run_flow.figures(write_tree(tmp_path, powers={"slow": slow, "fast": fast}))
    assert results["logic_power_uw"] == pytest.approx(197.0)


def test_negative_slack_kept_with_its_sign(tmp_path):
    results, _, _ = run_flow.figures(write_tree(tmp_path, setup=-0.31, hold=-0.02))
    assert results["setup_slack_ns"] == pytest.approx(-0.31)
    assert results["hold_slack_ns"] == pytest.approx(-0.02)


def test_violations_add_up(tmp_path):
    results, counts, _ = run_flow.figures(
        write_tree(tmp_path, route_drc=3, antenna_nets=1, max_slew=2, drc_items=4))
    assert counts["klayout_drc"] == 4
    assert results["violations"] == 10


@pytest.mark.parametrize("key", [
    "finish__timing__setup__ws",
    "finish__timing__hold__ws",
    "detailedroute__route__drc_errors",
    "finish__timing__drv__max_fanout",
])
def test_missing_metric_fails(tmp_path, key):
    with pytest.raises(run_flow.FlowError, match=key):
        run_flow.figures(write_tree(tmp_path, drop_metric=key))


@pytest.mark.parametrize("name", [
    "logs/ihp-sg13g2/sar_ctrl/base/6_report.json",
    "reports/ihp-sg13g2/sar_ctrl/base/6_finish.rpt",
    "reports/ihp-sg13g2/sar_ctrl/base/6_drc_flow.lyrdb",
])
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(write_tree(tmp_path, drop_file=name))


def test_missing_corner_power_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="fast"):
        run_flow.figures(write_tree(tmp_path, powers={"slow": 130e-6}))


def test_garbled_power_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="unreadable"):
        run_flow.figures(write_tree(tmp_path, garble_power=True))


def test_garbled_metrics_fail(tmp_path):
    work = write_tree(tmp_path)
    (work / "logs/ihp-sg13g2/sar_ctrl/base/6_report.json").write_text('{"finish__timing__setup__ws": ')
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(work)


def test_truncated_drc_report_fails(tmp_path):
    work = write_tree(tmp_path, drc_items=2)
    path = work / "reports/ihp-sg13g2/sar_ctrl/base/6_drc_flow.lyrdb"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(work)


def test_script_exits_nonzero_without_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run_flow.main(["run_flow.py", str(tmp_path / "work")]) == 1


def test_work_folder_in_sources_refused():
    assert run_flow.main(["run_flow.py", str(ROOT / "flow" / "work")]) == 2
