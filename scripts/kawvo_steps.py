# ----------------------------------------------------------------------------
# kawvo_steps.py: the carrier in each held step of one record
# ----------------------------------------------------------------------------
"""The carrier's frequency over a list of windows in one record stepped live."""

import math

import numpy as np

import kawvo_meas as km

WINDOW = 70e-9     # the wake-up's 750-820 ns: at least 23 cycles at 338 MHz
END_TOL = 1e-12    # a record's last time, as printed, against the window's sum of steps


# ---------------------------------------------------------------- schedule

def schedule(t_settle, holds, window=WINDOW):
    """(steps, windows) of a record woken at its first value, then stepped once a hold.

    The first window reads the wake-up from t_settle, and the first step comes at its end.
    Value k + 1 is held for holds[k] and read over the last ``window`` of its hold.
    """
    holds = list(holds)
    times = [("settling time", t_settle), ("window", window)]
    times += [(f"hold of value {k + 1}", h) for k, h in enumerate(holds)]
    for name, x in times:
        if not (math.isfinite(x) and x > 0):
            raise km.MeasError(f"{name} {x:g} s is not a positive time")
    steps, windows = [], [(t_settle, t_settle + window)]
    t = t_settle + window
    for k, h in enumerate(holds):
        if not h > window:
            raise km.MeasError(f"hold of value {k + 1}, {h * 1e9:g} ns, leaves no settling "
                               f"before its {window * 1e9:g} ns window")
        steps.append(t)
        windows.append((t + h - window, t + h))
        t += h
    return steps, windows


def _check_windows(windows):
    last = -math.inf
    for k, (t0, t1) in enumerate(windows):
        if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
            raise km.MeasError(f"window {k} ({t0:g} to {t1:g} s) is empty")
        if t0 < last:
            raise km.MeasError(f"window {k} starts at {t0:g} s, before the end of the "
                               f"one before it ({last:g} s)")
        last = t1


def cut(t, v, t0, t1, name="record"):
    """t and v over t0 <= t <= t1; fails where the record does not cover the window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise km.MeasError(f"{name}: time and signal differ in shape or are too short")
    if t[-1] < t1 - END_TOL:
        raise km.MeasError(f"{name}: the record ends at {t[-1] * 1e9:.1f} ns, before the "
                           f"end of the window {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns")
    if t[0] > t0:
        raise km.MeasError(f"{name}: the record starts at {t[0] * 1e9:.1f} ns, after the "
                           f"window {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns begins")
    keep = (t >= t0) & (t <= t1)
    return t[keep], v[keep]


# ---------------------------------------------------------------- measurements

def window_runs(t, v, windows, amp_min=0.1, name="record"):
    """[(f, drift)] of the carrier v in each window, in the windows' order.

    Each window is read as km.tank_run reads a record that ends at the window's end:
    the frequency over at least 20 whole cycles, the drift over two halves of at least
    10, and an amplitude of at least amp_min.
    """
    _check_windows(windows)
    runs = []
    for k, (t0, t1) in enumerate(windows):
        tw, vw = cut(t, v, t0, t1, name)
        where = f"{name}: window {k} ({t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns)"
        try:
            km.check_oscillating(tw, vw, t0, amp_min, where)
            runs.append((km.frequency(tw, vw, t0), km.drift(tw, vw, t0)))
        except km.MeasError as exc:
            raise km.MeasError(f"{where}: {exc}") from None
    return runs


def held_levels(t, v, windows, tol=1e-3, name="driver"):
    """Mean of a driver over each window; fails where it moves by more than tol inside one."""
    _check_windows(windows)
    levels = []
    for k, (t0, t1) in enumerate(windows):
        tw, vw = cut(t, v, t0, t1, name)
        spread = float(np.max(vw) - np.min(vw))
        if spread > tol:
            raise km.MeasError(f"{name}: moves {spread * 1e3:.1f} mV inside window {k} "
                               f"({t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns), more than "
                               f"{tol * 1e3:g} mV")
        levels.append(float(np.mean(vw)))
    return levels


def stepped_run(path, windows, amp_min=0.1, drivers=()):
    """(runs, levels) of one wrdata record of a stepped bench.

    runs is window_runs() of v(tankp) - v(tankn); levels holds, for each named driver,
    its held_levels() in the same windows.
    """
    d, t, v = km.read_tank(path)
    levels = [held_levels(t, km.vector(d, name, path), windows, name=f"{path}: {name}")
              for name in drivers]
    return window_runs(t, v, windows, amp_min, path), levels


def codes(bits, vdd, tol=0.05):
    """The code that held bit levels spell in each window (bits LSB first, one list a bit).

    Every level must lie within tol x vdd of 0 or vdd.
    """
    if len(bits) == 0:
        raise km.MeasError("no code bits")
    count = len(bits[0])
    if any(len(b) != count for b in bits):
        raise km.MeasError("the code bits hold different numbers of windows")
    spelled = [0] * count
    for i, levels in enumerate(bits):
        for k, x in enumerate(levels):
            high = x >= vdd / 2
            if abs(x - (vdd if high else 0.0)) > tol * vdd:
                raise km.MeasError(f"bit {i} at {x:.3f} V in window {k}, neither 0 nor "
                                   f"{vdd:g} V")
            spelled[k] += int(high) << i
    return spelled
