#!/usr/bin/env python3
"""Post-process the loop bench: phase margin of a broken feedback loop.

Reads loop.dat from $SIGNOFF_DIR (or the current folder): an .ac wrdata
file whose scale is frequency and which holds the complex return ratio T
(two columns of one name; --vec, default 't'). Convention: the loop is
1/(1 + T), so T is positive real at low frequency for negative feedback.
Prints pm_deg (180 + angle of T where |T| first falls through 1) and
ugf_mhz (that frequency). Exits 2 when |T| never crosses 1, the vector is
real or missing, or the file is unreadable.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--vec", default="t", help="name of the complex loop-gain vector")
    args = ap.parse_args()
    path = os.path.join(km.run_dir(), "loop.dat")
    d = km.read_wrdata(path)
    scale = next(iter(d))
    if scale.lower() != "frequency":
        raise km.MeasError(f"{path}: scale is '{scale}', not frequency (an .ac run)")
    T = km.vector(d, args.vec, path)
    if not np.iscomplexobj(T):
        raise km.MeasError(f"{path}: vector '{args.vec}' is real; write the complex loop gain")
    f = d[scale]
    km.figure("pm_deg", km.phase_margin(f, T))
    km.figure("ugf_mhz", km.unity_gain_frequency(f, T) / 1e6)


if __name__ == "__main__":
    km.cli_main(main, "post_loop")
