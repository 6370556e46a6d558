#!/usr/bin/env python3
"""Post-process the wake bench: start-up after power-down release.

Reads wake.dat from $SIGNOFF_DIR (or the current folder), columns time,
v(tankp), v(tankn), v(outp), v(outn). pd is released at $KAWVO_TREL (s,
default 0); the record may start before it, and only what follows counts.
The envelope is the half-cycle peak of v(tankp) - v(tankn). The logic
threshold of the outputs is vdd/2, vdd from --vdd or $SIGNOFF_VDD.

Prints, all times from release:
  t90_ns          time after which the envelope stays >= 90% of its settled
                  value (mean of the last 20% of the record, which must vary
                  by less than 2% peak-to-peak: fails otherwise)
  buf_ns          time after which both outputs, cycle by cycle, swing
                  >= 1.2 V with duty 45-55%, to the end of the record
  t_gain_ns       time of first gain: the first envelope point after the
                  envelope's minimum following release that is at least twice
                  that minimum and below which the envelope never falls again
  amp_gain_mv     the envelope at t_gain (differential peak)
  amp_settled_mv  the settled envelope (differential peak)
"""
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
    d = km.read_wrdata(path)
    t = d[next(iter(d))]
    tank = km.vector(d, "v(tankp)", path) - km.vector(d, "v(tankn)", path)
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
