#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_codestep.py: carrier 400 ns after each live code step
# ----------------------------------------------------------------------------
"""Post-process the codestep bench: the carrier 400 ns after each step against its settled value."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402

DELAY = 400e-9  # the band search's settling time a trial


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--vdd", type=float, default=None, help="supply, V")
    args = ap.parse_args()
    vdd = km.supply(args.vdd)
    path = os.path.join(km.run_dir(), "codestep.dat")
    d, t, tank = km.read_tank(path)
    msb = km.vector(d, "v(code3)", path)

    # steps: the MSB falls (1000 to 0111), then rises (0111 to 1000)
    falls = km.crossings(t, msb, vdd / 2, "fall")
    rises = km.crossings(t, msb, vdd / 2, "rise")
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise km.MeasError(f"{path}: code3 must fall once and then rise once "
                           f"({len(falls)} falls, {len(rises)} rises)")
    steps = [falls[0], rises[0]]
    ends = [rises[0], t[-1]]

    rows = []
    for ts, te in zip(steps, ends):
        t0, t1, f = km.window_frequencies(t, tank, ts + DELAY, te)
        f_set, drift = km.settled_frequency(t0, t1, f, te)
        rows.append((f[0], f_set, drift, abs(f[0] - f_set)))
    for i, (f_step, f_set, drift, err) in enumerate(rows, start=1):
        km.figure(f"f_step{i}_mhz", f_step / 1e6)
        km.figure(f"f_settled{i}_mhz", f_set / 1e6)
        km.figure(f"settle_drift{i}_mhz", drift / 1e6)
        km.figure(f"ferr_step{i}_mhz", err / 1e6)
    km.figure("ferr_mhz", km.worst([r[3] for r in rows], "max") / 1e6)

if __name__ == "__main__":
    km.cli_main(main, "post_codestep")
