# ----------------------------------------------------------------------------
# test_cells2spice.py: tests of the gate netlist to SPICE generator
# ----------------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import cells2spice as c2s  # noqa: E402

CASES = os.path.join(HERE, "cases", "cells2spice")
CELLS = os.path.join(CASES, "cells.spice")
DIRS = os.path.join(CASES, "dirs.v")


def run(case, tmp_path, dirs=DIRS):
    out = tmp_path / "out.spice"
    argv = [os.path.join(CASES, case), CELLS, "--name", "top_cells", "-o", str(out)]
    if dirs:
        argv += ["--dirs", dirs]
    rc = c2s.main(argv)
    return rc, (out.read_text() if out.exists() else None)


def subckt(text, name):
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(f".subckt {name} "))
    j = next(k for k in range(i, len(lines)) if lines[k].startswith(".ends"))
    return lines[i:j + 1]


def test_ports_supplies_and_pin_order(tmp_path):
    rc, text = run("good.v", tmp_path)
    assert rc == 0
    top = subckt(text, "top_cells")
    # vdd vss, then the module's ports in order, bus bits LSB first
    assert top[0] == ".subckt top_cells vdd vss clk a0 a1 y0 y1 z"
    inst = {ln.split()[0]: ln.split()[1:] for ln in top[1:-1]}
    # nand2's own port order is B A VGND VNB VPB VPWR Y: .A(a[0]) .B(s[3]) must swap
    assert inst["x_1_"] == ["s_3", "a0", "vss", "vss", "vdd", "vdd", "_0_", "tk__nand2_1"]
    assert inst["x_4_"] == ["_0_", "clk", "vss", "vss", "vdd", "vdd", "z", "tk__nand2_1"]
    assert inst["xu_inv_2_reg"] == ["_0_", "vss", "vss", "vdd", "vdd", "y1", "tk__inv_1"]
    assert inst["x_2_"] == ["a1", "vss", "vss", "vdd", "vdd", "y0", "tk__inv_1"]
    # the tie cell's unused output LO gets a net of its own (header continued with +)
    assert inst["x_3_"] == ["vss", "vss", "vdd", "vdd", "s_3", "_3__LO_open", "tk__tie_1"]
    assert len(inst) == 5


def test_cells_copied_verbatim_and_only_those_used(tmp_path):
    rc, text = run("good.v", tmp_path)
    assert rc == 0
    lib = open(CELLS).read()
    for cell in ("tk__nand2_1", "tk__inv_1", "tk__tie_1"):
        body = "\n".join(subckt(text, cell))
        assert body in lib
    assert "tk__unused_1" not in text
    head = text.splitlines()[:6]
    assert any("generated" in ln.lower() for ln in head)
    assert any("good.v" in ln for ln in head) and any("cells.spice" in ln for ln in head)


@pytest.mark.parametrize("case, why", [
    ("missing_cell.v", "not in"),
    ("garbled.v", "cannot read"),
    ("constant.v", "constant"),
    ("open_input.v", "left open"),
])
def test_bad_netlists_fail(case, why, tmp_path, capsys):
    rc, text = run(case, tmp_path)
    assert rc == 1 and text is None
    assert why in capsys.readouterr().err


def test_open_output_needs_directions(tmp_path):
    # without the directions file the tie cell's open LO cannot be told from an input
    rc, text = run("good.v", tmp_path, dirs=None)
    assert rc == 1 and text is None


def test_missing_files_fail(tmp_path):
    rc, _ = run("no_such.v", tmp_path)
    assert rc == 1
    out = tmp_path / "o.spice"
    assert c2s.main([os.path.join(CASES, "good.v"), os.path.join(CASES, "no_such.spice"),
                     "--dirs", DIRS, "--name", "t", "-o", str(out)]) == 1
    assert not out.exists()


def test_assign_refused(tmp_path):
    src = open(os.path.join(CASES, "good.v")).read()
    bad = tmp_path / "assign.v"
    bad.write_text(src.replace("  wire _0_;", "  wire _0_;\n  assign z = y[0];"))
    out = tmp_path / "o.spice"
    assert c2s.main([str(bad), CELLS, "--dirs", DIRS, "--name", "t", "-o", str(out)]) == 1
    assert not out.exists()
