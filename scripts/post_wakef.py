#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_wakef.py: carrier error after every release of the wakef bench
# ----------------------------------------------------------------------------
"""Post-process the wakef bench: the carrier against its settled frequency after releases."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402

HOLD = 1e-6  # the error counts from 1 us after each release
TUNE = (750e-9, 820e-9)  # the tune and kvco benches' window after release


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--vdd", type=float, default=None, help="supply, V")
    ap.add_argument("--releases", type=int, default=4, help="releases the record must hold")
    args = ap.parse_args()
    vdd = km.supply(args.vdd)
    path = os.path.join(km.run_dir(), "wakef.dat")
    d, t, tank = km.read_tank(path)
    pd = km.vector(d, "v(pd)", path)
    byp = km.vector(d, "v(xdut.xbias.byp)", path)

    # releases and pulses
    rises, falls = km.release_times(t, pd, vdd / 2)
    if len(falls) != args.releases or len(rises) != len(falls) - 1:
        raise km.MeasError(f"{path}: {len(falls)} releases and {len(rises)} pulses, "
                           f"expected {args.releases} and {args.releases - 1}")
    ends = list(rises) + [t[-1]]

    # settled carrier
    t0, t1, f = km.window_frequencies(t, tank, falls[0], t[-1])
    f_set, drift = km.settled_frequency(t0, t1, f, t[-1])

    # the bypassed state that tune and kvco read, against the settled carrier
    near = t <= falls[0] + TUNE[1]
    f_tune = km.frequency(t[near], tank[near], falls[0] + TUNE[0], level=0.0)

    # every case
    rows = []
    for i, (rel, end) in enumerate(zip(falls, ends)):
        name = "wake" if i == 0 else f"pulse{i}"
        width = rel - rises[i - 1] if i > 0 else None
        err, t_err = km.largest_error(t0, t1, f, f_set, rel + HOLD, end)
        rows.append((name, width, err, t_err - rel, km.asserted_after(t, byp, vdd / 2, rel)))
    for name, width, err, t_err, byp_time in rows:
        if width is not None:
            km.figure(f"{name}_ns", width * 1e9)
        km.figure(f"ferr_{name}_mhz", err / 1e6)
        km.figure(f"ferr_{name}_at_us", t_err * 1e6)
        km.figure(f"byp_{name}_us", byp_time * 1e6)
    km.figure("f_settled_mhz", f_set / 1e6)
    km.figure("settle_drift_mhz", drift / 1e6)
    km.figure("tune_window_mhz", (f_tune - f_set) / 1e6)
    km.figure("byp_us_min", km.worst([r[4] for r in rows], "min") * 1e6)
    km.figure("ferr_mhz", km.worst([r[2] for r in rows], "max") / 1e6)

if __name__ == "__main__":
    km.cli_main(main, "post_wakef")
