"""Figures of the decimator's flow from its routed timing reports and the router's log."""

import re
import sys
from pathlib import Path

SETUP_CORNERS = ("ss_100C_1v60", "ss_n40C_1v60")
HOLD_CORNERS = ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")
RESULTS = Path("orfs/results/sky130hd/decimator/base")
LOGS = Path("orfs/logs/sky130hd/decimator/base")
REPORTS = Path("orfs/reports/sky130hd/decimator/base")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)


class ReportError(RuntimeError):
    """A report that is missing or does not hold what is read from it. The message names the file."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def worst_slack(path):
    """Least slack of the paths in an OpenSTA report_checks report, in ns."""
    text = _text(path)
    found = SLACK.findall(text)
    if not found:
        raise ReportError(f"{path}: no path with a slack")
    if text.count("Startpoint:") != len(found):
        raise ReportError(f"{path}: {text.count('Startpoint:')} paths but {len(found)} slacks")
    for value, state in found:
        if (float(value) < 0) != (state == "VIOLATED"):
            raise ReportError(f"{path}: slack {value} marked {state}")
    return min(float(value) for value, _ in found)


def route_violations(log, markers):
    """Violations left by the detailed router: its last count in the log, which the marker file must match."""
    counts = VIOLATIONS.findall(_text(log))
    if not counts:
        raise ReportError(f"{log}: the router gave no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", _text(markers), re.MULTILINE))
    if listed != count:
        raise ReportError(f"{markers}: {listed} markers where the router counted {count}")
    return count


def design(path):
    """Logic cells and their area from the design report that the timing script writes."""
    text = _text(path)
    cells = re.findall(r"^cells (\d+)$", text, re.MULTILINE)
    area = re.findall(r"^area_um2 (\d+(?:\.\d+)?)$", text, re.MULTILINE)
    if len(cells) != 1 or len(area) != 1 or int(cells[0]) == 0:
        raise ReportError(f"{path}: no single count of cells and area")
    return int(cells[0]), float(area[0])


def figures(folder):
    folder = Path(folder)
    timing = folder / "timing"
    setup = {corner: worst_slack(timing / f"{corner}.setup.rpt") for corner in SETUP_CORNERS}
    hold = {corner: worst_slack(timing / f"{corner}.hold.rpt") for corner in HOLD_CORNERS}
    cells, area = design(timing / f"{SETUP_CORNERS[0]}.design.rpt")
    result = {f"setup_slack_{corner}_ns": value for corner, value in setup.items()}
    result.update({f"hold_slack_{corner}_ns": value for corner, value in hold.items()})
    result["setup_slack_ns"] = min(setup.values())
    result["hold_slack_ns"] = min(hold.values())
    result["violations"] = route_violations(folder / LOGS / "5_2_route.log", folder / REPORTS / "5_route_drc.rpt")
    result["cells"] = cells
    result["area_um2"] = area
    return result


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: reports.py FLOW_FOLDER")
    try:
        result = figures(sys.argv[1])
    except ReportError as error:
        print(f"decimator_flow: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
