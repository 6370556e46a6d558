#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_wake.py: start-up figures of the wake bench
# ----------------------------------------------------------------------------
"""Post-process the wake bench: start-up after power-down release."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--vdd", type=float, default=None, help="supply, V")
    args = ap.parse_args()
    vdd = km.supply(args.vdd)
    path = os.path.join(km.run_dir(), "wake.dat")
    t_rel = km.env_float("KAWVO_TREL", 0.0)
    d, t, tank = km.read_tank(path)
    outp = km.vector(d, "v(outp)", path)
    outn = km.vector(d, "v(outn)", path)
    after = t >= t_rel
    if after.sum() < 2:
        raise km.MeasError(f"{path}: record ends at {t[-1]:g} s, before release at {t_rel:g} s")
    t, tank, outp, outn = t[after], tank[after], outp[after], outn[after]
    t_env, env = km.envelope(t, tank)
    t90, settled = km.t_settle_90(t_env, env, t_from=t_rel)
    t_buf = km.t_outputs_ok(t, outp, outn, vdd)
    t_gain, a_gain = km.t_first_gain(t_env, env, t_from=t_rel)
    km.figure("t90_ns", (t90 - t_rel) * 1e9)
    km.figure("buf_ns", (t_buf - t_rel) * 1e9)
    km.figure("t_gain_ns", (t_gain - t_rel) * 1e9)
    km.figure("amp_gain_mv", a_gain * 1e3)
    km.figure("amp_settled_mv", settled * 1e3)


if __name__ == "__main__":
    km.cli_main(main, "post_wake")
