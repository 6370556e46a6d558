#!/usr/bin/env python3
"""Post-process the tune bench: bands per code and coverage of 390-410 MHz.

Reads tune_c{code}_v{lo,mid,hi}.dat (code 0..15; vctrl lo = 0.3 V,
mid = 0.9 V, hi = 1.5 V) from $SIGNOFF_DIR (or the current folder), each
with columns time, v(tankp), v(tankn). The frequency of v(tankp) - v(tankn)
is timed after $KAWVO_TSETTLE (s, default 60e-9) over >= 20 whole cycles,
and the differential amplitude there must be at least --amp-min (a tank
that has stopped still rings at its own frequency, which is no band).

Prints per code f_lo_c{k}_mhz, f_mid_c{k}_mhz, f_hi_c{k}_mhz,
reach_dn_c{k}_mhz, reach_up_c{k}_mhz, then cover_mhz. A missing file, a
band with f_hi <= f_lo (printed first) or anything unmeasurable exits 2.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402

CODES = range(16)
POINTS = ("lo", "mid", "hi")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--amp-min", type=float, default=0.1,
                    help="least differential peak amplitude after settling, V")
    args = ap.parse_args()
    t_settle = km.env_float("KAWVO_TSETTLE", 60e-9)
    files = km.run_files({(c, p): f"tune_c{c}_v{p}.dat" for c in CODES for p in POINTS})
    bands = []
    for c in CODES:
        f_lo, f_mid, f_hi = (km.tank_frequency(files[(c, p)], t_settle, args.amp_min)
                             for p in POINTS)
        dn, up = km.band_reach(f_lo, f_mid, f_hi)
        km.figure(f"f_lo_c{c}_mhz", f_lo / 1e6)
        km.figure(f"f_mid_c{c}_mhz", f_mid / 1e6)
        km.figure(f"f_hi_c{c}_mhz", f_hi / 1e6)
        km.figure(f"reach_dn_c{c}_mhz", dn / 1e6)
        km.figure(f"reach_up_c{c}_mhz", up / 1e6)
        if not f_hi > f_lo:
            raise km.MeasError(f"code {c}: band [{f_lo / 1e6:.3f}, {f_hi / 1e6:.3f}] MHz "
                               "has f_hi <= f_lo (KVCO not positive)")
        bands.append((f_lo, f_hi))
    km.figure("cover_mhz", km.cover_margin(bands) / 1e6)


if __name__ == "__main__":
    km.cli_main(main, "post_tune")
