# ----------------------------------------------------------------------------
# fit.py: parameters of model/kawvo_vco.va from block simulations
# ----------------------------------------------------------------------------
import math

import numpy as np


class FitError(Exception):
    """Data that cannot be fitted (missing, garbled, too few points, out of range)."""


def _finite(*arrays):
    out = []
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise FitError("empty or non-finite data")
        out.append(a)
    return out


# ---------------------------------------------------------------- capacitance

def bank_weights(codes, cap):
    """(cfix, [cb0..cb3], worst residual): least squares of C = cfix + sum b_k cb_k.

    codes: bank codes 0..15 (each at least once, 5 distinct codes at least); cap: F.
    """
    codes = np.asarray(codes, dtype=int)
    (cap,) = _finite(cap)
    if codes.shape != cap.shape or len(set(codes.tolist())) < 5:
        raise FitError("bank_weights: need C at 5 distinct codes or more")
    if codes.min() < 0 or codes.max() > 15:
        raise FitError("bank_weights: a code outside 0..15")
    a = np.column_stack([np.ones(len(codes))] + [(codes >> k) & 1 for k in range(4)])
    x, *_ = np.linalg.lstsq(a.astype(float), cap, rcond=None)
    res = float(np.max(np.abs(a @ x - cap)))
    return float(x[0]), [float(v) for v in x[1:]], res


def binary_deviation(cb):
    """Largest |cb[k+1] / cb[k] - 2| / 2 over the bits, in percent: how far the bank is
    from binary weighting. cb: the bit capacitances, LSB first, each positive."""
    (cb,) = _finite(cb)
    if cb.ndim != 1 or len(cb) < 2:
        raise FitError("binary_deviation: need two bit weights or more")
    if np.any(cb <= 0):
        raise FitError("binary_deviation: a bit weight is not positive")
    return float(np.max(np.abs(cb[1:] / cb[:-1] - 2.0)) / 2.0 * 100.0)


def reach_margin(l, cfix, cb, f0):
    """(margin, f at code 0, f at code 15): how far f0 lies inside the span of the bank's
    codes, min(f(0) - f0, f0 - f(15)), for a tank of l, cfix and bit weights cb (H, F, Hz).
    Negative when f0 lies outside."""
    (cb,) = _finite(cb)
    if not (l > 0 and cfix > 0 and f0 > 0) or np.any(cb <= 0):
        raise FitError("reach_margin: l, cfix, f0 and every bit weight must be positive")
    f_top = 1 / (2 * math.pi * math.sqrt(l * cfix))
    f_bottom = 1 / (2 * math.pi * math.sqrt(l * (cfix + float(np.sum(cb)))))
    return min(f_top - f0, f0 - f_bottom), f_top, f_bottom


def varactor_cubic(vc, cap, vref=0.9):
    """(cv1, cv2, cv3, c_at_vref, worst residual): C(vc) = c0 + cv1 d + cv2 d^2 + cv3 d^3,
    d = vc - vref, least squares over 5 points at least."""
    vc, cap = _finite(vc, cap)
    if vc.shape != cap.shape or len(np.unique(vc)) < 5:
        raise FitError("varactor_cubic: need C at 5 distinct control voltages or more")
    d = vc - vref
    a = np.column_stack([np.ones_like(d), d, d * d, d ** 3])
    x, *_ = np.linalg.lstsq(a, cap, rcond=None)
    res = float(np.max(np.abs(a @ x - cap)))
    return float(x[1]), float(x[2]), float(x[3]), float(x[0]), res


# ---------------------------------------------------------------- the pair's tanh

def tanh_fit(v, i, vlim_grid=None):
    """(g, isat, vlim, rms): i = g v - isat tanh(v / vlim) by least squares.

    v: differential DC voltage across the tank (V), i: current into tankp (A).
    For each vlim of the grid the fit is linear in g and isat; the best vlim is refined
    on a finer grid around it. A negative isat (no negative conductance) fails.
    """
    v, i = _finite(v, i)
    if v.shape != i.shape or len(v) < 8 or v.min() >= 0 or v.max() <= 0:
        raise FitError("tanh_fit: need 8 points or more on both sides of 0 V")

    def solve(vl):
        a = np.column_stack([v, -np.tanh(v / vl)])
        x, *_ = np.linalg.lstsq(a, i, rcond=None)
        r = a @ x - i
        return float(np.sqrt(np.mean(r * r))), x

    grid = np.geomspace(0.01, 2.0, 200) if vlim_grid is None else np.asarray(vlim_grid)
    errs = [solve(vl)[0] for vl in grid]
    k = int(np.argmin(errs))
    fine = np.geomspace(grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)], 101)
    best = min(((solve(vl)[0], vl) for vl in fine), key=lambda p: p[0])
    rms, x = solve(best[1])
    g, isat = float(x[0]), float(x[1])
    if isat <= 0:
        raise FitError(f"tanh_fit: no negative conductance (isat {isat:g} A)")
    return g, isat, float(best[1]), rms


def tanh_fundamental(amp, vlim):
    """Fundamental of tanh(A sin x / vlim) over its sine, per unit isat (S per A):
    the describing function of a unit tanh at peak amplitude amp."""
    if amp <= 0 or vlim <= 0:
        raise FitError("tanh_fundamental: amplitude and vlim must be positive")
    x = (np.arange(4096) + 0.5) * (2 * math.pi / 4096)
    s = np.sin(x)
    return float(2 * np.mean(np.tanh(amp * s / vlim) * s) / amp)


def conductances(amps, gs, vlim):
    """(gl, isat): the model's loss and tanh strength from two driven runs.

    gs: large-signal fundamental conductances (S) at peak amplitudes amps (V), each
    gl - isat * tanh_fundamental(amp, vlim); vlim from the pair's DC sweep.
    """
    (a1, a2), (g1, g2) = _finite(amps, gs)
    n1, n2 = tanh_fundamental(a1, vlim), tanh_fundamental(a2, vlim)
    if a1 == a2 or n1 == n2:
        raise FitError("conductances: two distinct amplitudes needed")
    isat = (g2 - g1) / (n1 - n2)
    gl = g1 + isat * n1
    if isat <= 0 or gl < 0:
        raise FitError(f"conductances: unphysical fit (isat {isat:g} A, gl {gl:g} S)")
    return float(gl), float(isat)


# ---------------------------------------------------------------- driven runs

def fundamental(t, v, i, f, t0, cycles):
    """(V, Y): the phasors of v's fundamental and the admittance Y = I/V at f.

    Over `cycles` whole periods from t0 on a uniform resampling; v and i are the
    voltage across and the current into the tank port. Y.real is the conductance,
    Y.imag / (2 pi f) the capacitance.
    """
    t, v, i = _finite(t, v, i)
    if not (t.shape == v.shape == i.shape) or np.any(np.diff(t) <= 0):
        raise FitError("fundamental: time, voltage and current differ or time is not rising")
    t1 = t0 + cycles / f
    if cycles < 2 or t0 < t[0] or t1 > t[-1]:
        raise FitError(f"fundamental: {cycles} cycles from {t0:g} s do not lie in the run")
    n = 256 * cycles
    tt = t0 + (np.arange(n) + 0.5) * (t1 - t0) / n
    w = 2 * math.pi * f
    e = np.exp(-1j * w * tt)
    vp = 2 * np.mean(np.interp(tt, t, v) * e)
    ip = 2 * np.mean(np.interp(tt, t, i) * e)
    if abs(vp) == 0:
        raise FitError("fundamental: no voltage at f")
    return vp, ip / vp


def window_capacitance(t, v, i, f, t_end, cycles):
    """(amplitude, G, C, dC): the driven port over `cycles` whole periods ending at t_end,
    and dC = C(second half) - C(first half), signed: a C still moving shows here.
    cycles must be even."""
    if cycles < 4 or cycles % 2:
        raise FitError(f"window_capacitance: {cycles} cycles (an even number, 4 or more)")
    w = 2 * math.pi * f
    t0 = t_end - cycles / f
    vp, y = fundamental(t, v, i, f, t0, cycles)
    _, y1 = fundamental(t, v, i, f, t0, cycles // 2)
    _, y2 = fundamental(t, v, i, f, t0 + (cycles // 2) / f, cycles // 2)
    return float(abs(vp)), float(y.real), float(y.imag / w), float((y2.imag - y1.imag) / w)


def running_amplitude(amps, gs, g_need):
    """(A, k): the amplitude where the large-signal conductance equals g_need, by linear
    interpolation between the two driven amplitudes; k is its place between them (0 at
    the first, 1 at the second). Outside -0.5..1.5 the two runs do not bound it: fails."""
    (a1, a2), (g1, g2) = _finite(amps, gs)
    if a1 == a2 or g1 == g2:
        raise FitError("running_amplitude: two distinct amplitudes and conductances needed")
    k = (g_need - g1) / (g2 - g1)
    if not -0.5 <= k <= 1.5:
        raise FitError(f"running_amplitude: {g_need:g} S lies far outside the driven "
                       f"runs ({g1:g}, {g2:g} S)")
    return float(a1 + k * (a2 - a1)), float(k)


def interpolate(k, y1, y2):
    return float(y1 + k * (y2 - y1))


# ---------------------------------------------------------------- netlist values

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(tok):
    """A SPICE number with its scale suffix ('20n', '754', '1meg'); anything else fails."""
    import re
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     tok.strip().lower())
    if not m:
        raise FitError(f"'{tok}' is not a SPICE value")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def coil_values(text):
    """(L, G) of the coil subcircuit: its one inductor and its one parallel resistor."""
    ls, rs = [], []
    inside = False
    for ln in text.splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            inside = True
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if inside and len(w) >= 4 and w[0][0].lower() == "l":
            ls.append(spice_value(w[3]))
        if inside and len(w) >= 4 and w[0][0].lower() == "r":
            rs.append(spice_value(w[3]))
    if len(ls) != 1 or len(rs) != 1:
        raise FitError(f"coil: expected one L and one R, found {len(ls)} and {len(rs)}")
    if ls[0] <= 0 or rs[0] <= 0:
        raise FitError("coil: L and R must be positive")
    return ls[0], 1.0 / rs[0]
