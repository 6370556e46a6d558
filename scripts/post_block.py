#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_block.py: buffer and divider figures of the block benches
# ----------------------------------------------------------------------------
"""Post-process a block bench: buf (each output's swing and duty) or div (divide ratio)."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402


def buf(d, path, t, t_start, level):
    outs = [km.vector(d, name, path) for name in ("v(outp)", "v(outn)")]
    swings = [km.swing_pp(t, v, t_start) for v in outs]
    duties = [km.duty(t, v, t_start, level) for v in outs]
    fout = km.frequency(t, outs[0], t_start, level=level)
    return [("swing_v", s) for s in swings] + [("duty_pct", x) for x in duties] + \
        [("fout_mhz", fout / 1e6)]


def div(d, path, t, t_start, level):
    fclk = km.frequency(t, km.vector(d, "v(clk)", path), t_start, level=level)
    try:
        fdiv = km.frequency(t, km.vector(d, "v(div4)", path), t_start, level=level)
    except km.MeasError as exc:
        raise km.MeasError(f"div4: {exc}") from None
    return [("fclk_mhz", fclk / 1e6), ("fdiv_mhz", fdiv / 1e6), ("div_ratio", fclk / fdiv)]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=("buf", "div"))
    ap.add_argument("--vdd", type=float, default=None, help="supply, V")
    args = ap.parse_args()
    vdd = km.supply(args.vdd)
    path = os.path.join(km.run_dir(), args.bench + ".dat")
    t_start = km.env_float("KAWVO_TSETTLE", 150e-9)
    d = km.read_wrdata(path)
    t = d[next(iter(d))]
    figures = {"buf": buf, "div": div}[args.bench](d, path, t, t_start, vdd / 2.0)
    for name, value in figures:
        km.figure(name, value)


if __name__ == "__main__":
    km.cli_main(main, "post_block")
