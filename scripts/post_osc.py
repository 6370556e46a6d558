#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_osc.py: frequency, buffer outputs and divider of the osc bench
# ----------------------------------------------------------------------------
"""Post-process the osc bench: frequency, buffer outputs and the divider."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402

TOL_HZ = 0.1e6



def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--vdd", type=float, default=None, help="supply, V")
    ap.add_argument("--amp-min", type=float, default=0.1,
                    help="least differential tank peak amplitude, V")
    args = ap.parse_args()
    vdd = km.supply(args.vdd)
    path = os.path.join(km.run_dir(), "osc.dat")
    t_settle = km.env_float("KAWVO_TSETTLE", 100e-9)
    d, t, tank = km.read_tank(path)
    outp = km.vector(d, "v(outp)", path)
    outn = km.vector(d, "v(outn)", path)
    div4 = km.vector(d, "v(div4)", path)
    lvl = vdd / 2.0

    km.check_oscillating(t, tank, t_settle, args.amp_min, "tank")
    fvco = km.frequency(t, tank, t_settle)
    try:
        fdiv = km.frequency(t, div4, t_settle, level=lvl)
    except km.MeasError as exc:
        raise km.MeasError(f"div4: {exc}") from None
    try:
        fout = km.frequency(t, outp, t_settle, level=lvl)
    except km.MeasError as exc:
        raise km.MeasError(f"outp: {exc}") from None
    f1, f2, ok = km.two_window_check(t, tank, t_settle, tol_hz=TOL_HZ)
    tw = t >= t_settle
    _, env = km.envelope(t[tw], tank[tw])

    km.figure("fvco_mhz", fvco / 1e6)
    km.figure("fdiv_mhz", fdiv / 1e6)
    for name, v in (("outp", outp), ("outn", outn)):
        km.figure("swing_v", km.swing_pp(t, v, t_settle))
    for name, v in (("outp", outp), ("outn", outn)):
        try:
            km.figure("duty_pct", km.duty(t, v, t_settle, lvl))
        except km.MeasError as exc:
            raise km.MeasError(f"{name}: {exc}") from None
    km.figure("div_ratio", fout / fdiv)
    km.figure("amp_vpk", float(env.mean()))
    km.figure("fvco_win_delta_mhz", abs(f1 - f2) / 1e6)
    if not ok:
        raise km.MeasError(f"not settled: two windows give {f1 / 1e6:.4f} and "
                           f"{f2 / 1e6:.4f} MHz, more than {TOL_HZ / 1e6:g} MHz apart")


if __name__ == "__main__":
    km.cli_main(main, "post_osc")
