# ----------------------------------------------------------------------------
# test_steps.py: tests of the stepped-record measurements
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import kawvo_meas as km  # noqa: E402
import kawvo_steps as ks  # noqa: E402
import signals  # noqa: E402

SEED_TIME = 4107  # named seed of the uneven sampling
DT = 1 / 420e6 / 40
WINDOW = 70e-9


# ---------------------------------------------------------------- synthetic records

def sample_times(t_end):
    """Uneven samples that end exactly at t_end, as a transient does."""
    t = signals.uneven_time(0.0, t_end, DT, SEED_TIME)
    return np.append(t[t < t_end], t_end)


def plan(t_settle, holds, window=WINDOW):
    """Steps and windows written out here, not taken from the module under test."""
    ends = t_settle + window + np.cumsum(holds)
    steps = list(ends - np.asarray(holds))
    windows = [(t_settle, t_settle + window)] + [(e - window, e) for e in ends]
    return steps, windows


def stepped_tank(t, freqs, starts, centres, slopes=None, fades=None, lag=0.0):
    """(v(tankp), v(tankn)) of a carrier at freqs[k] from starts[k] + lag on.

    Segment k is chirped by slopes[k] (Hz/s) about centres[k]; fades[k](t), if given,
    scales its amplitude from its start on.
    """
    count = len(freqs)
    slopes = slopes or [0.0] * count
    fades = fades or [None] * count
    k = np.searchsorted(np.asarray(starts) + lag, t, side="right") - 1
    k = np.maximum(k, 0)
    f = np.asarray(freqs)[k] + np.asarray(slopes)[k] * (t - np.asarray(centres)[k])
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    amp = np.ones_like(t)
    for j, fade in enumerate(fades):
        if fade is not None:
            seg = k == j
            amp[seg] = fade(t[seg] - starts[j])
    s = 0.5 * amp * np.sin(phase)
    return 0.9 + s, 0.9 - s


def held(t, starts, values):
    """A driver at values[k] from starts[k] on."""
    k = np.searchsorted(np.asarray(starts), t, side="right") - 1
    return np.asarray(values, dtype=float)[np.maximum(k, 0)]


def write_record(path, cols):
    names = [n for n, _ in cols]
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{n:<15s}" for n in names) + "\n")
        np.savetxt(fh, np.column_stack([a for _, a in cols]), fmt=" %.10e")


# 16 values, unequal steps of both signs, so that a window read in the wrong segment or
# order misses by at least 2 MHz
FREQS = [396e6, 402e6, 399e6, 407e6, 404e6, 410e6, 401e6, 412e6,
         398e6, 405e6, 393e6, 408e6, 395e6, 403e6, 391e6, 400e6]
T_SETTLE = 100e-9
HOLD = 150e-9


def record(lag=30e-9, slopes=None, fades=None, t_end=None):
    steps, windows = plan(T_SETTLE, [HOLD] * (len(FREQS) - 1))
    starts = [0.0] + steps
    centres = [0.5 * (a + b) for a, b in windows]
    t = sample_times(t_end or windows[-1][1])
    tp, tn = stepped_tank(t, FREQS, starts, centres, slopes, fades, lag)
    return t, tp - tn, tp, tn, starts, windows


# ---------------------------------------------------------------- schedule

def test_schedule_known():
    steps, windows = ks.schedule(750e-9, [400e-9] * 15)
    assert len(steps) == 15 and len(windows) == 16
    assert steps[0] == pytest.approx(820e-9) and steps[-1] == pytest.approx(6420e-9)
    assert windows[0] == pytest.approx((750e-9, 820e-9))
    assert windows[1] == pytest.approx((1150e-9, 1220e-9))
    assert windows[-1] == pytest.approx((6750e-9, 6820e-9))
    assert ks.schedule(750e-9, []) == ([], [pytest.approx((750e-9, 820e-9))])


def test_schedule_uneven_holds():
    # value 2 held 600 ns, the others 400 ns
    steps, windows = ks.schedule(750e-9, [400e-9, 600e-9, 400e-9])
    assert steps == pytest.approx([820e-9, 1220e-9, 1820e-9])
    assert windows[2] == pytest.approx((1750e-9, 1820e-9))
    assert windows[3] == pytest.approx((2150e-9, 2220e-9))


@pytest.mark.parametrize("args", [(750e-9, [400e-9, 70e-9]), (750e-9, [50e-9]),
                                  (0.0, [400e-9]), (750e-9, [float("nan")]),
                                  (-1e-9, [400e-9])])
def test_schedule_refuses(args):
    with pytest.raises(km.MeasError):
        ks.schedule(*args)


# ---------------------------------------------------------------- frequency per window

def test_window_runs_known_frequencies():
    # each value reaches the carrier 30 ns after its step, so a window read from the
    # start of a hold would see the value before it
    t, v, *_, windows = record()
    runs = ks.window_runs(t, v, windows)
    assert len(runs) == len(FREQS)
    for k, ((f, drift), want) in enumerate(zip(runs, FREQS)):
        assert f == pytest.approx(want, abs=10e3), f"window {k}"
        assert abs(drift) < 0.02e6, f"window {k}"


def test_window_runs_equal_to_a_record_ending_at_the_window():
    t, v, *_, windows = record()
    runs = ks.window_runs(t, v, windows)
    for (t0, t1), (f, drift) in zip(windows, runs):
        keep = t <= t1
        assert f == km.frequency(t[keep], v[keep], t0)
        assert drift == km.drift(t[keep], v[keep], t0)


@pytest.mark.parametrize("k, slope", [(5, 3e12), (11, -1.5e12)])
def test_window_runs_drift_of_one_window(k, slope):
    # a chirp about the window's centre: halves about 35 ns apart; the crossings'
    # interpolation on 40 uneven samples a cycle reads within a few kHz
    slopes = [0.0] * len(FREQS)
    slopes[k] = slope
    t, v, *_, windows = record(slopes=slopes)
    runs = ks.window_runs(t, v, windows)
    assert runs[k][1] == pytest.approx(slope * 35e-9, abs=10e3)
    assert runs[k][0] == pytest.approx(FREQS[k], abs=10e3)
    others = [abs(d) for j, (_, d) in enumerate(runs) if j != k]
    assert max(others) < 0.02e6


def test_window_runs_record_ends_before_last_window():
    steps, windows = plan(T_SETTLE, [HOLD] * (len(FREQS) - 1))
    t, v, *_ = record(t_end=windows[-1][1] - 5e-9)
    with pytest.raises(km.MeasError, match="window 15|ends at"):
        ks.window_runs(t, v, windows)


def test_window_runs_refuses_unordered_windows():
    t, v, *_, windows = record()
    swapped = list(windows)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(km.MeasError, match="before the end"):
        ks.window_runs(t, v, swapped)


def test_window_runs_dead_window():
    fades = [None] * len(FREQS)
    fades[9] = lambda x: np.exp(-x / 10e-9)
    t, v, *_, windows = record(fades=fades)
    with pytest.raises(km.MeasError, match="window 9.*not oscillating"):
        ks.window_runs(t, v, windows)


# ---------------------------------------------------------------- drivers and codes

def test_held_levels_and_codes():
    t, _, _, _, starts, windows = record()
    bits = [ks.held_levels(t, held(t, starts, [1.8 * ((c >> b) & 1) for c in range(16)]),
                           windows) for b in range(4)]
    assert ks.codes(bits, 1.8) == list(range(16))
    reverse = [ks.held_levels(t, held(t, starts, [1.8 * (((15 - c) >> b) & 1)
                                                  for c in range(16)]), windows)
               for b in range(4)]
    assert ks.codes(reverse, 1.8) == list(range(15, -1, -1))


def test_held_levels_moving_driver_fails():
    t, _, _, _, starts, windows = record()
    ramp = held(t, starts, np.arange(16) * 0.1) + 0.05 * (t > windows[6][0] + 20e-9)
    with pytest.raises(km.MeasError, match="inside window 6"):
        ks.held_levels(t, ramp, windows)


def test_codes_refuses_mid_level_bit():
    with pytest.raises(km.MeasError, match="bit 2"):
        ks.codes([[0.0, 1.8], [0.0, 0.0], [0.0, 0.9], [0.0, 0.0]], 1.8)
    with pytest.raises(km.MeasError):
        ks.codes([], 1.8)


def test_stepped_run_missing_vectors(tmp_path):
    t, _, tp, tn, starts, windows = record()
    control = held(t, starts, np.arange(16) * 0.1)
    write_record(tmp_path / "a.dat", [("time", t), ("v(tankp)", tp), ("v(vctrl_drv)", control)])
    with pytest.raises(km.MeasError, match="tankn"):
        ks.stepped_run(tmp_path / "a.dat", windows)
    write_record(tmp_path / "b.dat", [("time", t), ("v(tankp)", tp), ("v(tankn)", tn)])
    with pytest.raises(km.MeasError, match="vctrl_drv"):
        ks.stepped_run(tmp_path / "b.dat", windows, drivers=["v(vctrl_drv)"])
    write_record(tmp_path / "c.dat", [("time", t), ("v(tankp)", tp), ("v(tankn)", tn),
                                      ("v(vctrl_drv)", control)])
    runs, (levels,) = ks.stepped_run(tmp_path / "c.dat", windows, drivers=["v(vctrl_drv)"])
    assert levels == pytest.approx(list(np.arange(16) * 0.1), abs=1e-9)
    assert [f for f, _ in runs] == pytest.approx(FREQS, abs=10e3)


# ---------------------------------------------------------------- posts on unsettled steps

def run_post(script, rundir, env):
    e = {k: v for k, v in os.environ.items() if not k.startswith(("SIGNOFF_", "KAWVO_"))}
    e.update(env, SIGNOFF_DIR=str(rundir))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script)], cwd=ROOT,
                          env=e, capture_output=True, text=True, timeout=120)


def settling(a, tau):
    """A carrier a above its value at the step, decaying with tau."""
    return lambda f0, x: f0 + a * np.exp(-x / tau)


def write_settling(path, values, freqs, settle, drivers, holds=None):
    """A record of freqs, segment k settling as settle[k](f, time since its step)."""
    steps, windows = plan(T_SETTLE, holds or [HOLD] * (len(freqs) - 1))
    starts = [0.0] + steps
    t = sample_times(windows[-1][1])
    k = np.maximum(np.searchsorted(np.asarray(starts), t, side="right") - 1, 0)
    f = np.asarray(freqs, dtype=float)[k]
    for j, fn in settle.items():
        seg = k == j
        f[seg] = fn(freqs[j], t[seg] - starts[j])
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    s = 0.5 * np.sin(phase)
    cols = [("time", t), ("v(tankp)", 0.9 + s), ("v(tankn)", 0.9 - s)]
    cols += [(name, held(t, starts, vals)) for name, vals in drivers(values)]
    write_record(path, cols)


def tune_bits(codes):
    return [(f"v(c{b}_drv)", [1.8 * ((c >> b) & 1) for c in codes]) for b in range(4)]


TUNE_HOLDS = [1.5 * HOLD if c == 8 else HOLD for c in range(1, 16)]  # code 8 held longer


STEP_ENV = {"KAWVO_TSETTLE": str(T_SETTLE), "KAWVO_THOLD": str(HOLD), "SIGNOFF_VDD": "1.8"}


def test_post_tune_fails_on_unsettled_code(tmp_path):
    # code 6 at 0.3 V still falls from 3 MHz high with tau 100 ns: about 0.3 MHz between
    # the halves of its window; the settled records pass
    lo = [430e6 - 4.3e6 * c - 7e6 for c in range(16)]
    hi = [430e6 - 4.3e6 * c + 9e6 for c in range(16)]
    write_settling(tmp_path / "tune_vhi.dat", range(16), hi, {}, tune_bits, TUNE_HOLDS)
    write_settling(tmp_path / "tune_vlo.dat", range(16), lo, {}, tune_bits, TUNE_HOLDS)
    p = run_post("post_tune.py", tmp_path, STEP_ENV)
    assert p.returncode == 0, p.stderr
    write_settling(tmp_path / "tune_vlo.dat", range(16), lo, {6: settling(3e6, 100e-9)},
                   tune_bits, TUNE_HOLDS)
    p = run_post("post_tune.py", tmp_path, STEP_ENV)
    assert p.returncode != 0 and "not settled" in p.stderr
    drift = [ln for ln in p.stdout.splitlines() if ln.startswith("drift_lo_c6_mhz")]
    assert len(drift) == 1 and float(drift[0].split("=")[1]) < -0.2


def test_post_tune_codes_out_of_order(tmp_path):
    order = [0, 1, 2, 3, 5, 4] + list(range(6, 16))
    for p_ in ("lo", "hi"):
        write_settling(tmp_path / f"tune_v{p_}.dat", order,
                       [420e6 - 1e6 * c for c in order], {}, tune_bits, TUNE_HOLDS)
    p = run_post("post_tune.py", tmp_path, STEP_ENV)
    assert p.returncode != 0 and "expected 0 to 15" in p.stderr and not p.stdout


def test_post_kvco_fails_on_unsettled_point(tmp_path):
    # code 15 at 1.1 V still rises from 2 MHz low with tau 100 ns: about 0.22 MHz
    for mv in range(400, 1401, 100):
        freqs = [380e6 + 20e6 * mv / 1000.0 + 1e6 * c for c in (0, 8, 15)]
        settle = {2: settling(-2e6, 100e-9)} if mv == 1100 else {}
        write_settling(tmp_path / f"kvco_v{mv:04d}.dat", (0, 8, 15), freqs, settle, tune_bits)
    p = run_post("post_kvco.py", tmp_path, STEP_ENV)
    assert p.returncode != 0 and "not settled" in p.stderr
    drift = [ln for ln in p.stdout.splitlines() if ln.startswith("drift_c15_v1100_mhz")]
    assert len(drift) == 1 and float(drift[0].split("=")[1]) > 0.15


def test_post_kvco_codes_out_of_order(tmp_path):
    for mv in range(400, 1401, 100):
        codes = (0, 15, 8) if mv == 700 else (0, 8, 15)
        write_settling(tmp_path / f"kvco_v{mv:04d}.dat", codes,
                       [380e6 + 20e6 * mv / 1000.0 + 1e6 * c for c in codes], {}, tune_bits)
    p = run_post("post_kvco.py", tmp_path, STEP_ENV)
    assert p.returncode != 0 and "kvco_v0700.dat" in p.stderr and not p.stdout
