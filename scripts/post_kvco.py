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
CONTROL_TOL = 1e-3    # the control's driver against its step, V
HOLD = 400e-9         # each control step's hold in benches/kvco.sp


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--amp-min", type=float, default=0.1,
                    help="least differential peak amplitude in the window, V")
    args = ap.parse_args()
    t_settle = km.env_float("KAWVO_TSETTLE", 60e-9)
    hold = km.env_float("KAWVO_THOLD", HOLD)
    _, windows = ks.schedule(t_settle, [hold] * (len(MV) - 1))
    files = km.run_files({c: f"kvco_c{c}.dat" for c in CODES})

    # one record a code, the control stepped 0.4 to 1.4 V
    runs = {}
    for c in CODES:
        runs[c], (control,) = ks.stepped_run(files[c], windows, args.amp_min, ["v(vctrl_drv)"])
        for mv, vc in zip(MV, control):
            if abs(vc - mv / 1000.0) > CONTROL_TOL:
                raise km.MeasError(f"{files[c]}: control {vc:.4f} V in the window of "
                                   f"{mv / 1000.0:g} V")

    # KVCO variation
    var, drifts = [], []
    for c in CODES:
        f = []
        for mv, (fk, dr) in zip(MV, runs[c]):
            km.figure(f"f_c{c}_v{mv:04d}_mhz", fk / 1e6)
            km.figure(f"drift_c{c}_v{mv:04d}_mhz", dr / 1e6)
            f.append(fk)
            drifts.append(dr)
        try:
            vc = km.kvco_var_pct([mv / 1000.0 for mv in MV], f)
        except km.MeasError as exc:
            raise km.MeasError(f"code {c}: {exc}") from None
        km.figure(f"var_c{c}_pct", vc)
        var.append(vc)
    km.figure("var_pct", km.worst(var, "max"))
    worst = km.largest_drift(drifts)
    km.figure("drift_mhz", worst / 1e6)
    if worst > DRIFT_MAX_HZ:
        raise km.MeasError(f"not settled: a point drifts {worst / 1e6:.4f} MHz between the "
                           f"halves of its window, more than {DRIFT_MAX_HZ / 1e6:g} MHz")


if __name__ == "__main__":
    km.cli_main(main, "post_kvco")
