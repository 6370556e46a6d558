#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mim_shield.py: Magic's met4-met3 term over the MIMs taken out
# ----------------------------------------------------------------------------
"""Remove the met4-over-met3 capacitance that Magic counts across each MIM's own area.

Magic's sky130A rules put the capm plate on plane cap1, outside the met3-met4 order
(planeorder cap1 12), so capm shields nothing: the top plate's met4 is charged against
the bottom plate's met3 at the defaultoverlap value (84.03 aF/um2 nominal) over the
MIM's whole area. In silicon capm lies between them, and the MIM model already holds
the plate-to-plate capacitance. The area comes from the GDS: met4 and met3 inside each
capm rectangle; the value from the kit's tech file.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import joined  # noqa: E402,F401

MIM = "sky130_fd_pr__cap_mim_m3_1"
LAYERS = {"m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44)}
RULE = re.compile(r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)")
SPREAD_MAX_F = 0.5e-15  # MIMs of one size share their mean area: spread x rule at most this


class ShieldError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix"""
    try:
        return merge_fingers.number(text)
    except merge_fingers.NetlistError as exc:
        raise ShieldError(str(exc)) from None


def size_key(w, l):
    return tuple(sorted((round(w, 3), round(l, 3))))


# ---------------------------------------------------------------- the rule

def overlap_rule(tech_lines):
    """aF/um2 of met4 over met3 in the extract section, nominal variant ()"""
    in_extract, variants = False, {"*"}
    for ln in tech_lines:
        word = ln.split()[:1]
        if word == ["extract"]:
            in_extract = True
            continue
        if not in_extract:
            continue
        if word == ["end"]:
            break
        if word == ["variants"]:
            variants = set(x.strip() for x in ln.split(None, 1)[1].split(","))
            continue
        m = RULE.match(ln)
        if m and ("()" in variants or "*" in variants):
            value = float(m.group(1))
            if not 0 < value < 1000:
                raise ShieldError("met4-met3 overlap of %g aF/um2 out of range" % value)
            return value
    raise ShieldError("no defaultoverlap allm4 metal4 allm3 metal3 for variant () in the "
                      "tech file's extract section")


# ---------------------------------------------------------------- the layout

def shielded_areas(gds, top=None):
    """{size_key: [um2 of met4 and met3 inside each capm rectangle of that size]}"""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(gds)
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise ShieldError("%s: no cell %s" % (gds, top))
    dbu = layout.dbu

    def region(name):
        idx = layout.find_layer(*LAYERS[name])
        if idx is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(idx)).merged()

    capm, m3, m4, via3 = (region(k) for k in ("capm", "m3", "m4", "via3"))
    if capm.is_empty():
        raise ShieldError("%s: no capm shapes" % gds)
    out = {}
    for poly in capm.each():
        plate = kdb.Region(poly)
        if not poly.is_box():
            raise ShieldError("capm at %s is not a rectangle" % poly.bbox().to_dtype(dbu))
        # every met4 piece over the plate must carry the plate's own via3 (its top plate)
        over = m4.interacting(plate)
        cuts = via3 & plate
        for piece in over.each():
            if (kdb.Region(piece) & cuts).is_empty():
                raise ShieldError("met4 of another net crosses the capm at %s"
                                  % poly.bbox().to_dtype(dbu))
        box = poly.bbox()
        key = size_key(box.width() * dbu, box.height() * dbu)
        area = (plate & m4 & m3).area() * dbu * dbu
        out.setdefault(key, []).append(area)
    return out


def per_size(areas, rule_af):
    """{size_key: mean um2}, and the largest spread within a size in F

    The netlist does not say which capm is which device, so every MIM of a size takes
    the size's mean; a spread above SPREAD_MAX_F fails.
    """
    out, spread = {}, 0.0
    for key, values in areas.items():
        spread_f = (max(values) - min(values)) * rule_af * 1e-18
        if spread_f > SPREAD_MAX_F:
            raise ShieldError("MIMs of %g x %g um differ in shielded area by %.2f fF "
                              "(%.3f to %.3f um2), more than %.2f fF"
                              % (key[0], key[1], spread_f * 1e15, min(values), max(values),
                                 SPREAD_MAX_F * 1e15))
        out[key] = sum(values) / len(values)
        spread = max(spread, spread_f)
    return out, spread


# ---------------------------------------------------------------- the netlist

def mim_devices(lines):
    """[(top, bottom, size_key)] of the MIM instances"""
    out = []
    for ln in lines:
        tok = ln.split()
        if len(tok) < 4 or tok[0][:1] not in "xX" or tok[3] != MIM:
            continue
        par = dict(t.split("=", 1) for t in tok[4:] if "=" in t)
        if "w" not in par or "l" not in par:
            raise ShieldError("MIM without w and l: %s" % ln)
        out.append((tok[1], tok[2], size_key(number(par["w"]), number(par["l"]))))
    return out


def correct(lines, area_of, rule_af):
    """(lines with each MIM's plate pair reduced by rule x area, report rows)

    report rows: (top, bottom, MIM count, extracted F, removed F). Fails where a MIM's
    size has no area, where a plate pair has no coupling capacitor, or where the
    coupling left would be negative.
    """
    lines = joined(lines)
    removed, count = {}, {}
    for top, bottom, key in mim_devices(lines):
        if key not in area_of:
            raise ShieldError("MIM %s-%s of %g x %g um: no capm of that size in the layout"
                              % (top, bottom, key[0], key[1]))
        pair = frozenset((top, bottom))
        if len(pair) != 2:
            raise ShieldError("MIM with both plates on %s" % top)
        removed[pair] = removed.get(pair, 0.0) + rule_af * 1e-18 * area_of[key]
        count[pair] = count.get(pair, 0) + 1
    if not removed:
        raise ShieldError("no %s in the netlist" % MIM)
    out, seen, rows = [], set(), []
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 4 and tok[0][:1] in "cC":
            pair = frozenset(tok[1:3])
            if pair in removed:
                if pair in seen:
                    raise ShieldError("two capacitors between %s and %s" % tuple(sorted(pair)))
                seen.add(pair)
                before = number(tok[3])
                after = before - removed[pair]
                if after < 0:
                    raise ShieldError("%s-%s: %.4g F extracted, %.4g F to remove"
                                      % (tok[1], tok[2], before, removed[pair]))
                tok[3] = "%.6g" % after
                ln = " ".join(tok)
                rows.append((tok[1], tok[2], count[pair], before, removed[pair]))
        out.append(ln)
    missing = [tuple(sorted(p)) for p in removed if p not in seen]
    if missing:
        raise ShieldError("no coupling capacitor between the plates of %s"
                          % ", ".join("%s-%s" % p for p in missing))
    return out, rows


def tech_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ShieldError("$PDK_ROOT is not set")
    return os.path.join(root, "sky130A", "libs.tech", "magic", "sky130A.tech")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("netlist", help="Magic's netlist of the cell")
    ap.add_argument("out")
    ap.add_argument("--cell", help="top cell (default: the GDS's top cell)")
    ap.add_argument("--tech", help="Magic tech file (default: $PDK_ROOT's sky130A.tech)")
    args = ap.parse_args(argv)
    with open(args.tech or tech_file()) as fh:
        rule = overlap_rule(fh)
    areas = shielded_areas(args.gds, args.cell)
    area_of, spread = per_size(areas, rule)
    with open(args.netlist) as fh:
        lines = fh.readlines()
    text, rows = correct(lines, area_of, rule)
    with open(args.out, "w") as fh:
        fh.write("* %s with met4-met3 over the MIMs removed (%g aF/um2, "
                 "scripts/mim_shield.py)\n" % (os.path.basename(args.netlist), rule))
        fh.write("\n".join(text) + "\n")
    for a, b, n, before, gone in sorted(rows, key=lambda r: -r[4]):
        print("mim_shield: %-22s %-22s %2d MIM  %8.2f fF extracted  %8.2f fF removed"
              % (a, b, n, before * 1e15, gone * 1e15))
    for key in sorted(areas):
        print("mim_shield: capm %g x %g um: %2d, %.2f um2 of met4 over met3 each"
              % (key[0], key[1], len(areas[key]), area_of[key]))
    print("mim_shield: %.1f fF removed in all; spread within a size %.3f fF"
          % (sum(r[4] for r in rows) * 1e15, spread * 1e15))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ShieldError, OSError) as exc:
        print("mim_shield: error: %s" % exc, file=sys.stderr)
        sys.exit(1)
