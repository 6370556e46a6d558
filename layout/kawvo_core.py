# ----------------------------------------------------------------------------
# kawvo_core.py: the drawn core of the Kawvo VCO (klayout.db)
# ----------------------------------------------------------------------------
# um; tankp left of the axis x = 0
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Canvas, res_l  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/kawvo_core.gds"

# The core
c = Canvas("kawvo_core")
hbus, vbus = c.hbus, c.vbus


def drop(x, y):
    """tank bus (m2) up to its met4 spine"""
    c.via(x, y, "m2", "m4")


# Core: NMOS pair (two rows ABBA / BAAB), clamps, PMOS pair, tail, header
def pair_row(x0, y0, kind, wf, l, order, d, g, s, ybus):
    """one row of a cross-coupled pair: dummy, four 4-finger units (order 'ABBA'), dummy"""
    sd = [s, s]
    gates = [s]
    for u in order:
        sd += [d[u], s, d[u], s]
        gates += [g[u]] * 4
    sd += [s]
    gates += [s]
    return c.comb(x0, y0, kind, wf, l, sd, gates, up={k: ybus[k] for k in set(d.values())},
                  down={s: ybus[s]}, gate_up={k: ybus[k] for k in set(g.values()) | {s}},
                  tie={0: 0, len(gates) - 1: len(sd) - 1})


# --- NMOS pair: A drives tankp (gate tankn), B drives tankn (gate tankp) ---
NL, NWF = 0.3, 6.0
nx0 = -(18 * NL + 19 * 0.36) / 2
DN = {"A": "tankp", "B": "tankn"}
GN = {"A": "tankn", "B": "tankp"}
N1 = 2.0
N2 = 11.8
yb1 = {"vss": N1 - 0.8, "tankp": N1 + NWF + 1.2, "tankn": N1 + NWF + 1.9}
yb2 = {"vss": N2 - 0.8, "tankp": N2 + NWF + 1.2, "tankn": N2 + NWF + 1.9}
_, nxe, _ = pair_row(nx0, N1, "n", NWF, NL, "ABBA", DN, GN, "vss", yb1)
pair_row(nx0, N2, "n", NWF, NL, "BAAB", DN, GN, "vss", yb2)

# clamps beside row 2: xclp on tankp (gate pdk), xcln on tankn (gate vss, off), mirrored
CW = 5.0
cxl = -12.4
c.comb(cxl, N2, "n", CW, 0.15, ["vss", "tankp", "vss", "tankp", "vss"], ["pdk"] * 4,
       up={"tankp": yb2["tankp"]}, down={"vss": yb2["vss"]}, gate_up={"pdk": yb2["tankn"]})
cxr = 12.4 - (4 * 0.15 + 5 * 0.36)
c.comb(cxr, N2, "n", CW, 0.15, ["vss", "tankn", "vss", "tankn", "vss"], ["vss"] * 4,
       up={"tankn": yb2["tankn"]}, down={"vss": yb2["vss"]}, gate_up={}, tie={0: 4})
XD = 8.3  # tank drops at -XD (tankp) and +XD (tankn)
for yb in (yb1, yb2):
    hbus(yb["vss"], -13.0, 13.0)
for yb in (yb1,):
    hbus(yb["tankp"], -XD, nxe)
    hbus(yb["tankn"], nx0, XD)
hbus(yb2["tankp"], cxl, nxe)
hbus(yb2["tankn"], nx0, cxr + 2.4)
hbus(yb2["tankn"], cxl - 0.3, cxl + 2.4 + 0.75)  # pdk gate bus of xclp (same height, apart)
for yb in (yb1, yb2):
    drop(-XD, yb["tankp"])
    drop(XD, yb["tankn"])
# substrate ring around the NMOS rows and clamps (vss)
c.ring("p", -14.2, -0.6, 14.2, 21.4)
for yb in (yb1, yb2):
    c.via(-13.0, yb["vss"], "m1", "m2")
    c.via(13.0, yb["vss"], "m1", "m2")
c.box("m1", -14.2, -0.6, -12.8, 21.4)
c.box("m1", 12.8, -0.6, 14.2, 21.4)
c.label("m1", 0.0, -0.4, "vss")

# --- PMOS pair in its own n-well at ps: A drives tankp (gate gpp), B tankn (gate gpn) ---
PL, PWF = 0.15, 6.0
px0 = -(18 * PL + 19 * 0.36) / 2
DP = {"A": "tankp", "B": "tankn"}
GP = {"A": "gpp", "B": "gpn"}
P1 = 24.6
P2 = P1 + PWF + 4.9
ybp1 = {"ps": P1 - 0.8, "tankp": P1 + PWF + 1.2, "tankn": P1 + PWF + 1.9,
        "gpp": P1 + PWF + 2.6, "gpn": P1 + PWF + 3.3}
ybp2 = {k: v + (P2 - P1) for k, v in ybp1.items()}
_, pxe, _ = pair_row(px0, P1, "p", PWF, PL, "ABBA", DP, GP, "ps", ybp1)
pair_row(px0, P2, "p", PWF, PL, "BAAB", DP, GP, "ps", ybp2)
XG = 22.5  # met3 lanes of gpn (left) and gpp (right), from the coupling MIMs
for yb in (ybp1, ybp2):
    hbus(yb["ps"], -28.4, 28.4)
    hbus(yb["tankp"], -XD, pxe)
    hbus(yb["tankn"], px0, XD)
    hbus(yb["gpp"], px0, XG)
    hbus(yb["gpn"], -XG, pxe)
    drop(-XD, yb["tankp"])
    drop(XD, yb["tankn"])
    c.via(XG, yb["gpp"], "m2", "m3")
    c.via(-XG, yb["gpn"], "m2", "m3")
# n-well of the pair with its tap ring (ps)
pw_y1, pw_y2 = P1 - 1.6, P2 + PWF + 0.6
c.box("nwell", -6.4, pw_y1, 6.4, pw_y2)
c.tap("n", -6.0, pw_y1 + 0.4, -5.59, pw_y2 - 0.4)
c.tap("n", 5.59, pw_y1 + 0.4, 6.0, pw_y2 - 0.4)
# ps risers (m1) at +-7.5 join the pair's ps buses, the well taps and the tail's drains
TY = P2 + PWF + 5.0  # tail row
ybt = {"vddh": TY - 0.8, "ps": TY + 5.0 + 1.2, "vtail": TY + 5.0 + 1.9}
XPS = 28.4  # ps risers, outside the tail row
for x in (-XPS, XPS):
    vbus(x, ybp1["ps"], ybt["ps"])
    for y in (ybp1["ps"], ybp2["ps"], ybt["ps"]):
        c.via(x, y, "m1", "m2")
# the pair's n-well taps to ps (body tied to the common source)
for x in (-5.795, 5.795):
    c.via(x, ybp1["ps"], "m1", "m2")
c.label("m2", 0.0, ybp1["ps"], "ps")

# gate bias resistors 10 kOhm (9.1 um) gpp/gpn to vbp, beside the pair
RG_L = 9.1
for sgn, gnet in ((1, "gpp"), (-1, "gpn")):
    xr = sgn * 14.0 - 0.175
    hd = c.res_hpo(xr, P1 + 2.0, 1, RG_L)
    (xb_, yb_), (xt_, yt_) = hd
    c.via(xb_, yb_, "li", "m1")
    c.via(xt_, yt_, "li", "m1")
    yg = ybp1[gnet]
    vbus(xt_, yt_, yg)
    c.via(xt_, yg, "m1", "m2")
    vbus(xb_, yb_, P1 - 2.6)
    c.via(xb_, P1 - 2.6, "m1", "m2")
hbus(P1 - 2.6, -14.0, 14.0)
c.label("m2", 0.0, P1 - 2.6, "vbp")
# the resistors' gate ends join the bus of row 1; row 2's gpp/gpn buses reach the lanes

# --- tail: six 10-finger units (L 0.5) in one row with dummies, n-well at vddh ---
TL, TWF = 0.5, 5.0
tsd = ["vddh", "vddh"]
tg = ["vddh"]
for i in range(60):
    tsd.append("ps" if i % 2 == 0 else "vddh")
    tg.append("vtail")
tsd.append("vddh")
tg.append("vddh")
tx0 = -(62 * TL + 63 * 0.36) / 2
_, txe, _ = c.comb(tx0, TY, "p", TWF, TL, tsd, tg, up={"ps": ybt["ps"]}, down={"vddh": ybt["vddh"]},
                   gate_up={"vtail": ybt["vtail"]}, tie={0: 0, 61: 62})
hbus(ybt["vddh"], -29.4, 29.4)
hbus(ybt["ps"], -XPS, XPS)
hbus(ybt["vtail"], tx0, txe)
c.label("m2", 0.0, ybt["vtail"], "vtail")
tw_y1, tw_y2 = TY - 1.9, TY + TWF + 0.6
c.box("nwell", tx0 - 1.4, tw_y1, txe + 1.4, tw_y2)
c.tap("n", tx0 - 1.0, TY - 0.49, tx0 - 0.59, TY + TWF)
c.tap("n", txe + 0.59, TY - 0.49, txe + 1.0, TY + TWF)
c.tap("n", tx0 - 1.0, TY - 0.9, txe + 1.0, TY - 0.49, metal=False)  # under the row (latch-up)
for x in (tx0 - 0.795, txe + 0.795):
    c.via(x, ybt["vddh"], "m1", "m2")
    vbus(x, ybt["vddh"], TY + 0.5)

# --- header: 30 fingers of 10 um at L 0.15, n-well at vdd ---
HY = TY + TWF + 4.6
HWF = 10.0
hsd = ["vdd" if i % 2 == 0 else "vddh" for i in range(31)]
hx0 = -(30 * 0.15 + 31 * 0.36) / 2
ybh = {"vdd": HY - 0.8, "vddh": HY + HWF + 1.2, "pd": HY + HWF + 1.9}
_, hxe, _ = c.comb(hx0, HY, "p", HWF, 0.15, hsd, ["pd"] * 30, up={"vddh": ybh["vddh"]},
                   down={"vdd": ybh["vdd"]}, gate_up={"pd": ybh["pd"]})
hbus(ybh["vdd"], -30.4, hxe + 1.0)
hbus(ybh["vddh"], -29.4, 29.4)
hbus(ybh["pd"], hx0, hxe)
c.label("m2", 0.0, ybh["pd"], "pd")
c.label("m2", 0.0, ybh["vddh"], "vddh")
c.label("m2", -20.0, ybh["vdd"], "vdd")
c.box("nwell", hx0 - 1.4, HY - 1.9, hxe + 1.4, HY + HWF + 0.6)
c.tap("n", hxe + 0.59, HY, hxe + 1.0, HY + HWF)
c.tap("n", hx0 - 1.0, HY, hx0 - 0.59, HY + HWF, metal=False)
c.via(hxe + 0.795, ybh["vdd"], "m1", "m2")
vbus(hxe + 0.795, ybh["vdd"], HY + 0.5)
# vddh risers: tail source bus up to the header's drain bus
for x in (-29.4, 29.4):
    vbus(x, ybt["vddh"], ybh["vddh"])
    c.via(x, ybt["vddh"], "m1", "m2")
    c.via(x, ybh["vddh"], "m1", "m2")

# Release timer of the clamp: tail-copy source xks, reset xkr, MIM xck, three inverters
# xks beside the tail row in its own n-well at vddh: sd vddh, kc; gate vtail
KX = -34.5
c.comb(KX, TY, "p", 1.0, 0.5, ["vddh", "kc"], ["vtail"], up={}, down={"vddh": ybt["vddh"], "kc": TY - 1.6},
       gate_up={"vtail": ybt["vtail"]})
hbus(ybt["vtail"], KX + 1.22 + 0.45, tx0)
hbus(ybt["vddh"], -35.4, -29.4)
c.box("nwell", -36.0, TY - 0.6, -32.3, TY + 1.6)
c.tap("n", -35.6, TY, -35.19, TY + 1.0)
vbus(-35.395, TY + 0.5, ybt["vddh"])
c.via(-35.395, ybt["vddh"], "m1", "m2")
XKC, XPD, XVDD = -33.0, -36.5, -37.5
hbus(TY - 1.6, KX + 0.86, XKC)
c.via(XKC, TY - 1.6, "m1", "m2")
vbus(XKC, TY - 1.6, 9.0)
# pd and vdd down from the header's buses
hbus(ybh["pd"], XPD, hx0)
c.via(XPD, ybh["pd"], "m1", "m2")
vbus(XPD, ybh["pd"], 5.4)
c.via(XPD, 5.4, "m1", "m2")
hbus(ybh["vdd"], XVDD, -30.4)
c.via(XVDD, ybh["vdd"], "m1", "m2")
vbus(XVDD, ybh["vdd"], 8.2)
c.via(XVDD, 8.2, "m1", "m2")
# xkr: kc to vss, gate pd
KRX = -31.5
c.comb(KRX, 2.0, "n", 0.42, 0.15, ["vss", "kc"], ["pd"], up={"kc": 4.7}, down={"vss": 1.2},
       gate_up={"pd": 5.4})
hbus(5.4, XPD, KRX + 0.87 + 0.45)
hbus(4.7, XKC, -28.0 + 1.32)
vbus(XKC, 9.0, 4.7)
c.via(XKC, 4.7, "m1", "m2")
# xck: kc (top, met4 island) to vss (bottom plate)
c.mim(-44.0, 2.0, 9.0, 9.0)
c.box("m4", -35.1, 8.5, -32.75, 9.5)
c.via(XKC, 9.0, "m1", "m4")
c.box("m3", -40.0, 0.9, -39.4, 1.9)
c.via(-39.7, 1.2, "m2", "m3")
hbus(1.2, -44.0, -13.0)
c.tap("p", -45.0, 0.2, -16.0, 0.61, metal=False)  # substrate taps of the timer (latch-up)
# inverters: kc -> k1 -> k2 -> pdk (N 1 um, P 2 um)
nets = ["kc", "k1", "k2", "pdk"]
for i in range(3):
    xi = -28.0 + 3.5 * i
    a_, o_ = nets[i], nets[i + 1]
    c.comb(xi, 2.0, "n", 1.0, 0.15, ["vss", o_], [a_], up={o_: 4.0}, down={"vss": 1.2}, gate_up={a_: 4.7})
    c.comb(xi, 9.0, "p", 2.0, 0.15, ["vdd", o_], [a_], up={o_: 12.0}, down={"vdd": 8.2}, gate_up={a_: 12.7})
    hbus(4.0, xi + 0.69, xi + 2.0)
    hbus(12.0, xi + 0.69, xi + 2.0)
    vbus(xi + 2.0, 4.0, 12.0)
    c.via(xi + 2.0, 4.0, "m1", "m2")
    c.via(xi + 2.0, 12.0, "m1", "m2")
    if i > 0:
        hbus(4.7, xi - 1.5, xi + 1.32)
        c.via(xi - 1.5, 4.7, "m1", "m2")
    hbus(12.7, xi - 0.6, xi + 1.32)
    vbus(xi - 0.6, 4.7, 12.7)
    c.via(xi - 0.6, 4.7, "m1", "m2")
    c.via(xi - 0.6, 12.7, "m1", "m2")
hbus(8.2, XVDD, -28.0 + 7.0 + 0.5)
c.box("nwell", -30.0, 8.5, -19.6, 11.6)
c.tap("n", -29.6, 9.0, -29.19, 11.0)
vbus(-29.395, 9.5, 8.2)
c.via(-29.395, 8.2, "m1", "m2")
# pdk up to the clamp's gate bus
vbus(-19.0, 12.0, yb2["tankn"])
c.via(-19.0, yb2["tankn"], "m1", "m2")
hbus(yb2["tankn"], -19.0, cxl)

# Varactor: three rows (slices 1-3), each 60 fingers a side, sides interleaved ABBA
VL, VWF = 1.0, 5.0
VY0 = ybh["pd"] + 3.6
VPITCH = VWF + 3.6
vx0 = -(122 * VL + 123 * 0.36) / 2
vrows = []
for k in range(3):
    y0 = VY0 + k * VPITCH
    net = "vsd%d" % (k + 1)
    yb = {net: y0 - 0.8, "gvp": y0 + VWF + 1.2, "gvn": y0 + VWF + 1.9}
    g = [net]
    for grp in "ABBAABBAABBA":
        g += ["gvp" if grp == "A" else "gvn"] * 10
    g += [net]
    sd = [net] * 123
    _, vxe, _ = c.comb(vx0, y0, "p", VWF, VL, sd, g, up={}, down={net: yb[net]},
                       gate_up={"gvp": yb["gvp"], "gvn": yb["gvn"]}, tie={0: 0, 121: 122})
    hbus(yb[net], vx0, 90.0)
    c.label("m2", 89.5, yb[net], net)
    hbus(yb["gvp"], -86.0, vxe)
    hbus(yb["gvn"], vx0, 86.0)
    c.via(-86.0, yb["gvp"], "m1", "m2")
    c.via(86.0, yb["gvn"], "m1", "m2")
    vrows.append(yb)
VTOP = VY0 + 2 * VPITCH + VWF + 1.9
vw = (vx0 - 1.6, VY0 - 1.9, vxe + 1.6, VY0 + 2 * VPITCH + VWF + 1.5)
c.box("nwell", *vw)
c.ring("n", vw[0] + 0.3, vw[1] + 0.3, vw[2] - 0.3, vw[3] - 0.3, metal=False)  # li: gate stubs cross it
c.via(-30.4, vw[1] + 0.505, "li", "m1")
# ring to vdd: riser from the header's vdd bus
vbus(-30.4, ybh["vdd"], vw[1] + 0.5)
c.via(-30.4, ybh["vdd"], "m1", "m2")
# gate risers and bias resistors (2.25 kOhm, 1.8 um: xrb of tank.spice) to vvar
VV_Y = VY0 - 3.0
for sgn, net in ((-1, "gvp"), (1, "gvn")):
    xr = sgn * 86.0
    vbus(xr, vrows[0][net], VTOP + 3.0)
    hd = c.res_hpo(sgn * 90.0 - 0.175, VY0 + 2.0, 1, 1.8)
    (xb_, yb_), (xt_, yt_) = hd
    c.via(xb_, yb_, "li", "m1")
    c.via(xt_, yt_, "li", "m1")
    vbus(xt_, yt_, vrows[2][net] + 1.0)
    c.via(xt_, vrows[2][net] + 1.0, "m1", "m2")
    hbus(vrows[2][net] + 1.0, xr, xt_)
    c.via(xr, vrows[2][net] + 1.0, "m1", "m2")
    vbus(xb_, yb_, VV_Y)
    c.via(xb_, VV_Y, "m1", "m2")
hbus(VV_Y, -90.0, 90.0)
c.label("m2", 60.0, VV_Y, "vvar")
c.label("m2", -86.0, vrows[0]["gvp"], "gvp")
c.label("m2", 86.0, vrows[0]["gvn"], "gvn")

# MIMs beside the bank: varactor coupling (90 um), PMOS gate coupling (31 um)
YV = VTOP + 4.0
for sgn, net in ((-1, "gvp"), (1, "gvn")):
    x1 = -114.5 if sgn < 0 else 24.5
    c.mim(x1, YV, 90.0, 90.0)
    # bottom plate tab down to the gate riser
    xr = sgn * 86.0
    c.box("m3", xr - 0.3, YV - 0.9, xr + 0.3, YV - 0.1)
    c.via(xr, YV - 0.55, "m1", "m3")
    vbus(xr, VTOP + 3.0, YV - 0.55)
YC = YV + 94.0
for sgn in (-1, 1):
    x1 = -55.5 if sgn < 0 else 24.5
    c.mim(x1, YC, 31.0, 31.0)
    # plate tab to the lane (gpn left, gpp right)
    if sgn < 0:
        c.box("m3", -24.4, YC + 2.0, -22.25, YC + 6.0)
    else:
        c.box("m3", 22.25, YC + 2.0, 24.4, YC + 6.0)
for x in (-XG, XG):
    c.box("m3", x - 0.25, ybp1["gpp"] - 0.3, x + 0.25, YC + 6.0)
c.label("m3", -XG, YC - 10.0, "gpn")
c.label("m3", XG, YC - 10.0, "gpp")

# Bank: 15 units in one column about the axis; per row: ca (left), switch (axis), cb (right)
# row order, bottom to top: bit 3 every other row, bits 2, 1, 0 centred
ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
BY0 = YV + 2.0
BP = 17.5
LANE = 0.9
vsb_x = [-(0.45 + LANE * k) for k in range(4)]
code_x = [(0.45 + LANE * k) for k in range(4)]
VSS_X, VMID_X = -(0.45 + LANE * 4), 0.45 + LANE * 4
RLEGS = 10
RLG = res_l(100.0, RLEGS)
for r, bit in enumerate(ORDER):
    y0 = BY0 + r * BP
    c.mim(-20.5, y0, 14.5, 14.5)
    c.mim(6.0, y0, 14.5, 14.5)
    # plate tabs a (left) and b (right) below the plates
    for sgn, net in ((-1, "a"), (1, "b")):
        c.box("m3", sgn * 6.9 - 0.3, y0 - 0.8, sgn * 6.9 + 0.3, y0 - 0.1)
        c.via(sgn * 6.9, y0 - 0.5, "m2", "m3")
    # resistors under the plates: inner head to a / b, outer head to vsb
    for sgn in (-1, 1):
        x0r = 7.325 if sgn > 0 else -(7.5 + 1.2 * (RLEGS - 1)) - 0.175
        hd = c.res_hpo(x0r, y0 + 2.6, RLEGS, RLG)
        inner, outer = (hd[0], hd[1]) if sgn > 0 else (hd[1], hd[0])
        for (xh, yh), yt in ((inner, y0 - 0.5), (outer, y0 - 1.2)):
            c.via(xh, yh, "li", "m1")
            vbus(xh, yh, yt)
            c.via(xh, yt, "m1", "m2")
    # switch on the axis: sd a, b, a; a down to the a track, b up to a local bus
    sx0 = -(2 * 0.15 + 3 * 0.36) / 2
    sy = y0 + 0.5
    c.comb(sx0, sy, "n", 4.0, 0.15, ["a", "b", "a"], ["code"] * 2, up={"b": y0 + 5.7},
           down={"a": y0 - 0.5}, gate_up={"code": y0 + 6.5})
    hbus(y0 - 0.5, -7.5, 0.8)          # a track
    hbus(y0 - 0.5, 1.6, 7.5)           # b track
    hbus(y0 + 5.7, -0.3, 2.0)          # b bus
    vbus(2.0, y0 - 0.5, y0 + 5.7)
    c.via(2.0, y0 - 0.5, "m1", "m2")
    c.via(2.0, y0 + 5.7, "m1", "m2")
    hbus(y0 - 1.2, -18.3, 18.3)        # vsb track
    c.tap("p", -2.2, y0 + 0.5, -1.79, y0 + 4.5, metal=False)  # substrate tap beside the switch
    c.via(vsb_x[bit], y0 - 1.2, "m2", "m3")
    xs = -sx0 + 0.45
    hbus(y0 + 6.5, min(xs, code_x[bit]), max(xs, code_x[bit]))
    c.via(code_x[bit], y0 + 6.5, "m2", "m3")
    if bit == 0:
        c.label("m2", -4.0, y0 - 0.5, "ua0")
        c.label("m2", 5.0, y0 - 0.5, "ub0")
BTOP = BY0 + (len(ORDER) - 1) * BP + 14.5
# bank bias: four inverters from vmid, one a row, above the bank
IY0 = BTOP + 3.0
for k in range(4):
    y0 = IY0 + 4.0 * k
    # nfet (left): sd vss, vsb; gate stub on its right
    c.comb(-6.0, y0, "n", 0.42, 0.15, ["vss", "vsb"], ["code"], up={"vsb": y0 + 1.3},
           down={"vss": y0 - 0.8}, gate_up={"code": y0 + 2.0})
    # pfet (right): four 1 um fingers, sd vsb, vmid, vsb, vmid, vsb
    c.comb(5.13, y0, "p", 1.0, 0.5, ["vsb", "vmid", "vsb", "vmid", "vsb"], ["code"] * 4,
           up={"vsb": y0 + 1.3}, down={"vmid": y0 - 0.8}, gate_up={"code": y0 + 2.0})
    hbus(y0 + 1.3, -5.31, 8.75)
    hbus(y0 + 2.0, -4.68, 7.89)
    c.via(vsb_x[k], y0 + 1.3, "m2", "m3")
    c.via(code_x[k], y0 + 2.0, "m2", "m3")
    hbus(y0 - 0.8, -6.0, VSS_X)
    hbus(y0 - 0.8, VMID_X, 7.89)
    c.via(VSS_X, y0 - 0.8, "m2", "m3")
    c.via(VMID_X, y0 - 0.8, "m2", "m3")
ITOP = IY0 + 4.0 * 3 + 2.5
c.box("nwell", 4.3, IY0 - 1.5, 10.53, ITOP)
c.tap("n", 9.73, IY0 - 1.0, 10.14, ITOP - 0.5)
c.via(9.935, IY0 - 0.8, "m1", "m2")
hbus(IY0 - 0.8, 7.89, 9.935)
c.tap("p", -8.0, IY0 - 1.0, -7.59, ITOP - 0.5)
c.via(-7.8, IY0 - 0.8, "m1", "m2")
hbus(IY0 - 0.8, -7.8, -6.0)
# lanes (met3): vsb0-3 and vss on the left of the axis, code0-3 and vmid on the right
LB = BY0 - 1.6
for k in range(4):
    c.box("m3", vsb_x[k] - 0.2, LB, vsb_x[k] + 0.2, IY0 + 4.0 * k + 1.6)
    c.box("m3", code_x[k] - 0.2, LB, code_x[k] + 0.2, ITOP + 1.0)
    c.label("m3", code_x[k], ITOP + 0.8, "code%d" % k)
c.box("m3", VSS_X - 0.2, yb2["vss"] - 0.3, VSS_X + 0.2, IY0 + 12.0)
c.via(VSS_X, yb2["vss"], "m2", "m3")
c.box("m3", VMID_X - 0.2, LB, VMID_X + 0.2, IY0 + 12.0)
c.label("m3", VMID_X, LB + 0.3, "vmid")

# Fixed MIMs above the bank bias: both top plates on tankp (left), bottom plates to tankn
YF = ITOP + 4.0
FW = 33.3                                               # xcf1, xcf2 of tank.spice
X2 = -1.9 - FW                                          # cf2's right edge stays at -1.9
X1 = X2 - 1.5 - FW
c.mim(X2, YF, FW, FW)
c.mim(X1, YF, FW, FW)
c.box("m3", -1.76, YF + 2.0, 4.0, YF + 8.0)             # cf2 plate to the right
c.box("m3", X1 + 16.0, YF + FW, X1 + 22.0, YF + FW + 4.0)   # cf1 plate hook: up,
c.box("m3", X1 + 16.0, YF + FW + 1.6, 4.0, YF + FW + 4.0)   # across above cf2,
c.box("m3", 1.5, YF + 2.0, 4.0, YF + FW + 4.0)          # and down the right side
c.cuts("via3", 1.8, YF + 2.3, 3.7, YF + FW + 3.7)

# Tank nets on met4: a spine each side of the axis (tankp left, tankn right) over the
# drops, the bank's plates and the fixed MIMs; straps to the MIMs beside the bank
YTOP = YF + FW + 5.0
for sgn in (-1, 1):
    c.box("m4", sgn * 7.0, -1.0, sgn * 10.0, YTOP)
    for r in range(len(ORDER)):
        y0 = BY0 + r * BP
        beside_var = YV <= y0 and y0 + 14.5 <= YV + 90.0
        beside_cc = YC <= y0 and y0 + 14.5 <= YC + 31.0
        if beside_var or beside_cc:
            c.box("m4", sgn * 24.6, y0 + 3.0, sgn * 20.4, y0 + 11.5)
c.box("m4", X2 - 1.8, YF + 10.0, X2 + 0.2, YF + 24.0)   # cf1 to cf2
c.box("m4", 1.2, YF + 2.0, 10.0, YF + FW + 4.0)       # fixed MIMs' bottom plates up to tankn
c.label("m4", -8.5, 0.0, "tankp")
c.label("m4", 8.5, 0.0, "tankn")

os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
c.write(OUT)
print("wrote", OUT)
