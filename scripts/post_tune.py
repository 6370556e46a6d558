#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_tune.py: band ends and 390-410 MHz cover, tune bench
# ----------------------------------------------------------------------------
"""Post-process the tune bench (or, with --reach, the reach bench)."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402

CODES = range(16)
DRIFT_MAX_HZ = 0.1e6  # settling budget of a run's two half-windows


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--amp-min", type=float, default=0.1,
                    help="least differential peak amplitude in the window, V")
    ap.add_argument("--reach", action="store_true",
                    help="also the 0.9 V runs: each band's reach about 0.9 V (review R4)")
    args = ap.parse_args()
    points = ("lo", "mid", "hi") if args.reach else ("lo", "hi")
    t_settle = km.env_float("KAWVO_TSETTLE", 60e-9)
    files = km.run_files({(c, p): f"tune_c{c}_v{p}.dat" for c in CODES for p in points})
    bands, drifts = [], []
    for c in CODES:
        f = {}
        for p in points:
            f[p], dr = km.tank_run(files[(c, p)], t_settle, args.amp_min)
            drifts.append(dr)
            km.figure(f"f_{p}_c{c}_mhz", f[p] / 1e6)
            km.figure(f"drift_{p}_c{c}_mhz", dr / 1e6)
        if args.reach:
            dn, up = km.band_reach(f["lo"], f["mid"], f["hi"])
            km.figure(f"reach_dn_c{c}_mhz", dn / 1e6)
            km.figure(f"reach_up_c{c}_mhz", up / 1e6)
        if not f["hi"] > f["lo"]:
            raise km.MeasError(f"code {c}: band [{f['lo'] / 1e6:.3f}, {f['hi'] / 1e6:.3f}] "
                               "MHz has f_hi <= f_lo (KVCO not positive)")
        bands.append((f["lo"], f["hi"]))
    km.figure("cover_mhz", km.cover_margin(bands) / 1e6)
    worst = km.largest_drift(drifts)
    km.figure("drift_mhz", worst / 1e6)
    if worst > DRIFT_MAX_HZ:
        raise km.MeasError(f"not settled: a run drifts {worst / 1e6:.4f} MHz between the "
                           f"halves of its window, more than {DRIFT_MAX_HZ / 1e6:g} MHz")


if __name__ == "__main__":
    km.cli_main(main, "post_tune")
