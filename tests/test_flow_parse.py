# ----------------------------------------------------------------------------
# test_flow_parse.py: known-answer tests of flow_figures.py
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow_figures as ff  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")
FILES = ["sta_slow.log", "sta_fast.log", "route.log", "route_drc.rpt", "drc.lyrdb"]


def copy_case(tmp_path, name="good"):
    d = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), d)
    return d


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new))


def test_good_known_answer():
    # setup worst at slow (negative), hold worst at fast: both the sign and a
    # setup/hold swap show
    f = ff.figures(os.path.join(CASES, "good"))
    assert f["setup_slack_ns"] == pytest.approx(-0.125, abs=1e-6)
    assert f["hold_slack_ns"] == pytest.approx(0.031, abs=1e-6)
    assert f["setup_slack_slow_ns"] == pytest.approx(-0.125, abs=1e-6)
    assert f["setup_slack_fast_ns"] == pytest.approx(5.5, abs=1e-6)
    assert f["hold_slack_slow_ns"] == pytest.approx(0.8, abs=1e-6)
    assert f["hold_slack_fast_ns"] == pytest.approx(0.031, abs=1e-6)
    # router's last count 3 (not the first, 12), 2 antenna nets, 1 marker
    assert f["route_drc"] == 3
    assert f["antenna_nets"] == 2
    assert f["klayout_drc"] == 1
    assert f["violations"] == 6
    assert f["logic_cells"] == 372
    assert f["core_area_um2"] == pytest.approx(97.52 * 95.2, rel=1e-6)
    assert f["cell_area_um2"] == pytest.approx(3909.0)


def test_clean_known_answer():
    # empty router report with a last count of 0, no markers
    f = ff.figures(os.path.join(CASES, "clean"))
    assert f["setup_slack_ns"] == pytest.approx(0.4593, abs=1e-6)
    assert f["hold_slack_ns"] == pytest.approx(0.2395, abs=1e-6)
    assert f["violations"] == 0


def test_cli_prints_figures_last():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_figures.py"),
                        os.path.join(CASES, "good")], capture_output=True, text=True)
    assert r.returncode == 0
    lines = r.stdout.splitlines()
    assert lines[-3:] == ["setup_slack_ns = -0.1250", "hold_slack_ns = 0.0310",
                          "violations = 6"]


@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(tmp_path, name):
    d = copy_case(tmp_path)
    (d / name).unlink()
    with pytest.raises(ff.FlowReportError):
        ff.figures(d)


GARBLED = [
    ("sta_slow.log", "worst slack max -0.1250", "worst slack max INF"),
    ("sta_slow.log", "worst slack max -0.1250", "worst slack max"),
    ("sta_slow.log", "worst slack max -0.1250\n", ""),
    ("sta_fast.log", "worst slack min 0.0310", "worst slack min 0.0310\nworst slack min 0.0900"),
    ("sta_fast.log", "worst slack min 0.0310", "worst slack min O.0310"),
    ("sta_fast.log", "kawvo_report corner fast", "kawvo_report corner slow"),
    ("sta_fast.log", "kawvo_report end", "[ERROR STA-0000] cannot read"),
    ("sta_slow.log", "Found 2 net violations.", "Found two net violations."),
    ("sta_slow.log", "Design area 3909 um^2", "Design area um^2"),
    ("route.log", "= 3.", "= ?."),
    ("route.log", "[INFO ANT-0002] Found 0 net violations.\n", ""),
    ("route_drc.rpt", "violation type: Cut Spacing", "Cut Spacing"),
    ("drc.lyrdb", "</report-database>", ""),
    ("drc.lyrdb", "<top-cell>kawvo_cal</top-cell>", "<top-cell>other</top-cell>"),
    ("drc.lyrdb", " <items>", " <itemz>"),
]


@pytest.mark.parametrize("name,old,new", GARBLED)
def test_garbled_fails(tmp_path, name, old, new):
    d = copy_case(tmp_path)
    edit(d / name, old, new)
    with pytest.raises(ff.FlowReportError):
        ff.figures(d)


def test_garbled_route_report_fails_when_clean(tmp_path):
    d = copy_case(tmp_path, "clean")
    (d / "route_drc.rpt").write_text("garbage\n")
    with pytest.raises(ff.FlowReportError):
        ff.figures(d)


def test_cli_garbled_prints_nothing(tmp_path):
    d = copy_case(tmp_path)
    edit(d / "sta_fast.log", "worst slack min 0.0310", "worst slack min nan")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_figures.py"), str(d)],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert r.stdout == ""


def test_run_flow_without_orfs_fails(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    r = subprocess.run(["bash", os.path.join(ROOT, "flow", "run_flow.sh"), str(tmp_path / "b")],
                       capture_output=True, text=True, env=env, timeout=60)
    assert r.returncode != 0
    assert "=" not in r.stdout
