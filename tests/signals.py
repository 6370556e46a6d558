"""Known-answer signals shared by the measurement tests (fixed, named seeds)."""
import numpy as np


def uneven_time(t0, t_end, dt, seed):
    """Sample times t0..t_end with steps uniform in [0.3, 1.7] * dt (seeded)."""
    rng = np.random.default_rng(seed)
    steps = dt * rng.uniform(0.3, 1.7, int(2 * (t_end - t0) / dt) + 10)
    t = t0 + np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_end]


def square(t, f, duty_frac, lo=0.0, hi=1.8, tr=100e-12):
    """Trapezoid wave of frequency f, high for duty_frac of each period at mid-level;
    linear edges of tr centred on the nominal edge times, so the mid-level duty is exact."""
    T = 1.0 / f
    x = ((t * f) % 1.0) * T
    th = duty_frac * T
    v = np.where(x < th, hi, lo).astype(float)
    up = x < tr / 2
    v[up] = lo + (hi - lo) * (0.5 + x[up] / tr)
    dn = np.abs(x - th) < tr / 2
    v[dn] = lo + (hi - lo) * (0.5 - (x[dn] - th) / tr)
    top = x > T - tr / 2
    v[top] = lo + (hi - lo) * (0.5 - (T - x[top]) / tr)
    return v
