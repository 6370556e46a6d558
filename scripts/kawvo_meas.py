# ----------------------------------------------------------------------------
# kawvo_meas.py: the measurements behind the Kawvo benches' figures
# ----------------------------------------------------------------------------
"""Measurements on ngspice wrdata arrays; what cannot be measured raises MeasError."""

import math
import os
import re
import subprocess
import sys

import numpy as np

__all__ = [
    "MeasError", "read_wrdata", "vector", "crossings", "frequency",
    "two_window_check", "half_windows", "drift", "largest_drift",
    "swing_pp", "duty", "envelope", "settled_value",
    "t_settle_90", "t_first_gain", "check_oscillating",
    "tank_frequency", "tank_run", "t_outputs_ok", "kvco_var_pct",
    "window_frequencies", "settled_frequency", "largest_error", "asserted_after",
    "release_times", "code_steps", "exp_settle", "step_recovery",
    "cover_margin", "band_reach", "search_margin", "phase_margin",
    "unity_gain_frequency", "worst", "run_dir", "env_float", "supply", "figure",
    "cli_main", "require_env", "run_ngspice",
]


class MeasError(Exception):
    """An input that cannot be measured (missing, garbled, too short, not settled)."""


# ---------------------------------------------------------------- reading

def read_wrdata(path):
    """One ngspice wrdata file (wr_singlescale, wr_vecnames) as a dict name -> array.

    A name twice in a row is a complex vector (.ac: real, imaginary); anything garbled,
    short, non-finite or on a non-monotonic scale fails.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise MeasError(f"{path}: empty file")
    names = lines[0].split()
    if all(_is_number(tok) for tok in names):
        raise MeasError(f"{path}: no header line of vector names "
                        "(write it with 'set wr_vecnames')")
    # Group the header into vectors: a name once is real, twice in a row complex.
    groups = []  # (name, first column, is_complex)
    i = 0
    while i < len(names):
        n = names[i]
        if i + 1 < len(names) and names[i + 1] == n:
            if i + 2 < len(names) and names[i + 2] == n:
                raise MeasError(f"{path}: vector name '{n}' repeated 3 times in the header")
            groups.append((n, i, True))
            i += 2
        else:
            groups.append((n, i, False))
            i += 1
    seen = set()
    for n, _, _ in groups:
        if n.lower() in seen:
            raise MeasError(f"{path}: vector name '{n}' appears twice in the header "
                            "(write with 'set wr_singlescale')")
        seen.add(n.lower())
    scale_name, _, scale_cplx = groups[0]
    if scale_cplx:
        raise MeasError(f"{path}: scale '{scale_name}' written as two columns")
    if scale_name.lower() == "time" and any(c for _, _, c in groups):
        bad = [n for n, _, c in groups if c]
        raise MeasError(f"{path}: transient file with repeated vector name(s) {bad}")
    ncol = len(names)
    rows = []
    for lineno, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != ncol:
            raise MeasError(f"{path}:{lineno}: {len(fields)} fields, header has {ncol}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            bad = next(x for x in fields if not _is_number(x))
            raise MeasError(f"{path}:{lineno}: not a number: '{bad}'") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasError(f"{path}:{lineno}: non-finite value in row")
        rows.append(row)
    if len(rows) == 0:
        raise MeasError(f"{path}: header only, no data rows")
    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} point(s), need at least 2")
    a = np.array(rows, dtype=float)
    scale = a[:, 0]
    d = np.diff(scale)
    if scale[-1] == scale[0] or not (np.all(d >= 0) or np.all(d <= 0)):
        k = int(np.argmax(d < 0)) if scale[-1] > scale[0] else int(np.argmax(d > 0))
        raise MeasError(f"{path}: scale '{scale_name}' is not monotonic "
                        f"(near row {k + 2}: {scale[k]:g} then {scale[k + 1]:g})")
    out = {}
    for n, col, cplx in groups:
        out[n] = a[:, col] + 1j * a[:, col + 1] if cplx else a[:, col].copy()
    return out


def vector(data, name, path="data"):
    """Vector ``name`` of a read_wrdata dict.

    Names compare without case, and a node voltage answers to both its
    forms: 'v(tankp)' finds a column 'tankp' and 'tankp' finds 'v(tankp)'.
    """
    key = name.lower()
    alias = key[2:-1] if key.startswith("v(") and key.endswith(")") else f"v({key})"
    for want in (key, alias):
        for k, v in data.items():
            if k.lower() == want:
                return v
    raise MeasError(f"{path}: no vector '{name}' (has {', '.join(data)})")


def _is_number(tok):
    try:
        float(tok)
        return True
    except ValueError:
        return False


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise MeasError("time signal is complex")
    v = v.astype(float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasError(f"time and signal differ in shape: {t.shape} vs {v.shape}")
    if len(t) < 2:
        raise MeasError("fewer than 2 points")
    if np.any(np.diff(t) < 0):
        raise MeasError("time is not increasing")
    return t, v


def _window(t, v, t_start):
    t, v = _arrays(t, v)
    keep = t >= t_start
    if np.count_nonzero(keep) < 2:
        raise MeasError(f"fewer than 2 points after t = {t_start:g} s "
                        f"(record ends at {t[-1]:g} s)")
    return t[keep], v[keep]


def _time_mean(t, v):
    """Time-weighted mean (trapezoid) of v over the span of t."""
    span = t[-1] - t[0]
    if span <= 0:
        raise MeasError("window has zero length")
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / span)


# ---------------------------------------------------------------- timing

def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level ('rise' or 'fall'; high is v >= level)."""
    t, v = _arrays(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    high = v >= level
    if edge == "rise":
        idx = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        idx = np.nonzero(high[:-1] & ~high[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, t_start, min_cycles=20, level=None):
    """N / (t_N - t_0) over the N whole cycles (rising crossings) after t_start.

    level defaults to v's time-weighted mean in the window; fails if N < min_cycles.
    """
    tw, vw = _window(t, v, t_start)
    if level is None:
        level = _time_mean(tw, vw)
    tc = crossings(tw, vw, level, "rise")
    n = len(tc) - 1
    if n < min_cycles:
        raise MeasError(f"{max(n, 0)} whole cycles after t = {t_start:g} s, "
                        f"need {min_cycles}")
    return n / (tc[-1] - tc[0])


def half_windows(t, v, t_start, min_cycles, level=None):
    """(f1, f2): frequency() over the first N//2 and the last N - N//2 whole cycles."""
    tw, vw = _window(t, v, t_start)
    if level is None:
        level = _time_mean(tw, vw)
    tc = crossings(tw, vw, level, "rise")
    n = len(tc) - 1
    m = n // 2
    if m < min_cycles or n - m < min_cycles:
        raise MeasError(f"{max(n, 0)} whole cycles after t = {t_start:g} s, "
                        f"need 2 x {min_cycles} for two windows")
    return m / (tc[m] - tc[0]), (n - m) / (tc[n] - tc[m])


def two_window_check(t, v, t_start, tol_hz=0.1e6, min_cycles=20, level=None):
    """(f1, f2, ok) of half_windows(), ok = |f1 - f2| <= tol_hz."""
    f1, f2 = half_windows(t, v, t_start, min_cycles, level)
    return f1, f2, abs(f1 - f2) <= tol_hz


def drift(t, v, t_start, min_cycles=10, level=None):
    """f2 - f1 of half_windows(), Hz: negative while the carrier still falls."""
    f1, f2 = half_windows(t, v, t_start, min_cycles, level)
    return f2 - f1


def largest_drift(drifts):
    """The largest drift in magnitude over runs (a non-negative number)."""
    return worst(np.abs(np.asarray(list(drifts), dtype=float)), "max")


def swing_pp(t, v, t_start):
    """Peak-to-peak swing of v over t >= t_start (sample max minus sample min)."""
    _, vw = _window(t, v, t_start)
    return float(vw.max() - vw.min())


def duty(t, v, t_start, level):
    """Mean share of each whole period above level, in percent (edges interpolated)."""
    tw, vw = _window(t, v, t_start)
    r = crossings(tw, vw, level, "rise")
    f = crossings(tw, vw, level, "fall")
    if len(r) < 2:
        raise MeasError(f"no whole period after t = {t_start:g} s at level {level:g} V")
    # crossings alternate, so exactly one fall lies in each (r_i, r_i+1)
    k = np.searchsorted(f, r[:-1], side="right")
    fi = f[k]
    shares = (fi - r[:-1]) / (r[1:] - r[:-1])
    return float(np.mean(shares) * 100.0)


# ---------------------------------------------------------------- amplitude

def envelope(t, v):
    """(t_env, env): the peak |v| of each half cycle between zero crossings.

    The peak is refined by a parabola through the largest sample and its neighbours.
    """
    t, v = _arrays(t, v)
    high = v >= 0.0
    edges = np.nonzero(high[:-1] != high[1:])[0]  # crossing between i and i+1
    if len(edges) < 2:
        raise MeasError("fewer than 2 zero crossings: no whole half cycle")
    t_env, env = [], []
    a = np.abs(v)
    for e0, e1 in zip(edges[:-1], edges[1:]):
        lo, hi = e0 + 1, e1  # samples inside the half cycle: lo..hi
        seg = a[lo:hi + 1]
        j = lo + int(np.argmax(seg))
        tp, ap = t[j], a[j]
        if lo < j < hi:
            x = t[j - 1:j + 2] - t[j]
            y = a[j - 1:j + 2]
            if np.all(np.diff(x) > 0):
                c2, c1, c0 = np.polyfit(x, y, 2)
                if c2 < 0:
                    xv = -c1 / (2 * c2)
                    if x[0] <= xv <= x[2]:
                        tp, ap = t[j] + xv, c0 - c1 * c1 / (4 * c2)
        t_env.append(tp)
        env.append(ap)
    return np.array(t_env), np.array(env)


def settled_value(t_env, env, t_from=0.0, tail=0.2, tol=0.02, min_points=10):
    """Mean envelope over the record's last 20% (tail); fails if it varies by tol or more."""
    te = np.asarray(t_env, dtype=float)
    e = np.asarray(env, dtype=float)
    keep = te >= t_from
    te, e = te[keep], e[keep]
    if len(te) < min_points:
        raise MeasError(f"{len(te)} envelope points after t = {t_from:g} s, "
                        f"need at least {min_points}")
    t_tail = te[-1] - tail * (te[-1] - max(t_from, te[0]))
    last = e[te >= t_tail]
    if len(last) < min_points:
        raise MeasError(f"{len(last)} half cycles in the last {tail:.0%} of the record, "
                        f"need {min_points}")
    mean = float(np.mean(last))
    if mean <= 0:
        raise MeasError("settled envelope is zero")
    ripple = float(last.max() - last.min()) / mean
    if ripple >= tol:
        raise MeasError(f"not settled: last {tail:.0%} of the envelope varies by "
                        f"{ripple * 100:.2f}% peak-to-peak of its mean "
                        f"({mean:g} V), limit {tol * 100:g}%")
    return mean


def t_settle_90(t_env, env, t_from=0.0):
    """(t90, settled): the envelope stays >= 90% of settled_value() from t90 on.

    Interpolated after the last point below 90%; t_from if none is below.
    """
    te = np.asarray(t_env, dtype=float)
    e = np.asarray(env, dtype=float)
    settled = settled_value(te, e, t_from)
    keep = te >= t_from
    te, e = te[keep], e[keep]
    thr = 0.9 * settled
    below = np.nonzero(e < thr)[0]
    if len(below) == 0:
        return float(t_from), settled
    i = below[-1]
    if i == len(e) - 1:
        raise MeasError("envelope ends below 90% of its settled value")
    t90 = te[i] + (thr - e[i]) * (te[i + 1] - te[i]) / (e[i + 1] - e[i])
    return float(t90), settled


def t_first_gain(t_env, env, t_from=0.0):
    """(t_k, env_k): the first doubling of the envelope's minimum that never falls back.

    Passive ringing or a transient kick cannot give it; fails if there is none.
    """
    te = np.asarray(t_env, dtype=float)
    e = np.asarray(env, dtype=float)
    keep = te >= t_from
    te, e = te[keep], e[keep]
    if len(te) < 2:
        raise MeasError(f"fewer than 2 envelope points after t = {t_from:g} s")
    imin = int(np.argmin(e))
    e_min = e[imin]
    # suffix minimum: smallest envelope from k to the end
    suf = np.minimum.accumulate(e[::-1])[::-1]
    for k in range(imin + 1, len(e)):
        if e[k] >= 2 * e_min and suf[k] >= e[k]:
            return float(te[k]), float(e[k])
    raise MeasError(f"no gain: envelope never doubles from its minimum "
                    f"{e_min:g} V and stays there")


def check_oscillating(t, v, t_start, amp_min, name="signal"):
    """Smallest half-cycle peak after t_start; fails below amp_min (a ring-down is no carrier)."""
    tw, vw = _window(t, v, t_start)
    try:
        _, env = envelope(tw, vw)
    except MeasError as exc:
        raise MeasError(f"{name}: not oscillating after t = {t_start:g} s: {exc}") from None
    e_min = float(env.min())
    if e_min < amp_min:
        raise MeasError(f"{name}: not oscillating after t = {t_start:g} s: "
                        f"amplitude falls to {e_min:g} V, least {amp_min:g} V")
    return e_min


def tank_frequency(path, t_settle, amp_min=0.1):
    """frequency() of v(tankp) - v(tankn) after t_settle, amplitude >= amp_min."""
    return tank_run(path, t_settle, amp_min)[0]


def read_tank(path):
    """(data, t, v(tankp) - v(tankn)) of a wrdata file; fails on a missing vector."""
    d = read_wrdata(path)
    t = d[next(iter(d))]
    return d, t, vector(d, "v(tankp)", path) - vector(d, "v(tankn)", path)


def tank_run(path, t_settle, amp_min=0.1):
    """(f, drift) of v(tankp) - v(tankn) over t >= t_settle, amplitude >= amp_min.

    f over >= 20 whole cycles, drift with >= 10 cycles a half.
    """
    _, t, v = read_tank(path)
    check_oscillating(t, v, t_settle, amp_min, path)
    try:
        return frequency(t, v, t_settle), drift(t, v, t_settle)
    except MeasError as exc:
        raise MeasError(f"{path}: {exc}") from None


def _ok_since(t, v, level, swing_min, duty_lo, duty_hi, name):
    r = crossings(t, v, level, "rise")
    f = crossings(t, v, level, "fall")
    if len(r) < 2:
        raise MeasError(f"{name}: no whole cycle about {level:g} V")
    k = np.searchsorted(f, r[:-1], side="right")
    d = (f[k] - r[:-1]) / (r[1:] - r[:-1]) * 100.0
    i0 = np.searchsorted(t, r[:-1], side="left")
    i1 = np.searchsorted(t, r[1:], side="right")
    sw = np.array([v[a:b].max() - v[a:b].min() for a, b in zip(i0, i1)])
    good = (sw >= swing_min) & (d >= duty_lo) & (d <= duty_hi)
    if not good[-1]:
        j = len(good) - 1
        raise MeasError(f"{name}: last cycle not ok (swing {sw[j]:.3f} V, "
                        f"duty {d[j]:.1f}%): never settles within limits")
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if len(bad) else 0
    periods = np.diff(r)[first:]
    tail = t[-1] - r[-1]
    if tail > 2.0 * np.median(periods[-10:]):
        raise MeasError(f"{name}: stops toggling {tail:g} s before the end of the record")
    return float(r[first])


def t_outputs_ok(t, va, vb, vdd, swing_min=1.2, duty_lo=45.0, duty_hi=55.0):
    """Time from which both outputs hold, cycle by cycle, to the record's end.

    A good cycle (rising crossings of vdd/2) swings >= swing_min with duty in
    [duty_lo, duty_hi]; the output must keep toggling; the later output's time.
    """
    t, va = _arrays(t, va)
    _, vb = _arrays(t, vb)
    level = vdd / 2.0
    ta = _ok_since(t, va, level, swing_min, duty_lo, duty_hi, "output a")
    tb = _ok_since(t, vb, level, swing_min, duty_lo, duty_hi, "output b")
    return max(ta, tb)


# ---------------------------------------------------------------- frequency over time

def window_frequencies(t, v, t_from, t_to, step=0.25e-6, cycles=40, level=0.0):
    """(t0, t1, f) of windows of ``cycles`` whole cycles, one every ``step`` from t_from.

    Each window starts at the first rising crossing of level after its grid time and
    must end by t_to; fails if no window fits.
    """
    t, v = _arrays(t, v)
    if not t_to > t_from or step <= 0 or cycles < 1:
        raise MeasError(f"empty span {t_from:g} to {t_to:g} s, or bad step or cycles")
    tc = crossings(t, v, level, "rise")
    starts, ends, freqs = [], [], []
    g = t_from
    while g < t_to:
        k = int(np.searchsorted(tc, g, side="left"))
        if k + cycles < len(tc) and tc[k + cycles] <= t_to:
            starts.append(tc[k])
            ends.append(tc[k + cycles])
            freqs.append(cycles / (tc[k + cycles] - tc[k]))
        g += step
    if not freqs:
        raise MeasError(f"no window of {cycles} whole cycles between t = {t_from:g} "
                        f"and {t_to:g} s")
    return np.array(starts), np.array(ends), np.array(freqs)


def settled_frequency(t0, t1, f, t_end, span=1e-6, tol=0.02e6, min_windows=3):
    """(mean, drift): the windows inside the last ``span`` before t_end, and their
    peak-to-peak spread; fails on fewer than min_windows or a drift of tol or more.
    """
    t0, t1, f = (np.asarray(a, dtype=float) for a in (t0, t1, f))
    keep = (t0 >= t_end - span) & (t1 <= t_end)
    if np.count_nonzero(keep) < min_windows:
        raise MeasError(f"{np.count_nonzero(keep)} windows in the last {span * 1e6:g} us "
                        f"before t = {t_end:g} s, need {min_windows}")
    last = f[keep]
    drift_pp = float(last.max() - last.min())
    if drift_pp >= tol:
        raise MeasError(f"not settled: the last {span * 1e6:g} us before t = {t_end:g} s "
                        f"drifts by {drift_pp / 1e6:.4f} MHz, limit {tol / 1e6:g} MHz "
                        "(run longer)")
    return float(np.mean(last)), drift_pp


def largest_error(t0, t1, f, f_ref, t_from, t_to):
    """(error, t): the window inside [t_from, t_to] farthest from f_ref, and its start.

    The error is a magnitude; fails if no window lies inside the span.
    """
    t0, t1, f = (np.asarray(a, dtype=float) for a in (t0, t1, f))
    keep = np.nonzero((t0 >= t_from) & (t1 <= t_to))[0]
    if len(keep) == 0:
        raise MeasError(f"no window between t = {t_from:g} and {t_to:g} s")
    err = np.abs(f[keep] - f_ref)
    i = int(np.argmax(err))
    return float(err[i]), float(t0[keep[i]])


def asserted_after(t, v, level, t_rel):
    """How long v stays at or above level after t_rel (to its first fall through level).

    Fails if v is below level at t_rel or never falls after it.
    """
    t, v = _arrays(t, v)
    if not t[0] <= t_rel <= t[-1]:
        raise MeasError(f"t = {t_rel:g} s lies outside the record")
    if np.interp(t_rel, t, v) < level:
        raise MeasError(f"not asserted at t = {t_rel:g} s")
    f = crossings(t, v, level, "fall")
    f = f[f >= t_rel]
    if len(f) == 0:
        raise MeasError(f"still asserted at the end of the record ({t[-1]:g} s)")
    return float(f[0] - t_rel)


def release_times(t, pd, level):
    """(rises, falls) of the power-down signal through level: each pulse's start and its
    release, in order; a record that starts low or ends high fails.
    """
    t, pd = _arrays(t, pd)
    if pd[0] < level:
        raise MeasError("power-down is low at the start: no release from power-down")
    if pd[-1] >= level:
        raise MeasError("power-down is high at the end of the record")
    rises = crossings(t, pd, level, "rise")
    falls = crossings(t, pd, level, "fall")
    return rises, falls


def code_steps(t, bits, level, gap=10e-9):
    """(times, codes): each change of the code that bits (LSB first) spell about level.

    Bit edges closer than gap are one step, timed by its first edge; the code is read
    gap after that edge. codes[0] is the code before the first step, so codes has one
    more entry than times. Fails on a bit vector unlike t.
    """
    t = np.asarray(t, dtype=float)
    if len(bits) == 0:
        raise MeasError("no code bits")
    highs = []
    edges = []
    for b in bits:
        tb, vb = _arrays(t, b)
        if not np.all(np.isfinite(vb)):
            raise MeasError("non-finite code bit")
        highs.append(vb >= level)
        edges.extend(crossings(tb, vb, level, "rise"))
        edges.extend(crossings(tb, vb, level, "fall"))
    code_t = sum(h.astype(int) << i for i, h in enumerate(highs))
    edges = np.sort(np.asarray(edges, dtype=float))
    times = []
    for e in edges:
        if not times or e - times[-1] >= gap:
            times.append(float(e))
    codes = [int(code_t[0])]
    for ts in times:
        k = int(np.searchsorted(t, ts + gap))
        if k >= len(t):
            raise MeasError(f"the record ends within {gap:g} s of the step at {ts:g} s")
        codes.append(int(code_t[k]))
    return np.array(times), codes


def exp_settle(t, f, t_step, t_end=None, spans=3.0, min_points=8):
    """(f_inf, a, tau, rms) of f = f_inf + a exp(-(t - t_step) / tau), least squares.

    f_inf and a are linear for a given tau, so tau is searched on a log grid and refined
    by golden section. Fails on non-finite or too few points, on a fit that runs to the
    grid's ends, and where t_end - t_step (the record's end by default) is shorter than
    spans x tau.
    """
    t, f = _arrays(t, f)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(f))):
        raise MeasError("non-finite time or value in the record to fit")
    if len(t) < min_points:
        raise MeasError(f"{len(t)} points to fit, need {min_points}")
    if t_end is None:
        t_end = t[-1]
    if not (math.isfinite(t_step) and math.isfinite(t_end)):
        raise MeasError("non-finite step or end time")
    if t_step > t[0] or t_end < t[-1]:
        raise MeasError(f"points outside the segment {t_step:g} to {t_end:g} s")
    span = t[-1] - t_step
    x = t - t_step

    def fit(tau):
        basis = np.column_stack([np.ones_like(x), np.exp(-x / tau)])
        coef, *_ = np.linalg.lstsq(basis, f, rcond=None)
        resid = f - basis @ coef
        return float(resid @ resid), coef

    grid = np.geomspace(span / 1000.0, 100.0 * span, 241)
    sse = np.array([fit(tau)[0] for tau in grid])
    k = int(np.argmin(sse))
    if k == 0 or k == len(grid) - 1:
        raise MeasError(f"no exponential settling resolved after t = {t_step:g} s "
                        f"(the fit runs to tau = {grid[k]:g} s)")
    lo, hi = math.log(grid[k - 1]), math.log(grid[k + 1])
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(80):
        m1 = hi - ratio * (hi - lo)
        m2 = lo + ratio * (hi - lo)
        if fit(math.exp(m1))[0] <= fit(math.exp(m2))[0]:
            hi = m2
        else:
            lo = m1
    tau = math.exp(0.5 * (lo + hi))
    sse_best, (f_inf, a) = fit(tau)
    rms = math.sqrt(sse_best / len(t))
    if t_end - t_step < spans * tau:
        raise MeasError(f"segment too short: {(t_end - t_step) * 1e9:.0f} ns after the step "
                        f"at {t_step:g} s, {spans:g} tau = {spans * tau * 1e9:.0f} ns "
                        "(run longer)")
    return float(f_inf), float(a), float(tau), rms


def step_recovery(t, v, t_step, t_end, delay=400e-9, fit_from=100e-9, step=20e-9,
                  cycles=40, spans=3.0):
    """(f_delay, f_inf, tau, rms) of the carrier v after a code step at t_step.

    f_delay is the window of ``cycles`` whole cycles from delay after the step; f_inf,
    tau and rms come from exp_settle() on windows every ``step`` from fit_from after the
    step to t_end, each timed by its middle.
    """
    t0, t1, f = window_frequencies(t, v, t_step + delay, t_end, step=step, cycles=cycles)
    f_delay = float(f[0])
    t0, t1, f = window_frequencies(t, v, t_step + fit_from, t_end, step=step, cycles=cycles)
    f_inf, _, tau, rms = exp_settle(0.5 * (t0 + t1), f, t_step, t_end, spans=spans)
    return f_delay, f_inf, tau, rms


# ---------------------------------------------------------------- tuning

def kvco_var_pct(vctrl, f):
    """max |K_seg / K_mean - 1| x 100 over the segments of a band.

    K_mean = (f_last - f_first) / (v_last - v_first); fails on < 3 points, unsorted
    vctrl or K_mean <= 0.
    """
    v = np.asarray(vctrl, dtype=float)
    f = np.asarray(f, dtype=float)
    if v.shape != f.shape or v.ndim != 1:
        raise MeasError("vctrl and f differ in shape")
    if len(v) < 3:
        raise MeasError(f"{len(v)} points, need at least 3 for KVCO variation")
    if np.any(np.diff(v) <= 0):
        raise MeasError("vctrl is not strictly increasing (unsorted or repeated)")
    k_mean = (f[-1] - f[0]) / (v[-1] - v[0])
    if k_mean <= 0:
        raise MeasError(f"mean KVCO {k_mean:g} Hz/V is not positive")
    k_seg = np.diff(f) / np.diff(v)
    return float(np.max(np.abs(k_seg / k_mean - 1.0)) * 100.0)


def cover_margin(bands, f_lo_spec=390e6, f_hi_spec=410e6, step=0.01e6):
    """min over f in [f_lo_spec, f_hi_spec] of max over bands of min(f - f_lo, f_hi - f).

    Exact: the grid also takes every turning point (f_lo_i + f_hi_j) / 2; negative
    where some frequency is in no band.
    """
    b = np.asarray(bands, dtype=float)
    if b.ndim != 2 or b.shape[1] != 2 or len(b) == 0:
        raise MeasError("bands must be a non-empty list of (f_lo, f_hi)")
    for k, (lo, hi) in enumerate(b):
        if not hi > lo:
            raise MeasError(f"band {k}: f_hi {hi:g} <= f_lo {lo:g}")
    if not f_hi_spec > f_lo_spec or step <= 0:
        raise MeasError("empty range or step")
    n = int(round((f_hi_spec - f_lo_spec) / step))
    grid = np.linspace(f_lo_spec, f_hi_spec, n + 1)
    mids = ((b[:, 0][:, None] + b[:, 1][None, :]) / 2.0).ravel()
    mids = mids[(mids >= f_lo_spec) & (mids <= f_hi_spec)]
    fs = np.concatenate([grid, mids, [f_lo_spec, f_hi_spec]])
    m = np.minimum(fs[:, None] - b[:, 0][None, :], b[:, 1][None, :] - fs[:, None])
    return float(np.min(np.max(m, axis=1)))


def band_reach(f_lo, f_mid, f_hi):
    """Reach of a band below and above its mid-control point: (f_mid - f_lo, f_hi - f_mid)."""
    return f_mid - f_lo, f_hi - f_mid


def search_margin(f_lo, f_hi, f0=400e6):
    """Margin of the chosen band around f0: min(f_hi - f0, f0 - f_lo)."""
    return min(f_hi - f0, f0 - f_lo)


# ---------------------------------------------------------------- stability

def _unity_crossing(freq, loopgain):
    f = np.asarray(freq, dtype=float)
    T = np.asarray(loopgain, dtype=complex)
    if f.shape != T.shape or f.ndim != 1 or len(f) < 2:
        raise MeasError("frequency and loop gain differ in shape or have < 2 points")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasError("frequency must be positive and increasing")
    mag = np.abs(T)
    if np.any(mag == 0):
        raise MeasError("loop gain is zero at some frequency")
    ph = np.unwrap(np.angle(T))
    if abs(ph[0]) >= np.pi / 2:
        raise MeasError(f"loop gain is not positive real at {f[0]:g} Hz "
                        f"(phase {np.degrees(ph[0]):.1f} deg): give T as the return "
                        "ratio of the negative-feedback loop")
    if mag[0] < 1:
        raise MeasError(f"|T| = {mag[0]:g} < 1 already at {f[0]:g} Hz: no unity-gain crossing")
    down = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(down) == 0:
        raise MeasError(f"|T| never falls through 1 (|T| = {mag[-1]:g} at {f[-1]:g} Hz)")
    i = down[0]
    lf0, lf1 = np.log(f[i]), np.log(f[i + 1])
    lm0, lm1 = np.log(mag[i]), np.log(mag[i + 1])
    x = (0.0 - lm0) / (lm1 - lm0)
    fu = float(np.exp(lf0 + x * (lf1 - lf0)))
    phu = ph[i] + x * (ph[i + 1] - ph[i])
    return fu, float(np.degrees(phu))


def phase_margin(freq, loopgain):
    """180 deg + angle(T) where |T| first falls through 1 (log-log interpolation).

    T is the return ratio of a negative-feedback loop 1 / (1 + T), positive real at
    low frequency; its phase is unwrapped from there.
    """
    _, ph = _unity_crossing(freq, loopgain)
    return 180.0 + ph


def unity_gain_frequency(freq, loopgain):
    """Frequency at which |T| first falls through 1 (interpolated in log f)."""
    fu, _ = _unity_crossing(freq, loopgain)
    return fu


def worst(values, kind):
    """The worst of values: their minimum for kind 'min', maximum for 'max'."""
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be 'min' or 'max', not {kind!r}")
    a = np.asarray(list(values), dtype=float)
    if a.size == 0:
        raise MeasError("no values to take the worst of")
    if not np.all(np.isfinite(a)):
        raise MeasError("non-finite value among those to take the worst of")
    return float(a.min() if kind == "min" else a.max())


# ---------------------------------------------------------------- CLI helpers

def run_files(names):
    """Paths of the named files in the run folder, keyed as given; fails on any missing."""
    rd = run_dir()
    files = {key: os.path.join(rd, name) for key, name in names.items()}
    missing = [os.path.basename(f) for f in files.values() if not os.path.isfile(f)]
    if missing:
        raise MeasError(f"{len(missing)} missing file(s) in {rd}: {', '.join(missing)}")
    return files


def run_dir():
    """The bench's run folder: $SIGNOFF_DIR, or the current folder if unset."""
    return os.environ.get("SIGNOFF_DIR") or os.getcwd()


def env_float(name, default):
    """A float from environment variable ``name``, or default if unset."""
    raw = os.environ.get(name)
    if raw is None or raw.strip() == "":
        return default
    try:
        x = float(raw)
    except ValueError:
        raise MeasError(f"${name} = '{raw}' is not a number") from None
    if not math.isfinite(x):
        raise MeasError(f"${name} = '{raw}' is not finite")
    return x


def supply(vdd_arg=None):
    """Supply voltage: vdd_arg if given, else $SIGNOFF_VDD; fails if neither."""
    vdd = vdd_arg if vdd_arg is not None else env_float("SIGNOFF_VDD", None)
    if vdd is None:
        raise MeasError("supply unknown: $SIGNOFF_VDD is unset and no --vdd")
    if not 0.5 < vdd < 5.0:
        raise MeasError(f"supply {vdd:g} V out of range")
    return float(vdd)


def figure(name, value):
    """Print one figure as 'name = number' on stdout."""
    if not math.isfinite(value):
        raise MeasError(f"figure {name} is not finite ({value})")
    print(f"{name} = {value:.9g}", flush=True)


def cli_main(fn, prog):
    """Run fn(); a MeasError becomes 'prog: error: ...' on stderr and exit 2."""
    try:
        fn()
    except MeasError as exc:
        print(f"{prog}: error: {exc}", file=sys.stderr)
        sys.exit(2)
    return 0


# ---------------------------------------------------------------- command benches

def require_env(name):
    """An environment variable that signoff sets for a command bench; unset fails."""
    v = os.environ.get(name)
    if not v:
        raise MeasError(f"${name} is not set")
    return v


def run_ngspice(deck_name, text, also_bad=(), quiet=False, timeout=3600):
    """Write deck_name into $SIGNOFF_DIR, run ngspice on it there, return its log.

    Fails on a non-zero exit and on ngspice's own complaints ("Error: ...", a fatal error,
    "timestep too small") or any of also_bad in the log (lower case); a node named "error"
    in a listing is not one. quiet: ngspice's banner off stdout.
    """
    d = require_env("SIGNOFF_DIR")
    path = os.path.join(d, deck_name)
    with open(path, "w") as fh:
        fh.write(text)
    log = path[:-3] + ".log"
    r = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=d, stdin=subprocess.DEVNULL,
                       stdout=subprocess.DEVNULL if quiet else None, timeout=timeout)
    out = open(log).read() if os.path.exists(log) else ""
    marks = ("fatal error", "timestep too small") + tuple(also_bad)
    bad = [ln for ln in out.splitlines()
           if re.match(r"\s*error\s*:", ln, re.I) or any(m in ln.lower() for m in marks)]
    if r.returncode != 0 or bad:
        raise MeasError(f"{deck_name}: ngspice failed ({r.returncode}): " + "; ".join(bad[:3]))
    return out
