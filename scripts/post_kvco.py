#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_kvco.py: KVCO variation of codes 0, 8 and 15
# ----------------------------------------------------------------------------
"""Post-process the kvco bench."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402
import kawvo_steps as ks  # noqa: E402

CODES = (0, 8, 15)
MV = tuple(range(400, 1401, 100))
DRIFT_MAX_HZ = 0.1e6  # settling budget of a window's two halves
HOLD = 400e-9         # each code's hold in benches/kvco.sp
BITS = [f"v(c{i}_drv)" for i in range(4)]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--amp-min", type=float, default=0.1,
                    help="least differential peak amplitude in the window, V")
    ap.add_argument("--vdd", type=float, default=None, help="supply, V")
    args = ap.parse_args()
    t_settle = km.env_float("KAWVO_TSETTLE", 60e-9)
    hold = km.env_float("KAWVO_THOLD", HOLD)
    vdd = km.supply(args.vdd)
    _, windows = ks.schedule(t_settle, [hold] * (len(CODES) - 1))
    files = km.run_files({mv: f"kvco_v{mv:04d}.dat" for mv in MV})

    # one record a control value, the codes stepped 0, 8, 15
    f, drift = {}, {}
    for mv in MV:
        runs, bits = ks.stepped_run(files[mv], windows, args.amp_min, BITS)
        held = ks.codes(bits, vdd)
        if held != list(CODES):
            raise km.MeasError(f"{files[mv]}: codes {held} in the windows, expected "
                               f"{list(CODES)}")
        for c, (fc, dc) in zip(CODES, runs):
            f[(c, mv)], drift[(c, mv)] = fc, dc

    # KVCO variation
    var = []
    for c in CODES:
        for mv in MV:
            km.figure(f"f_c{c}_v{mv:04d}_mhz", f[(c, mv)] / 1e6)
            km.figure(f"drift_c{c}_v{mv:04d}_mhz", drift[(c, mv)] / 1e6)
        try:
            vc = km.kvco_var_pct([mv / 1000.0 for mv in MV], [f[(c, mv)] for mv in MV])
        except km.MeasError as exc:
            raise km.MeasError(f"code {c}: {exc}") from None
        km.figure(f"var_c{c}_pct", vc)
        var.append(vc)
    km.figure("var_pct", km.worst(var, "max"))
    worst = km.largest_drift(drift.values())
    km.figure("drift_mhz", worst / 1e6)
    if worst > DRIFT_MAX_HZ:
        raise km.MeasError(f"not settled: a point drifts {worst / 1e6:.4f} MHz between the "
                           f"halves of its window, more than {DRIFT_MAX_HZ / 1e6:g} MHz")


if __name__ == "__main__":
    km.cli_main(main, "post_kvco")
