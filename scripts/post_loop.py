#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post_loop.py: phase margins of the loop bench's broken loops
# ----------------------------------------------------------------------------
"""Post-process the loop bench: phase margins of broken feedback loops."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402

VFOL_STATES = ("run", "wake")
VFOL_VCTRL = ("0.3", "0.9", "1.5")


def loop_gain(path, vec):
    """Frequency and complex T of one .ac wrdata file."""
    d = km.read_wrdata(path)
    scale = next(iter(d))
    if scale.lower() != "frequency":
        raise km.MeasError(f"{path}: scale is '{scale}', not frequency (an .ac run)")
    T = km.vector(d, vec, path)
    if not np.iscomplexobj(T):
        raise km.MeasError(f"{path}: vector '{vec}' is real; write the complex loop gain")
    return d[scale], T


def margin(path, vec):
    """(phase margin in deg, unity-gain frequency in Hz) of one file."""
    f, T = loop_gain(path, vec)
    try:
        return km.phase_margin(f, T), km.unity_gain_frequency(f, T)
    except km.MeasError as exc:
        raise km.MeasError(f"{path}: {exc}") from None


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--vec", default="t", help="name of the complex loop-gain vector")
    args = ap.parse_args()
    rd = km.run_dir()
    pm, fu = margin(os.path.join(rd, "loop.dat"), args.vec)
    km.figure("pm_deg", pm)
    km.figure("ugf_mhz", fu / 1e6)
    worst = {}
    for st in VFOL_STATES:
        runs = [margin(os.path.join(rd, f"vfol_{st}_{vc}.dat"), args.vec) for vc in VFOL_VCTRL]
        worst[st] = min(runs, key=lambda r: r[0])
    for st in VFOL_STATES:
        km.figure(f"vvar_pm_{st}_deg", worst[st][0])
        km.figure(f"vvar_ugf_{st}_mhz", worst[st][1] / 1e6)
    km.figure("vvar_pm_deg", km.worst([worst[st][0] for st in VFOL_STATES], "min"))
    pm, fu = margin(os.path.join(rd, "vi.dat"), args.vec)
    km.figure("vi_pm_deg", pm)
    km.figure("vi_ugf_mhz", fu / 1e6)


if __name__ == "__main__":
    km.cli_main(main, "post_loop")
