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

# ---------------------------------------------------------------- windows
# Up to about 250 ns after a step that switches a bit off (codestep at tt), the follower's
# fast recovery and the bank bias's slower one (vmid and the bit's vsb) pull the carrier
# opposite ways, which no single exponential follows, so the fit starts after them. A step
# that only switches bits on has the follower's recovery alone, over by then: its fit starts
# earlier.
DELAY = 400e-9          # the band search's settling time a trial
FIT_FROM_OFF = 300e-9   # the fit's start after a step that switches a bit off
FIT_FROM_ON = 100e-9    # and after one that only switches bits on
WINDOW_CYCLES = 40      # whole cycles a frequency window
WINDOW_STEP = 20e-9     # one window every
SPANS = 3.0             # a segment lasts at least this many fitted time constants
STEP_GAP = 10e-9        # bit edges closer than this are one step

# codes held from release on; the first two steps are the row's, the rest the search's
CODES = (8, 7, 8, 4, 6, 2)
ROW_STEPS = 2


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--vdd", type=float, default=None, help="supply, V")
    args = ap.parse_args()
    vdd = km.supply(args.vdd)
    path = os.path.join(km.run_dir(), "codestep.dat")
    d, t, tank = km.read_tank(path)
    bits = [km.vector(d, f"v(code{i})", path) for i in range(4)]

    # steps
    steps, codes = km.code_steps(t, bits, vdd / 2, STEP_GAP)
    if tuple(codes) != CODES:
        raise km.MeasError(f"{path}: codes {codes}, expected {list(CODES)}")
    ends = list(steps[1:]) + [t[-1]]

    # each step against its fitted settled value
    rows = []
    for ts, te, before, after in zip(steps, ends, codes[:-1], codes[1:]):
        fit_from = FIT_FROM_OFF if before & ~after else FIT_FROM_ON
        try:
            f_step, f_inf, tau, rms = km.step_recovery(
                t, tank, ts, te, delay=DELAY, fit_from=fit_from, step=WINDOW_STEP,
                cycles=WINDOW_CYCLES, spans=SPANS)
        except km.MeasError as exc:
            raise km.MeasError(f"{path}: step at {ts * 1e6:.3f} us: {exc}") from None
        rows.append((f_step, f_inf, tau, abs(f_step - f_inf), rms))
    for i, (f_step, f_inf, tau, err, rms) in enumerate(rows, start=1):
        km.figure(f"step{i}_code", codes[i])
        km.figure(f"f_step{i}_mhz", f_step / 1e6)
        km.figure(f"f_settled{i}_mhz", f_inf / 1e6)
        km.figure(f"tau{i}_ns", tau * 1e9)
        km.figure(f"ferr_step{i}_mhz", err / 1e6)
        km.figure(f"fit_rms{i}_mhz", rms / 1e6)
    km.figure("ferr_search_mhz", km.worst([r[3] for r in rows[ROW_STEPS:]], "max") / 1e6)
    km.figure("ferr_mhz", km.worst([r[3] for r in rows[:ROW_STEPS]], "max") / 1e6)

if __name__ == "__main__":
    km.cli_main(main, "post_codestep")
