#!/usr/bin/env python3
"""Post-process the kvco bench: KVCO variation within codes 0, 8 and 15.

Reads kvco_c{code}_v{mV}.dat (code 0, 8, 15; vctrl 0.4 to 1.4 V in 0.1 V
steps, mV as 4 digits: kvco_c8_v0400.dat) from $SIGNOFF_DIR (or the current
folder), columns time, v(tankp), v(tankn). Each frequency is that of
v(tankp) - v(tankn) after $KAWVO_TSETTLE (s, default 60e-9) over >= 20
whole cycles, with at least --amp-min differential amplitude.

Prints f_c{k}_v{mV}_mhz per point, var_c{k}_pct per code (max over
segments of |K_seg/K_mean - 1| * 100), then var_pct, the worst (largest)
over codes. Anything missing or unmeasurable exits 2.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402

CODES = (0, 8, 15)
MV = tuple(range(400, 1401, 100))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--amp-min", type=float, default=0.1,
                    help="least differential peak amplitude after settling, V")
    args = ap.parse_args()
    t_settle = km.env_float("KAWVO_TSETTLE", 60e-9)
    files = km.run_files({(c, mv): f"kvco_c{c}_v{mv:04d}.dat" for c in CODES for mv in MV})
    var = []
    for c in CODES:
        f = []
        for mv in MV:
            fk = km.tank_frequency(files[(c, mv)], t_settle, args.amp_min)
            km.figure(f"f_c{c}_v{mv:04d}_mhz", fk / 1e6)
            f.append(fk)
        try:
            vc = km.kvco_var_pct([mv / 1000.0 for mv in MV], f)
        except km.MeasError as exc:
            raise km.MeasError(f"code {c}: {exc}") from None
        km.figure(f"var_c{c}_pct", vc)
        var.append(vc)
    km.figure("var_pct", km.worst(var, "max"))


if __name__ == "__main__":
    km.cli_main(main, "post_kvco")
