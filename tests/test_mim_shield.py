# ----------------------------------------------------------------------------
# test_mim_shield.py: tests of the MIM shielding correction
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import mim_shield as ms  # noqa: E402

import klayout.db as kdb  # noqa: E402

TECH = """tech
end
extract
 variants (),(orig),(hrhc)
 lambda 1E6
 variants *
variants (hrhc),(hrlc)
 defaultoverlap     allm4 metal4 allm3 metal3 191.0
variants (),(orig),(si)
 defaultoverlap     allm4 metal4 allm2 metal2 20.33
 defaultoverlap     allm4 metal4 allm3 metal3 84.03
variants (hrlc),(lrlc)
 defaultoverlap     allm4 metal4 allm3 metal3 57.6
variants *
end
"""

NETLIST = """* test
.subckt top a b c vss
X1 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 b a sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 a c sky130_fd_pr__cap_mim_m3_1 l=20
+ w=20
X4 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
C0 a b 20f
C1 c a 50.5f
C2 a vss 3f
.ends
"""


# ---------------------------------------------------------------- the rule

def test_rule_is_the_nominal_variant():
    assert ms.overlap_rule(TECH.splitlines()) == pytest.approx(84.03)


def test_rule_outside_extract_is_not_read():
    text = "drc\n defaultoverlap allm4 metal4 allm3 metal3 99\nend\n"
    with pytest.raises(ms.ShieldError):
        ms.overlap_rule(text.splitlines())


def test_rule_missing_fails():
    text = TECH.replace("allm3 metal3 84.03", "allm2 metal2 84.03")
    with pytest.raises(ms.ShieldError):
        ms.overlap_rule(text.splitlines())


# ---------------------------------------------------------------- the netlist

def caps(lines):
    out = {}
    for ln in lines:
        tok = ln.split()
        if tok and tok[0][0] in "cC":
            out[frozenset(tok[1:3])] = ms.number(tok[3])
    return out


def test_each_plate_pair_loses_rule_times_area():
    areas = {(10.0, 10.0): 96.0, (20.0, 20.0): 380.0}
    lines, rows = ms.correct(NETLIST.splitlines(), areas, 50.0)
    c = caps(lines)
    # two 10 um MIMs on a-b (one drawn the other way up), one 20 um on a-c
    assert c[frozenset("ab")] == pytest.approx(20e-15 - 2 * 96.0 * 50e-18)
    assert c[frozenset("ac")] == pytest.approx(50.5e-15 - 380.0 * 50e-18)
    assert c[frozenset(("a", "vss"))] == pytest.approx(3e-15)
    assert sorted((r[0], r[1], r[2]) for r in rows) == [("a", "b", 2), ("c", "a", 1)]
    # devices untouched
    assert any(ln.startswith("X4 a b vss vss") for ln in lines)


def test_missing_size_fails():
    with pytest.raises(ms.ShieldError, match="no capm of that size"):
        ms.correct(NETLIST.splitlines(), {(10.0, 10.0): 96.0}, 50.0)


def test_plate_pair_without_capacitor_fails():
    text = NETLIST.replace("C1 c a 50.5f\n", "")
    with pytest.raises(ms.ShieldError, match="no coupling capacitor"):
        ms.correct(text.splitlines(), {(10.0, 10.0): 96.0, (20.0, 20.0): 380.0}, 50.0)


def test_more_removed_than_extracted_fails():
    with pytest.raises(ms.ShieldError, match="to remove"):
        ms.correct(NETLIST.splitlines(), {(10.0, 10.0): 96.0, (20.0, 20.0): 380.0}, 150.0)


def test_no_mim_fails():
    text = "\n".join(ln for ln in NETLIST.splitlines() if "cap_mim" not in ln
                     and not ln.startswith("+"))
    with pytest.raises(ms.ShieldError):
        ms.correct(text.splitlines(), {(10.0, 10.0): 96.0}, 50.0)


@pytest.mark.parametrize("values", [[205.09, 205.94], [205.94, 205.09]])
def test_size_mean_within_spread(values):
    out, spread = ms.per_size({(14.5, 14.5): values}, 84.03)
    assert out[(14.5, 14.5)] == pytest.approx(205.515)
    assert spread == pytest.approx(0.85 * 84.03e-18)


@pytest.mark.parametrize("values", [[200.0, 210.0], [210.0, 200.0]])
def test_size_spread_too_large_fails(values):
    with pytest.raises(ms.ShieldError, match="differ in shielded area"):
        ms.per_size({(14.5, 14.5): values}, 84.03)


# ---------------------------------------------------------------- the layout

def draw(path, foreign=False):
    """Two MIMs as layout/kawvo_core.py draws them (10 um and 20 um), a top-plate
    strap over the 20 um one's edge and, if foreign, a met4 line of another net over it"""
    ly = kdb.Layout()
    ly.dbu = 0.005
    top = ly.create_cell("top")
    lay = {k: ly.layer(*v) for k, v in ms.LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        top.shapes(lay[name]).insert(kdb.DBox(x1, y1, x2, y2))

    for x1, y1, w in ((0.0, 0.0, 10.0), (20.0, 0.0, 20.0)):
        x2, y2 = x1 + w, y1 + w
        box("capm", x1, y1, x2, y2)
        box("m3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
        box("via3", x1 + 1.0, y1 + 1.0, x1 + 1.2, y1 + 1.2)
        box("m4", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    box("m4", 18.0, 5.0, 20.5, 7.0)           # strap onto the 20 um top plate
    if foreign:
        box("m4", 30.0, -5.0, 30.5, 25.0)     # overlaps the top plate: its own net
        box("m4", 2.0, 9.95, 8.0, 12.0)       # own polygon over the 10 um capm, no via3
    ly.write(path)


def test_areas_from_the_layout(tmp_path):
    gds = str(tmp_path / "t.gds")
    draw(gds)
    areas = ms.shielded_areas(gds)
    assert areas[(10.0, 10.0)] == [pytest.approx(9.8 * 9.8)]
    # the strap adds 0.1 um x 2 um where it crosses the capm's margin
    assert areas[(20.0, 20.0)] == [pytest.approx(19.8 * 19.8 + 0.2)]


def test_foreign_met4_over_a_mim_fails(tmp_path):
    gds = str(tmp_path / "t.gds")
    draw(gds, foreign=True)
    with pytest.raises(ms.ShieldError, match="another net"):
        ms.shielded_areas(gds)


def test_command_line(tmp_path):
    gds = str(tmp_path / "t.gds")
    draw(gds)
    tech = tmp_path / "t.tech"
    tech.write_text(TECH)
    net = tmp_path / "in.spice"
    net.write_text(NETLIST)
    out = tmp_path / "out.spice"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "mim_shield.py"),
                        gds, str(net), str(out), "--tech", str(tech)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    c = caps(out.read_text().splitlines())
    assert c[frozenset("ab")] == pytest.approx(20e-15 - 2 * 96.04 * 84.03e-18)
    assert c[frozenset("ac")] == pytest.approx(50.5e-15 - (392.04 + 0.2) * 84.03e-18)


def test_command_line_garbled_netlist_fails(tmp_path):
    gds = str(tmp_path / "t.gds")
    draw(gds)
    tech = tmp_path / "t.tech"
    tech.write_text(TECH)
    net = tmp_path / "in.spice"
    net.write_text(NETLIST.replace("l=10 w=10", "l=ten w=10", 1))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "mim_shield.py"),
                        gds, str(net), str(tmp_path / "out.spice"), "--tech", str(tech)],
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "not a number" in r.stderr
