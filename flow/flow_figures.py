# ----------------------------------------------------------------------------
# flow_figures.py: the routed block's figures from the tools' reports
# ----------------------------------------------------------------------------
# A missing file, a missing or doubled line or an unread number fails.

import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

CORNERS = ("slow", "fast")
NUM = r"(-?\d+(?:\.\d+)?)"


class FlowReportError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def _one(text, pattern, what, path):
    hits = re.findall(pattern, text, flags=re.M)
    if len(hits) != 1:
        raise FlowReportError(f"{path}: {len(hits)} lines of {what}, expected 1")
    return hits[0]


def parse_sta(path, corner):
    """Worst setup (max) and hold (min) slack in ns of one corner's session."""
    text = _read(path)
    first = _one(text, r"^kawvo_report corner (\S+)$", "corner", path)
    if first != corner:
        raise FlowReportError(f"{path}: corner {first}, expected {corner}")
    if not re.search(r"^kawvo_report end$", text, flags=re.M):
        raise FlowReportError(f"{path}: session did not reach its end")
    if re.search(r"^\[ERROR", text, flags=re.M):
        raise FlowReportError(f"{path}: the session reports an error")
    setup = float(_one(text, rf"^worst slack max {NUM}$", "worst slack max", path))
    hold = float(_one(text, rf"^worst slack min {NUM}$", "worst slack min", path))
    return {"setup": setup, "hold": hold}


def parse_size(path):
    """Antenna violations, logic cells, core and cell area from the slow session."""
    text = _read(path)
    nets = int(_one(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$",
                    "antenna nets", path))
    pins = int(_one(text, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$",
                    "antenna pins", path))
    cells = int(_one(text, r"^kawvo_report logic_cells (\d+)$", "logic cells", path))
    core = _one(text, rf"^kawvo_report core_um {NUM} {NUM}$", "core size", path)
    area, util = _one(text, rf"^Design area {NUM} um\^2 {NUM}% utilization\.$",
                      "design area", path)
    return {
        "antenna_nets": nets,
        "antenna_pins": pins,
        "logic_cells": cells,
        "core_area_um2": float(core[0]) * float(core[1]),
        "cell_area_um2": float(area),
        "utilisation_pct": float(util),
    }


def parse_route(log_path, rpt_path):
    """Violations left by the detailed router: its last count, and its report."""
    text = _read(log_path)
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$",
                        text, flags=re.M)
    if not counts:
        raise FlowReportError(f"{log_path}: no violation count of the router")
    if not re.search(r"^\[INFO ANT-0002\] Found \d+ net violations\.$", text, flags=re.M):
        raise FlowReportError(f"{log_path}: routing did not reach its antenna check")
    last = int(counts[-1])
    rpt = _read(rpt_path)
    listed = len(re.findall(r"^\s*violation type:", rpt, flags=re.M))
    if rpt.strip() and listed == 0:
        raise FlowReportError(f"{rpt_path}: not a router violation report")
    if listed != last:
        raise FlowReportError(
            f"{rpt_path}: {listed} violations listed, the router counted {last}")
    return last


def parse_lyrdb(path, top="kawvo_cal"):
    """Markers in a KLayout report database of the final GDS."""
    _read(path)
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as err:
        raise FlowReportError(f"{path}: {err}") from err
    if root.tag != "report-database":
        raise FlowReportError(f"{path}: not a KLayout report database")
    cell = root.findtext("top-cell")
    if cell != top:
        raise FlowReportError(f"{path}: top cell {cell}, expected {top}")
    if not root.findall("categories/category"):
        raise FlowReportError(f"{path}: no rule was run")
    items = root.find("items")
    if items is None:
        raise FlowReportError(f"{path}: no items section")
    return len(items.findall("item"))


def figures(folder):
    folder = Path(folder)
    sta = {c: parse_sta(folder / f"sta_{c}.log", c) for c in CORNERS}
    size = parse_size(folder / "sta_slow.log")
    route = parse_route(folder / "route.log", folder / "route_drc.rpt")
    drc = parse_lyrdb(folder / "drc.lyrdb")
    out = {}
    for c in CORNERS:
        out[f"setup_slack_{c}_ns"] = sta[c]["setup"]
        out[f"hold_slack_{c}_ns"] = sta[c]["hold"]
    out["route_drc"] = route
    out["antenna_nets"] = size["antenna_nets"]
    out["antenna_pins"] = size["antenna_pins"]
    out["klayout_drc"] = drc
    for k in ("logic_cells", "core_area_um2", "cell_area_um2", "utilisation_pct"):
        out[k] = size[k]
    out["setup_slack_ns"] = min(sta[c]["setup"] for c in CORNERS)
    out["hold_slack_ns"] = min(sta[c]["hold"] for c in CORNERS)
    out["violations"] = route + size["antenna_nets"] + drc
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py REPORT_FOLDER", file=sys.stderr)
        return 2
    try:
        figs = figures(argv[1])
    except FlowReportError as err:
        print(f"flow_figures: {err}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
