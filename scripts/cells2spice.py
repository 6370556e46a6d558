#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cells2spice.py: a kit-cell gate netlist as one SPICE subcircuit
# ----------------------------------------------------------------------------
"""A Yosys gate netlist (write_verilog -noattr) as one SPICE subcircuit of kit cells."""
import argparse
import os
import re
import sys

# each cell's supply and body pins
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET_RE = re.compile(r"^(" + IDENT + r")\s*(?:\[\s*(\d+)\s*\])?$")


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def unescape(name):
    return name[1:] if name.startswith("\\") else name


def spice_name(name, bit=None, port=False):
    """A Verilog net or instance name as a SPICE name: a[3] -> a_3 (a port bit: a3)."""
    base = unescape(name)
    m = re.match(r"^(.*)\[(\d+)\]$", base)
    if bit is None and m:
        base, bit = m.group(1), int(m.group(2))
    if bit is not None:
        base = f"{base}{bit}" if port else f"{base}_{bit}"
    base = re.sub(r"\[(\d+)\]", r"_\1", base)
    return re.sub(r"[^A-Za-z0-9_]", "_", base)


def read_verilog(path, top=None):
    """The gate netlist: (module, port bits in order, instances [(cell, inst, {pin: net})])."""
    text = strip_comments(open(path).read())
    mods = list(re.finditer(r"\bmodule\s+(" + IDENT + r")\s*(\(.*?\))?\s*;(.*?)\bendmodule\b",
                            text, flags=re.S))
    if not mods:
        raise NetlistError(f"{path}: no module")
    if top is None and len(mods) > 1:
        raise NetlistError(f"{path}: {len(mods)} modules; name the top")
    m = next((x for x in mods if top is None or unescape(x.group(1)) == top), None)
    if m is None:
        raise NetlistError(f"{path}: no module {top}")
    name = unescape(m.group(1))
    header = [p.strip() for p in (m.group(2) or "()")[1:-1].split(",") if p.strip()]
    body = m.group(3)
    ranges = {}    # port -> None (scalar) or (msb, lsb)
    wires = {}
    insts = []
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        d = re.match(r"^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?("
                     + IDENT + r")$", s)
        if d:
            kind, msb, lsb, net = d.groups()
            rng = None if msb is None else (int(msb), int(lsb))
            (wires if kind == "wire" else ranges)[unescape(net)] = rng
            if kind == "inout":
                raise NetlistError(f"{path}: inout port {net} not supported")
            continue
        if s.startswith("assign "):
            raise NetlistError(f"{path}: '{s}': an assign (synthesise with insbuf and opt_clean)")
        c = re.match(r"^(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)$", s)
        if not c:
            raise NetlistError(f"{path}: cannot read '{s[:80]}'")
        cell, inst, conns = unescape(c.group(1)), unescape(c.group(2)), c.group(3).strip()
        pins = {}
        for pc in re.finditer(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*(,|$)", conns):
            pin, net = pc.group(1), " ".join(pc.group(2).split())
            if not net:
                continue    # .PIN() is a pin left open
            if not NET_RE.match(net):
                raise NetlistError(f"{path}: {inst}.{pin} = '{net}': only nets and net bits "
                                   "(no constants or concatenations; run hilomap)")
            if pin in pins:
                raise NetlistError(f"{path}: {inst}.{pin} connected twice")
            pins[pin] = net
        rest = re.sub(r"\.\s*[A-Za-z_][A-Za-z0-9_]*\s*\([^()]*\)\s*,?", "", conns).strip()
        if rest:
            raise NetlistError(f"{path}: {inst}: cannot read connections '{rest[:60]}'")
        insts.append((cell, inst, pins))
    bits = []
    for p in header:
        p = unescape(p)
        if p not in ranges:
            raise NetlistError(f"{path}: port {p} has no direction")
        rng = ranges[p]
        if rng is None:
            bits.append((p, None))
        else:
            lo, hi = min(rng), max(rng)
            bits.extend((p, i) for i in range(lo, hi + 1))
    if not insts:
        raise NetlistError(f"{path}: module {name} has no instances")
    return name, bits, insts


def read_cells(path):
    """Each .subckt of the kit's cell file: name -> (ports, lines from .subckt to .ends)."""
    cells = {}
    lines = open(path).read().splitlines()
    i = 0
    while i < len(lines):
        if re.match(r"^\s*\.subckt\s", lines[i], re.I):
            head = [lines[i]]
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                head.append(lines[j])
                j += 1
            words = " ".join(h.lstrip("+ ") if k else h for k, h in enumerate(head)).split()
            name = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            while j < len(lines) and not re.match(r"^\s*\.ends\b", lines[j], re.I):
                if re.match(r"^\s*\.subckt\s", lines[j], re.I):
                    raise NetlistError(f"{path}: .subckt {name} has no .ends")
                j += 1
            if j == len(lines):
                raise NetlistError(f"{path}: .subckt {name} has no .ends")
            if name in cells:
                raise NetlistError(f"{path}: .subckt {name} twice")
            cells[name] = (ports, lines[i:j + 1])
            i = j + 1
        else:
            i += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt")
    return cells


def read_dirs(path):
    """Pin directions of each cell from a blackbox Verilog: cell -> {pin: input|output}."""
    text = strip_comments(open(path).read())
    dirs = {}
    for m in re.finditer(r"\bmodule\s+(" + IDENT + r")\s*(?:\(.*?\))?\s*;(.*?)\bendmodule\b",
                         text, flags=re.S):
        d = {}
        for s in m.group(2).split(";"):
            w = s.split()
            if len(w) >= 2 and w[0] in ("input", "output", "inout"):
                for n in " ".join(w[1:]).split(","):
                    d[n.strip().split()[-1]] = w[0]
        dirs[unescape(m.group(1))] = d
    if not dirs:
        raise NetlistError(f"{path}: no module")
    return dirs


def convert(netlist, cells_path, dirs_path=None, top=None):
    """Module name, subcircuit ports, instance lines, cell use counts and the cells."""
    module, bits, insts = read_verilog(netlist, top)
    cells = read_cells(cells_path)
    dirs = read_dirs(dirs_path) if dirs_path else {}
    # vdd vss, then the module's ports in order, bus bits LSB first (win[1:0]: win0 win1)
    ports = ["vdd", "vss"] + [spice_name(p, i, port=True) for p, i in bits]
    port_of = {(p if i is None else f"{p}[{i}]"): spice_name(p, i, port=True) for p, i in bits}
    seen = {}
    for p in ports:
        if p.lower() in seen:
            raise NetlistError(f"port {p} twice (SPICE names ignore case)")
        seen[p.lower()] = "port"

    def net(v):
        v = unescape(" ".join(v.split()).replace(" [", "["))
        v = re.sub(r"\s+", "", v)
        if v in port_of:
            return port_of[v]
        s = spice_name(v)
        if seen.get(s.lower(), v) != v:
            raise NetlistError(f"net {v} is {s} in SPICE, taken by {seen[s.lower()]}")
        seen[s.lower()] = v
        return s

    out, used, names = [], {}, set()
    for cell, inst, pins in insts:
        if cell not in cells:
            raise NetlistError(f"{inst}: cell {cell} not in {cells_path}")
        cports, _ = cells[cell]
        for pin in pins:
            if pin in SUPPLY:
                raise NetlistError(f"{inst}: supply pin {pin} in the gate netlist")
            if pin not in cports:
                raise NetlistError(f"{inst}: {cell} has no pin {pin}")
        xname = "x" + spice_name(inst)
        if xname.lower() in names:
            raise NetlistError(f"instance {inst} is {xname} in SPICE, twice")
        names.add(xname.lower())
        # the cell's own port order; a pin left out only for an output (its own net)
        nodes = []
        for cp in cports:
            if cp in SUPPLY:
                nodes.append(SUPPLY[cp])
            elif cp in pins:
                nodes.append(net(pins[cp]))
            elif dirs.get(cell, {}).get(cp) == "output":
                nodes.append(net(f"{inst}_{cp}_open"))
            else:
                raise NetlistError(f"{inst}: pin {cp} of {cell} left open (an input, or no "
                                   "direction known)")
        out.append(f"{xname} {' '.join(nodes)} {cell}")
        used[cell] = used.get(cell, 0) + 1
    return module, ports, out, used, cells


def write(args):
    module, ports, inst_lines, used, cells = convert(args.netlist, args.cells, args.dirs,
                                                     args.top)
    fname = os.path.basename(args.out)
    text = ["* " + "-" * 76,
            f"* {fname}: generated, {module} as kit-cell transistors",
            "* " + "-" * 76,
            "* Generated by scripts/cells2spice.py; do not edit. From:",
            f"*   {args.netlist} (gate netlist{', ' + args.about if args.about else ''})",
            f"*   {args.cells} (each cell used, copied verbatim)",
            f"* {len(inst_lines)} instances of {len(used)} cells:"]
    tally = [f"{c.split('__')[-1]} {n}" for c, n in sorted(used.items())]
    for i in range(0, len(tally), 8):
        text.append("*   " + ", ".join(tally[i:i + 8]))
    text += [
            f".subckt {args.name} {' '.join(ports)}"]
    text += inst_lines
    text += [f".ends {args.name}", ""]
    for cell in sorted(used):
        text += cells[cell][1] + [""]
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(text))
    os.replace(tmp, args.out)
    print(f"cells2spice: {args.out}: {len(inst_lines)} instances, {len(used)} cells, "
          f"ports {' '.join(ports)}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("cells")
    ap.add_argument("--dirs", help="blackbox Verilog with each cell's pin directions")
    ap.add_argument("--name", required=True)
    ap.add_argument("--top")
    ap.add_argument("--about", help="where the gate netlist came from, for the header")
    ap.add_argument("-o", "--out", required=True)
    args = ap.parse_args(argv)
    try:
        write(args)
    except (NetlistError, OSError) as e:
        print(f"cells2spice: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
