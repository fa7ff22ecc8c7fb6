import shutil
from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases" / "flow"


def flow_folder(root, setup="setup.rpt", hold="hold.rpt"):
    """A flow folder laid out as the flow script leaves it, from the cases."""
    timing = root / "timing"
    timing.mkdir(parents=True)
    for corner in reports.SETUP_CORNERS:
        shutil.copy(CASES / setup, timing / f"{corner}.setup.rpt")
    for corner in reports.HOLD_CORNERS:
        shutil.copy(CASES / hold, timing / f"{corner}.hold.rpt")
        shutil.copy(CASES / "design.rpt", timing / f"{corner}.design.rpt")
    for folder, name, case in ((reports.LOGS, "5_2_route.log", "route.log"), (reports.REPORTS, "5_route_drc.rpt", "route_drc.rpt")):
        (root / folder).mkdir(parents=True)
        shutil.copy(CASES / case, root / folder / name)
    return root


def test_worst_slack_takes_the_least_path():
    assert reports.worst_slack(CASES / "setup.rpt") == pytest.approx(-2.0951, abs=1e-9)
    assert reports.worst_slack(CASES / "hold.rpt") == pytest.approx(0.2549, abs=1e-9)


def test_worst_slack_in_either_order(tmp_path):
    text = (CASES / "setup.rpt").read_text()
    first, second = text.split("\n\n\nStartpoint:")
    (tmp_path / "swapped.rpt").write_text("Startpoint:" + second + "\n\n" + first + "\n")
    assert reports.worst_slack(tmp_path / "swapped.rpt") == pytest.approx(-2.0951, abs=1e-9)


@pytest.mark.parametrize("name", ["garbled.rpt", "no_paths.rpt", "missing.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(reports.ReportError):
        reports.worst_slack(CASES / name)


def test_slack_sign_must_match_its_state(tmp_path):
    text = (CASES / "hold.rpt").read_text().replace("slack (MET)", "slack (VIOLATED)")
    (tmp_path / "hold.rpt").write_text(text)
    with pytest.raises(reports.ReportError, match="marked VIOLATED"):
        reports.worst_slack(tmp_path / "hold.rpt")


def test_route_violations_known_answer():
    assert reports.route_violations(CASES / "route.log", CASES / "route_drc.rpt") == 2


def test_route_markers_must_match_the_count(tmp_path):
    (tmp_path / "route_drc.rpt").write_text("")
    with pytest.raises(reports.ReportError, match="0 markers where the router counted 2"):
        reports.route_violations(CASES / "route.log", tmp_path / "route_drc.rpt")


def test_route_log_without_count_fails(tmp_path):
    (tmp_path / "route.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(reports.ReportError, match="no count"):
        reports.route_violations(tmp_path / "route.log", CASES / "route_drc.rpt")


def test_figures_of_a_whole_folder(tmp_path):
    result = reports.figures(flow_folder(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(-2.0951, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.2549, abs=1e-9)
    assert result["violations"] == 2
    assert result["cells"] == 649
    assert result["area_um2"] == pytest.approx(7618.56)


def test_hold_takes_the_worst_corner(tmp_path):
    folder = flow_folder(tmp_path)
    text = (CASES / "hold.rpt").read_text().replace("0.2549   slack", "0.0312   slack")
    (folder / "timing" / "ss_n40C_1v60.hold.rpt").write_text(text)
    result = reports.figures(folder)
    assert result["hold_slack_ns"] == pytest.approx(0.0312, abs=1e-9)
    assert result["hold_slack_ff_n40C_1v95_ns"] == pytest.approx(0.2549, abs=1e-9)


def test_missing_corner_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "timing" / "ss_100C_1v60.setup.rpt").unlink()
    with pytest.raises(reports.ReportError, match="missing"):
        reports.figures(folder)


def test_garbled_design_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "timing" / "ss_100C_1v60.design.rpt").write_text("cells\narea_um2 7618.56\n")
    with pytest.raises(reports.ReportError, match="no single count"):
        reports.figures(folder)
