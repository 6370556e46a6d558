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
import kawvo_steps as ks  # noqa: E402

CODES = range(16)
DRIFT_MAX_HZ = 0.1e6  # settling budget of a window's two halves
HOLD = 400e-9         # each code's hold in benches/tune.sp and reach.sp
MSB_HOLD = 1.5        # code 8's hold, in holds
BITS = [f"v(c{i}_drv)" for i in range(4)]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--amp-min", type=float, default=0.1,
                    help="least differential peak amplitude in the window, V")
    ap.add_argument("--reach", action="store_true",
                    help="also the 0.9 V record: each band's reach about 0.9 V (review R4)")
    ap.add_argument("--vdd", type=float, default=None, help="supply, V")
    args = ap.parse_args()
    points = ("lo", "mid", "hi") if args.reach else ("lo", "hi")
    t_settle = km.env_float("KAWVO_TSETTLE", 60e-9)
    hold = km.env_float("KAWVO_THOLD", HOLD)
    vdd = km.supply(args.vdd)
    # code 8 switches bits 0-2 off at once, the slowest step
    holds = [MSB_HOLD * hold if c == 8 else hold for c in CODES[1:]]
    _, windows = ks.schedule(t_settle, holds)
    files = km.run_files({p: f"tune_v{p}.dat" for p in points})

    # one record a control value, the codes stepped 0 to 15
    f, drift = {}, {}
    for p in points:
        runs, bits = ks.stepped_run(files[p], windows, args.amp_min, BITS)
        held = ks.codes(bits, vdd)
        if held != list(CODES):
            raise km.MeasError(f"{files[p]}: codes {held} in the windows, expected 0 to 15")
        for c, (fc, dc) in zip(CODES, runs):
            f[(c, p)], drift[(c, p)] = fc, dc

    # bands and cover
    bands = []
    for c in CODES:
        for p in points:
            km.figure(f"f_{p}_c{c}_mhz", f[(c, p)] / 1e6)
            km.figure(f"drift_{p}_c{c}_mhz", drift[(c, p)] / 1e6)
        if args.reach:
            dn, up = km.band_reach(f[(c, "lo")], f[(c, "mid")], f[(c, "hi")])
            km.figure(f"reach_dn_c{c}_mhz", dn / 1e6)
            km.figure(f"reach_up_c{c}_mhz", up / 1e6)
        lo, hi = f[(c, "lo")], f[(c, "hi")]
        if not hi > lo:
            raise km.MeasError(f"code {c}: band [{lo / 1e6:.3f}, {hi / 1e6:.3f}] "
                               "MHz has f_hi <= f_lo (KVCO not positive)")
        bands.append((lo, hi))
    km.figure("cover_mhz", km.cover_margin(bands) / 1e6)
    worst = km.largest_drift(drift.values())
    km.figure("drift_mhz", worst / 1e6)
    if worst > DRIFT_MAX_HZ:
        raise km.MeasError(f"not settled: a code drifts {worst / 1e6:.4f} MHz between the "
                           f"halves of its window, more than {DRIFT_MAX_HZ / 1e6:g} MHz")


if __name__ == "__main__":
    km.cli_main(main, "post_tune")
