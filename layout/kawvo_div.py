# ----------------------------------------------------------------------------
# kawvo_div.py: the drawn TSPC divider of the Kawvo VCO (klayout.db)
# ----------------------------------------------------------------------------
# um; stage 1 left of the axis x = 0, its clock dummy the mirror image on the right
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Canvas  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/kawvo_div.gds"

c = Canvas("kawvo_div")
top = c.top

# Stage rows and bus heights (stage cell coordinates)
PY = 6.6
N_UP = {"ck": 2.1, "x": 2.8, "y": 3.5, "qb": 4.2, "q": 4.9}
P_UP = {"ck": 9.5, "x": 10.2, "y": 10.9, "qb": 11.6, "pdb": 12.3, "q": 13.0}
RAIL = {"n": ("vss", -0.8), "p": ("vdi", PY - 0.8)}
LANE = {"x": 12.6, "y": 13.4, "qb": 14.2, "q": 15.0, "ck": 15.8}
XS1 = 16.3     # stage cell width

# x0, kind, finger width, sd nets, gate nets (None: an uncontacted series node)
STAGE = [
    (0.0, "n", 0.42, ["vss", "x"], ["qb"]),              # Xn3
    (3.0, "n", 0.84, ["y", None, "vss"], ["x", "ck"]),   # Xn5, Xn6
    (6.5, "n", 0.84, ["qb", None, "vss"], ["ck", "y"]),  # Xn8, Xn9
    (9.5, "n", 0.84, ["vss", "q"], ["qb"]),              # Xon
    (0.7, "p", 1.0, ["vdi", None, "x"], ["qb", "ck"]),   # Xp1, Xp2
    (3.5, "p", 1.0, ["vdi", "y"], ["ck"]),               # Xp4
    (5.8, "p", 1.0, ["vdi", "qb"], ["y"]),               # Xp7
    (8.1, "p", 0.42, ["vdi", "qb"], ["pdb"]),            # Xpr
    (10.4, "p", 1.68, ["vdi", "q"], ["qb"]),             # Xop
]


def stage(dummy):
    """One TSPC stage; dummy: only its clock fingers, every other terminal on the rail"""
    span = {}
    for x0, kind, wf, sd, gates in STAGE:
        if dummy and "ck" not in gates:
            continue
        rail, yrail = RAIL[kind]
        up = N_UP if kind == "n" else P_UP
        tie = None
        if dummy:
            sd = [rail] * len(sd)
            tie = {i: (0 if i == 0 else len(sd) - 1) for i, g in enumerate(gates) if g != "ck"}
            gates = [g if g == "ck" else rail for g in gates]
            up = {"ck": up["ck"]}
        _, _, stubs = c.comb(x0, 0.0 if kind == "n" else PY, kind, wf, 0.15, sd, gates, up=up,
                             down={rail: yrail}, gate_up=up, tie=tie)
        for j, net in enumerate(sd):
            stubs.setdefault(net, []).append(x0 + 0.18 + 0.51 * j)
        for net, xs in stubs.items():
            if net in up:
                span[(kind, net)] = min(xs + [span.get((kind, net), 99.0)])
    nets = ["ck"] if dummy else list(LANE)
    for net in nets:
        c.hbus(N_UP[net], span[("n", net)], LANE[net])
        c.hbus(P_UP[net], span[("p", net)], LANE[net])
        c.box("m3", LANE[net] - 0.2, N_UP[net] - 0.2, LANE[net] + 0.2, P_UP[net] + 0.2)
        c.via(LANE[net], N_UP[net], "m2", "m3")
        c.via(LANE[net], P_UP[net], "m2", "m3")
    if not dummy:
        c.hbus(P_UP["pdb"], -0.6, XS1)
    # rails, n-well and the taps under both rows (vdi in a stage, vdd in the dummy)
    c.hbus(RAIL["n"][1], -0.6, XS1)
    c.hbus(RAIL["p"][1], -0.6, XS1)
    c.box("nwell", -0.8, PY - 1.4, 12.3, PY + 2.3)
    for kind, y in (("n", PY), ("p", 0.0)):
        c.tap(kind, -0.5, y - 0.9, 12.0, y - 0.49, metal=False)
        for x in (-0.3, 11.8):
            c.via(x, y - 0.7, "li", "m2")


tspc = c.ly.create_cell("kawvo_div_tspc")
c.top = tspc
stage(False)
dum = c.ly.create_cell("kawvo_div_dummy")
c.top = dum
stage(True)
c.top = top

# Stage 1 left of the axis, its dummy mirrored about the axis, stage 2 above stage 1
S1, SY = -XS1 - 1.0, 16.4
top.insert(db.CellInstArray(tspc.cell_index(), db.Trans(db.Point(round(S1 * 1000), 0))))
top.insert(db.CellInstArray(tspc.cell_index(), db.Trans(db.Point(round(S1 * 1000), round(SY * 1000)))))
top.insert(db.CellInstArray(dum.cell_index(), db.Trans(db.Trans.M90, round(-S1 * 1000), 0)))

# div2: stage 1's q lane jogs over to stage 2's clock lane
XQ, XC, YJ = S1 + LANE["q"], S1 + LANE["ck"], 14.6
c.box("m3", XQ - 0.2, P_UP["q"], XQ + 0.2, YJ + 0.2)
c.box("m3", XQ - 0.2, YJ - 0.2, XC + 0.2, YJ + 0.2)
c.box("m3", XC - 0.2, YJ - 0.2, XC + 0.2, SY + N_UP["ck"])

# Header, PD inverter and div4 hold-low above the dummy, top-aligned under one bus zone
HB = {"pd": SY + 11.6, "pdb": SY + P_UP["pdb"], "div4": SY + P_UP["q"], "vdd": SY + 13.7}
HY, HT = SY + 0.4, SY + 10.4
VDI_Y, VSS_Y = HY - 0.8, HT - 0.42 - 0.8
c.comb(2.8, HY, "p", 10.0, 0.5, ["vdi", "vdd"] * 3 + ["vdi"], ["pd"] * 6, up=HB,
       down={"vdi": VDI_Y}, gate_up=HB)
c.comb(10.0, HT - 0.84, "p", 0.84, 0.5, ["vdd", "pdb"], ["pd"], up=HB, down={}, gate_up=HB)
for x0, net in ((14.6, "pdb"), (16.8, "div4")):
    c.comb(x0, HT - 0.42, "n", 0.42, 0.15, ["vss", net], ["pd"], up=HB, down={"vss": VSS_Y},
           gate_up=HB)
c.box("nwell", 1.2, HY - 1.6, 12.6, HT + 0.6)
c.tap("n", 1.6, HY, 2.01, HT)
c.vbus(1.805, HY + 5.0, HB["vdd"])
c.via(1.805, HB["vdd"], "m1", "m2")
c.tap("p", 13.4, HY, 13.81, HT)                       # latch-up tap of the two NMOS
c.via(13.605, VSS_Y, "m1", "m2")
XVDD = 19.3
c.hbus(HB["vdd"], 1.805, XVDD)
c.hbus(HB["pd"], 3.0, 18.2)
c.hbus(HB["pdb"], S1 + XS1, 15.5)
c.hbus(HB["div4"], XQ, 17.5)
c.hbus(VDI_Y, 2.98, 8.2)

# pdb down to stage 1, vdd down to the dummy's rail
XPDB = S1 + 10.4
c.box("m3", XPDB - 0.2, P_UP["pdb"] - 0.2, XPDB + 0.2, HB["pdb"] + 0.2)
c.via(XPDB, P_UP["pdb"], "m2", "m3")
c.via(XPDB, HB["pdb"], "m2", "m3")
c.vbus(XVDD, RAIL["p"][1], HB["vdd"])
c.via(XVDD, RAIL["p"][1], "m1", "m2")
c.via(XVDD, HB["vdd"], "m1", "m2")
c.hbus(RAIL["p"][1], -S1 - 0.6, XVDD)

# 2 pF MIM on vdi beside the stages: met4 to both stages' rails and the header
MX = S1 - 0.8 - 1.2 - 31.0
c.mim(MX, 0.0, 31.0, 31.0)
XVDI = S1 + 5.0
c.via(XVDI, RAIL["p"][1], "m2", "m4")
c.via(XVDI, SY + RAIL["p"][1], "m2", "m4")
c.via(5.0, VDI_Y, "m2", "m4")
c.box("m4", XVDI - 0.25, RAIL["p"][1], XVDI + 0.25, SY + RAIL["p"][1])
c.box("m4", MX + 30.0, VDI_Y - 0.25, 5.25, VDI_Y + 0.25)
c.hbus(RAIL["p"][1], S1 - 0.6, S1 + XS1)
c.hbus(SY + RAIL["p"][1], S1 - 0.6, S1 + XS1)

# Guard ring against the tank, vss on it (the MIM's bottom plate through its tab)
RX1, RX2, RY1, RY2 = MX - 1.8, XVDD + 1.2, -3.0, 33.4
c.ring("p", RX1, RY1, RX2, RY2)
for x in (RX1, RX2 - 0.41):
    c.box("m1", x + 0.02, RY1 + 0.02, x + 0.39, RY2 - 0.02)
c.hbus(RAIL["n"][1], RX1 + 0.205, RX2 - 0.205)
c.hbus(SY + RAIL["n"][1], S1 - 1.2, S1 + XS1)
c.hbus(VSS_Y, 13.605, RX2 - 0.205)
for x, y in ((RX1 + 0.205, RAIL["n"][1]), (RX2 - 0.205, RAIL["n"][1]), (RX2 - 0.205, VSS_Y)):
    c.via(x, y, "m1", "m2")
c.box("m3", RX1 + 0.1, 15.0, MX, 16.0)
c.via(RX1 + 0.205, 15.5, "m1", "m3")
c.vbus(S1 - 1.2, RAIL["n"][1], SY + RAIL["n"][1])     # stage 2's vss down to stage 1's
for y in (RAIL["n"][1], SY + RAIL["n"][1]):
    c.via(S1 - 1.2, y, "m1", "m2")

# Ports
c.label("m2", 0.0, RAIL["n"][1], "vss")
c.label("m2", 6.0, HB["vdd"], "vdd")
c.label("m2", 6.0, HB["pd"], "pd")
c.label("m3", XC, N_UP["ck"] + 1.0, "clk")
c.label("m3", -XC, N_UP["ck"] + 1.0, "clkd")
c.label("m2", 17.0, HB["div4"], "div4")

c.ly.flatten(top.cell_index(), -1, True)
os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
c.write(OUT)
print("wrote", OUT)
