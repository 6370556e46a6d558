# ----------------------------------------------------------------------------
# test_run_ngspice.py: the command benches' ngspice runner
# ----------------------------------------------------------------------------
import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "scripts"))
import kawvo_meas as km  # noqa: E402


def fake_ngspice(tmp_path, log_text, rc=0):
    """An ngspice stand-in on PATH that writes log_text to its -o file."""
    b = tmp_path / "bin"
    b.mkdir()
    f = b / "ngspice"
    f.write_text("#!/bin/sh\nwhile [ $# -gt 0 ]; do [ \"$1\" = -o ] && log=$2; shift; done\n"
                 f"cat > \"$log\" <<'END'\n{log_text}\nEND\nexit {rc}\n")
    f.chmod(f.stat().st_mode | stat.S_IEXEC)
    return str(b)


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    d = tmp_path / "run"
    d.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(d))
    return d


def test_clean_log_returned(tmp_path, run_dir, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "acfit 8 0.9 -0.006 0.02")
                       + os.pathsep + os.environ["PATH"])
    out = km.run_ngspice("a.sp", "deck\n.end\n", quiet=True)
    assert "acfit 8 0.9" in out
    assert (run_dir / "a.sp").read_text() == "deck\n.end\n"


@pytest.mark.parametrize("log,rc,extra", [
    ("Error: no such vector", 0, ()),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-6", 0, ()),
    ("all fine", 1, ()),
    ("Note: Transient op started", 0, ("transient op",)),
])
def test_bad_runs_fail(tmp_path, run_dir, monkeypatch, log, rc, extra):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log, rc) + os.pathsep
                       + os.environ["PATH"])
    with pytest.raises(km.MeasError):
        km.run_ngspice("a.sp", "deck\n", also_bad=extra, quiet=True)


def test_node_named_error_is_no_complaint(tmp_path, run_dir, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "v(error) = 0.000000e+00")
                       + os.pathsep + os.environ["PATH"])
    km.run_ngspice("a.sp", "deck\n", quiet=True)


def test_unset_run_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(km.MeasError):
        km.run_ngspice("a.sp", "deck\n")
