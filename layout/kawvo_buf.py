# ----------------------------------------------------------------------------
# kawvo_buf.py: the drawn output buffer of the Kawvo VCO (klayout.db)
# ----------------------------------------------------------------------------
# um; side p drawn left of the axis x = 0, side n is its mirror image
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Canvas, res_l  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/kawvo_buf.gds"

c = Canvas("kawvo_buf")
top = c.top
c.top = c.ly.create_cell("kawvo_buf_side")

# Rows and bus heights: in between quiet nets, away from mid
NY, PY = 0.0, 7.5
PITCH = 1.9
XR0 = -4.0 - 13 * PITCH - 2.0
N_DOWN = {"vss": NY - 0.8}
N_UP = {"out": 2.2, "mid": 2.9, "nf": 3.6, "in": 4.3, "pdb": 5.0, "pd": 5.7}
P_DOWN = {"vdd": PY - 0.8}
P_UP = {"vh": 11.7, "out": 12.4, "mid": 13.1, "pd": 13.8, "in": 14.5, "pdb": 15.2}
LANE = {"in": XR0 - 1.5, "mid": -4.2, "out": -1.2, "pd": -2.2, "pdb": -3.2}
span = {}


def unit(col, kind, wf, s, g, d, l=0.15):
    """one finger in column col of its row: sd s (left) and d (right), gate g"""
    x0 = XR0 + col * PITCH
    y0, up, down = (NY, N_UP, N_DOWN) if kind == "n" else (PY, P_UP, P_DOWN)
    if g == s == d:
        c.comb(x0, y0, kind, wf, l, [s, s], [s], up={}, down=down, gate_up={}, tie={0: 0})
        return
    c.comb(x0, y0, kind, wf, l, [s, d], [g], up=up, down=down, gate_up=up)
    xend = x0 + l + 0.72
    for net, x in ((s, x0 + 0.18), (d, xend - 0.18), (g, xend + 0.45)):
        span.setdefault((kind, net), []).append(x)


# NMOS row: inv2 (A) and inv1 (B) units interdigitated ABABA between dummies
for col, u in enumerate("DABABAD"):
    s, g, d = {"D": ("vss",) * 3, "A": ("vss", "mid", "out"), "B": ("nf", "in", "mid")}[u]
    unit(col, "n", 1.0, s, g, d)
unit(7, "n", 4.0, "vss", "pdb", "nf")    # footer
unit(8, "n", 0.42, "vss", "pd", "out")   # hold-low
unit(9, "n", 0.42, "vss", "pd", "pdb")   # PD inverter

# PMOS row: header (H) and inv2 (A) units about inv1's (B), mirrored in the row
for col, u in enumerate("DHABAHHABAHD"):
    s, g, d = {"D": ("vdd",) * 3, "H": ("vdd", "pd", "vh"), "A": ("vh", "mid", "out"),
               "B": ("vdd", "in", "mid")}[u]
    unit(col, "p", 3.0, s, g, d)
unit(12, "p", 0.42, "vdd", "pdb", "mid")           # PD pull-up of inv1's output
unit(13, "p", 0.84, "vdd", "pd", "pdb", l=0.5)     # PD inverter

# Buses: from the devices to the lanes; vss, vdd and pd run on to the axis and join side n
for (kind, net), xs in span.items():
    y = (N_UP if kind == "n" else P_UP).get(net)
    if y is None:
        continue
    xs = xs + ([LANE[net]] if net in LANE else []) + ([0.0] if net == "pd" else [])
    c.hbus(y, min(xs), max(xs))
for net, lane in LANE.items():
    c.box("m3", lane - 0.2, N_UP[net], lane + 0.2, P_UP[net])
    c.via(lane, N_UP[net], "m2", "m3")
    c.via(lane, P_UP[net], "m2", "m3")
c.hbus(P_DOWN["vdd"], XR0 - 0.6, 0.0)

# n-well with its tap under the PMOS row, tied to vdd at both ends
c.box("nwell", XR0 - 1.4, PY - 1.6, 0.0, PY + 3.6)
c.tap("n", XR0 - 0.8, PY - 0.9, 0.0, PY - 0.49, metal=False)
for x in (XR0 - 0.6, -0.5):
    c.via(x, PY - 0.7, "li", "m2")

# Rf: 160 um of res_high_po in ten legs, heads down: inner one to in, outer one to mid
RX0 = XR0 - 3.2 - 9 * 1.2 - 0.35
(xm, ym), (xi, yi) = c.res_hpo(RX0, 0.4, 10, res_l(160.0, 10))
for x, y, net in ((xm, ym, "mid"), (xi, yi, "in")):
    c.via(x, y, "li", "m1")
    c.vbus(x, y, N_UP[net])
    c.via(x, N_UP[net], "m1", "m2")
    c.hbus(N_UP[net], x, LANE[net])

# Cc: 10 um x 10 um MIM, tank on the top plate, bottom plate tab to in
CX = RX0 - 1.6 - 10.0
c.mim(CX, 1.0, 10.0, 10.0)
c.box("m3", CX + 10.0, N_UP["in"] - 0.3, CX + 11.0, N_UP["in"] + 0.3)
c.via(CX + 10.7, N_UP["in"], "m2", "m3")
c.hbus(N_UP["in"], CX + 10.7, LANE["in"])

# Both sides, the guard ring and the ports
side = c.top
c.top = top
top.insert(db.CellInstArray(side.cell_index(), db.Trans()))
top.insert(db.CellInstArray(side.cell_index(), db.Trans(db.Trans.M90, 0, 0)))
RING = CX - 1.8
RTOP = 19.6
c.ring("p", RING, -3.5, -RING, RTOP)
for x in (RING, -RING - 0.41):
    c.box("m1", x + 0.02, -3.48, x + 0.39, RTOP - 0.02)  # m1 joined at the corners
for x in (RING + 0.205, -RING - 0.205):
    c.via(x, N_DOWN["vss"], "m1", "m2")
c.hbus(N_DOWN["vss"], RING + 0.205, -RING - 0.205)
c.label("m2", 0.0, N_DOWN["vss"], "vss")
c.label("m2", 0.0, P_DOWN["vdd"], "vdd")
c.label("m2", 0.0, P_UP["pd"], "pd")
for sgn, suffix in ((1, "p"), (-1, "n")):
    c.label("m4", sgn * (CX + 5.0), 6.0, "tank" + suffix)
    c.label("m2", sgn * (LANE["out"] - 0.5), P_UP["out"], "out" + suffix)
c.ly.flatten(top.cell_index(), -1, True)

os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
c.write(OUT)
print("wrote", OUT)
