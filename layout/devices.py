# ----------------------------------------------------------------------------
# devices.py: SKY130 device and wiring shapes for klayout.db layouts
# ----------------------------------------------------------------------------
# um throughout; the 5 nm grid
import klayout.db as db

# GDS layers, from the kit's Magic tech file (cifinput calma lines)
LAY = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
TXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut size, cut space, enclosure below / above (directional enclosures taken on all sides)
CUT = {
    "mcon": (0.17, 0.19, "li", 0.0, "m1", 0.06),
    "via1": (0.15, 0.17, "m1", 0.085, "m2", 0.085),
    "via2": (0.20, 0.20, "m2", 0.085, "m3", 0.065),
    "via3": (0.20, 0.20, "m3", 0.09, "m4", 0.065),
}
STACK = ["li", "m1", "m2", "m3", "m4"]
VIA_OF = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}
MINW = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}


def dbu(v):
    """um to database units on the 5 nm grid"""
    return int(round(v * 200.0)) * 5


class Canvas:
    def __init__(self, name="top"):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.li = {k: self.ly.layer(*v) for k, v in LAY.items()}
        self.lt = {k: self.ly.layer(*v) for k, v in TXT.items()}

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((x1, x2))
        ya, yb = sorted((y1, y2))
        self.top.shapes(self.li[layer]).insert(db.Box(dbu(xa), dbu(ya), dbu(xb), dbu(yb)))

    def label(self, layer, x, y, text):
        self.top.shapes(self.lt[layer]).insert(db.Text(text, db.Trans(db.Point(dbu(x), dbu(y)))))

    # --- wires -------------------------------------------------------------
    def wire(self, layer, pts, w):
        """Manhattan path of width w through pts, ends extended by w/2"""
        h = w / 2.0
        for (xa, ya), (xb, yb) in zip(pts[:-1], pts[1:]):
            if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
                raise ValueError("wire not manhattan: %s" % ((xa, ya, xb, yb),))
            self.box(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    # --- cuts --------------------------------------------------------------
    def cuts(self, cut, x1, y1, x2, y2):
        """An array of cuts inside the box (x1,y1)-(x2,y2) (cut layer area); returns count"""
        s, sp = CUT[cut][0], CUT[cut][1]
        lay = {"mcon": "mcon", "via1": "via1", "via2": "via2", "via3": "via3", "licon": "licon"}[cut]
        return self._array(lay, s, sp, x1, y1, x2, y2)

    def _array(self, lay, s, sp, x1, y1, x2, y2):
        nx = max(1, int((x2 - x1 + sp + 1e-6) // (s + sp)))
        ny = max(1, int((y2 - y1 + sp + 1e-6) // (s + sp)))
        ox = (x1 + x2) / 2.0 - (nx * s + (nx - 1) * sp) / 2.0
        oy = (y1 + y2) / 2.0 - (ny * s + (ny - 1) * sp) / 2.0
        ox, oy = dbu(ox) / 1000.0, dbu(oy) / 1000.0
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * (s + sp), oy + j * (s + sp)
                self.box(lay, x, y, x + s, y + s)
        return nx * ny

    def via(self, x, y, lo, hi, w=None, h=None):
        """Stacked vias from layer lo up to hi, centred at (x, y); w, h: cut area (default one cut)"""
        a, b = STACK.index(lo), STACK.index(hi)
        for k in range(a, b):
            c = VIA_OF[(STACK[k], STACK[k + 1])]
            s, sp, l1, e1, l2, e2 = CUT[c]
            cw = max(s, w or s)
            ch = max(s, h or s)
            self.cuts(c, x - cw / 2, y - ch / 2, x + cw / 2, y + ch / 2)
            for lay, e in ((l1, e1), (l2, e2)):
                pw = max(cw + 2 * e, MINW[lay] if lay != "li" else 0.17)
                ph = max(ch + 2 * e, MINW[lay] if lay != "li" else 0.17)
                if lay in ("m3", "m4"):
                    pw, ph = max(pw, 0.5), max(ph, 0.5)
                if lay in ("m1", "m2") and pw * ph < 0.09:
                    pw = ph = max(pw, ph, 0.32)
                if lay == "li" and pw * ph < 0.0561:
                    ph = 0.0561 / pw + 0.01
                self.box(lay, x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2)

    # --- taps --------------------------------------------------------------
    def tap(self, kind, x1, y1, x2, y2, metal=True):
        """A substrate (p) or n-well (n) tap strip with licons, li and m1; (x1..x2, y1..y2) is the tap"""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self._array("licon", 0.17, 0.17, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        self.box("li", x1, y1, x2, y2)
        if metal:
            self.cuts("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
            self.box("m1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    def ring(self, kind, x1, y1, x2, y2, w=0.41, metal=True):
        """A tap ring whose outer edge is (x1, y1)-(x2, y2)"""
        self.tap(kind, x1, y1, x2, y1 + w, metal)
        self.tap(kind, x1, y2 - w, x2, y2, metal)
        self.tap(kind, x1, y1 + w, x1 + w, y2 - w, metal)
        self.tap(kind, x2 - w, y1 + w, x2, y2 - w, metal)

    # --- MOS comb ----------------------------------------------------------
    def comb(self, x0, y0, kind, wf, l, sd, gates, up, down, gate_up, sdw=0.36, tie=None, stub_side="right"):
        """A row of nf = len(gates) fingers on one diffusion from (x0, y0).
        sd: nf+1 net names of the source/drain regions; gates: nf gate nets.
        up / down: {net: y} met2 bus heights; each sd strip runs on m1 to its net's bus.
        gate_up: {net: y} met2 bus heights of the gate nets (gate stubs run up on m1).
        tie: {first finger of a group: sd index} ties a gate group by li to that sd region
        (dummies). Returns the diffusion's x extent and a dict of gate stub x's."""
        nf = len(gates)
        assert len(sd) == nf + 1
        pitch = l + sdw
        xend = x0 + nf * l + (nf + 1) * sdw
        top = y0 + wf
        self.box("diff", x0, y0, xend, top)
        imp = "nsdm" if kind == "n" else "psdm"
        self.box(imp, x0 - 0.13, y0 - 0.13, xend + 0.13, top + 0.13)
        # sd regions
        sdx = [x0 + sdw / 2 + j * pitch for j in range(nf + 1)]
        ncut = max(1, int((wf - 0.12 + 0.17) // 0.34))
        for j, net in enumerate(sd):
            x = sdx[j]
            self._array("licon", 0.17, 0.17, x - 0.085, y0 + 0.14, x + 0.085, top - 0.14)
            self.box("li", x - 0.085, y0 + 0.04, x + 0.085, top - 0.04)
            if net is None:
                continue
            self.cuts("mcon", x - 0.085, y0 + 0.14, x + 0.085, top - 0.14)
            if net in up:
                yb = up[net]
                self.box("m1", x - 0.13, y0, x + 0.13, yb + 0.16)
                self.via(x, yb, "m1", "m2")
            elif net in down:
                yb = down[net]
                self.box("m1", x - 0.13, yb - 0.16, x + 0.13, top)
                self.via(x, yb, "m1", "m2")
            else:
                self.box("m1", x - 0.13, y0, x + 0.13, top)
        # gates: groups of consecutive fingers on one net
        groups = []
        for i, net in enumerate(gates):
            if groups and groups[-1][0] == net:
                groups[-1][2] = i
            else:
                groups.append([net, i, i])
        stubs = {}
        ybar = top + 0.2
        npc_x = []
        for net, a, b in groups:
            xa = x0 + sdw + a * pitch
            xb = x0 + sdw + b * pitch + l
            for i in range(a, b + 1):
                xf = x0 + sdw + i * pitch
                self.box("poly", xf, y0 - 0.13, xf + l, ybar + 0.35)
            if tie and a in tie:
                j = tie[a]
                xs = sdx[j]
                self.box("poly", min(xa, xs - 0.135), ybar, max(xb, xs + 0.135), ybar + 0.35)
                self.box("licon", xs - 0.085, ybar + 0.09, xs + 0.085, ybar + 0.26)
                self.box("li", xs - 0.085, top - 0.1, xs + 0.085, ybar + 0.34)
                npc_x += [xs - 0.2, xs + 0.2]
                continue
            # interior sd regions whose strip runs down take the stub
            cand = [j for j in range(a + 1, b + 1) if sd[j] not in up]
            if cand:
                xs_list = [sdx[j] for j in cand]
                px1, px2 = xa, xb
            elif b == nf - 1 and not (a == 0 and stub_side == "left"):
                xs_list = [xend + 0.45]
                px1, px2 = xa, xend + 0.7
            elif a == 0:
                xs_list = [x0 - 0.45]
                px1, px2 = x0 - 0.7, xb
            else:
                raise ValueError("gate group %s %d-%d has no stub place" % (net, a, b))
            self.box("poly", px1, ybar, px2, ybar + 0.35)
            for xs in xs_list:
                self.box("licon", xs - 0.085, ybar + 0.09, xs + 0.085, ybar + 0.26)
                npc_x += [xs - 0.2, xs + 0.2]
            if l >= 0.37:
                for i in range(a, b + 1):
                    xf = x0 + sdw + i * pitch + l / 2
                    self.box("licon", xf - 0.085, ybar + 0.09, xf + 0.085, ybar + 0.26)
                    npc_x += [xf - 0.2, xf + 0.2]
            lx1 = min([x0 + sdw + a * pitch + l / 2] + xs_list) - 0.17
            lx2 = max([x0 + sdw + b * pitch + l / 2] + xs_list) + 0.17
            lx1 = max(lx1, px1 - 0.1)
            lx2 = min(lx2, px2 + 0.1)
            self.box("li", lx1, ybar + 0.09, lx2, ybar + 0.26)
            if net is None:
                continue
            yb = gate_up[net]
            for xs in xs_list:
                self.box("mcon", xs - 0.085, ybar + 0.09, xs + 0.085, ybar + 0.26)
                self.box("m1", xs - 0.13, ybar + 0.03, xs + 0.13, yb + 0.16)
                self.via(xs, yb, "m1", "m2")
            stubs.setdefault(net, []).extend(xs_list)
        if npc_x:
            self.box("npc", min(npc_x), ybar - 0.05, max(npc_x), ybar + 0.4)
        return x0, xend, stubs

    # --- passives ----------------------------------------------------------
    def mim(self, x1, y1, w, l, via_margin=0.4):
        """cap_mim_m3_1 of w x l: met3 bottom plate (0.14 larger), capm, via3 field, met4 top"""
        x2, y2 = x1 + w, y1 + l
        self.box("capm", x1, y1, x2, y2)
        self.box("m3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
        m = via_margin
        self.cuts("via3", x1 + m, y1 + m, x2 - m, y2 - m)
        self.box("m4", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    def res_hpo(self, x0, y0, legs, leg_len, pitch=1.2, first_up=True):
        """res_high_po, w 0.35: a meander of `legs` vertical legs of leg_len (body, POLYRES)
        from (x0, y0) (lower-left of the first leg's body), joined by poly bends inside
        POLYRES; the heads (2.16 um, licon, li) stick out of the first and last legs' free ends.
        Returns the li contact points (x, y) of the two heads."""
        w = 0.35
        hl = 2.16
        xs = [x0 + i * pitch for i in range(legs)]
        ytop = y0 + leg_len
        # body legs and bends (bends lie in the body; they join leg i and i+1 at top or bottom)
        for i, x in enumerate(xs):
            self.box("poly", x, y0, x + w, ytop)
            if i < legs - 1:
                at_top = (i % 2 == 0) == first_up
                yb = ytop - w if at_top else y0
                self.box("poly", x, yb, xs[i + 1] + w, yb + w)
        self.box("polyres", x0, y0, xs[-1] + w, ytop)
        # heads: first leg's free end and last leg's free end
        if legs == 1:
            ends = ((0, True), (0, False))
        else:
            last_bend_top = ((legs - 2) % 2 == 0) == first_up
            ends = ((0, first_up), (legs - 1, last_bend_top))
        heads = []
        for i, bottom in ends:
            x = xs[i]
            if bottom:
                self.box("poly", x, y0 - hl + 0.08, x + w, y0)
                cy = y0 - hl + 0.08 + 0.08 + 0.085
            else:
                self.box("poly", x, ytop, x + w, ytop + hl - 0.08)
                cy = ytop + hl - 0.08 - 0.08 - 0.085
            self.box("licon", x + 0.09, cy - 0.085, x + 0.26, cy + 0.085)
            self.box("li", x + 0.09, cy - 0.17, x + 0.26, cy + 0.17)
            heads.append((x + w / 2, cy))
        ylo = min(y0 - hl + 0.08, y0)
        yhi = max(ytop + hl - 0.08, ytop)
        X1, X2 = x0, xs[-1] + w
        self.box("rpm", X1 - 0.46, ylo - 0.2, X2 + 0.46, yhi + 0.2)
        self.box("psdm", X1 - 0.2, ylo - 0.2, X2 + 0.2, yhi + 0.2)
        self.box("npc", X1 - 0.1, ylo - 0.1, X2 + 0.1, yhi + 0.1)
        return heads

    def write(self, path):
        self.ly.write(path)

    # --- buses ---------------------------------------------------------------
    def hbus(self, y, x1, x2, lay="m2", w=0.4):
        self.box(lay, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)

    def vbus(self, x, y1, y2, lay="m1", w=0.26):
        self.box(lay, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)


def res_l(target, legs, pitch=1.2, w=0.35):
    """leg length giving Magic's extracted l (each bend adds pitch - 2 w)"""
    return (target - (legs - 1) * (pitch - 2 * w)) / legs
