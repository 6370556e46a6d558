# ----------------------------------------------------------------------------
# test_meas.py: known-answer tests of kawvo_meas.py
# ----------------------------------------------------------------------------
"""Tests of scripts/kawvo_meas.py on signals with known answers.

Each test is tight enough to catch a factor of 2, a swapped edge or a
swapped sign; every worst-of is checked with unequal values in both orders;
each reader failure has its own case file in tests/cases/meas/.
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import kawvo_meas as km  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import signals  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "meas")
SEED_JITTER = 4001  # named seed of the uneven sampling


def uneven_time(t_end, dt, seed=SEED_JITTER):
    return signals.uneven_time(0.0, t_end, dt, seed)


def square(t, f, duty_frac, lo=0.0, hi=1.8, tr=20e-12):
    return signals.square(t, f, duty_frac, lo, hi, tr)


def test_reader_ngspice_ac_complex():
    d = km.read_wrdata(os.path.join(CASES, "ac_rc.dat"))
    assert list(d) == ["frequency", "m", "v(out)"]
    f, m, vo = d["frequency"], d["m"], d["v(out)"]
    assert not np.iscomplexobj(m) and np.iscomplexobj(vo)
    # RC = 1 ns: H = 1/(1 + j w RC)
    h = 1.0 / (1.0 + 1j * 2 * np.pi * f * 1e-9)
    assert np.allclose(vo, h, rtol=1e-6)
    assert np.allclose(m, np.abs(h), rtol=1e-6)
    assert vo[2].imag < 0  # phase lag: imaginary part not swapped or negated


def test_reader_ngspice_tran():
    d = km.read_wrdata(os.path.join(CASES, "tran_rc.dat"))
    t, vo = d["time"], km.vector(d, "V(OUT)")
    i = int(np.argmin(np.abs(t - 3.1e-9)))
    # after the input reaches 1 V at 1.1 ns: 1 - (1 - v(1.1 ns)) exp(-2)
    v11 = vo[int(np.argmin(np.abs(t - 1.1e-9)))]
    assert vo[i] == pytest.approx(1 - (1 - v11) * np.exp(-2.0), abs=1e-3)


@pytest.mark.parametrize("name, msg", [
    ("missing_file.dat", "no such file"),
    ("empty.dat", "empty file"),
    ("garbled.dat", "not a number: 'x1.2'"),
    ("short_row.dat", "2 fields, header has 3"),
    ("header_only.dat", "header only"),
    ("no_header.dat", "no header"),
    ("nonmono.dat", "not monotonic"),
    ("one_point.dat", "need at least 2"),
    ("tran_dup.dat", "repeated vector name"),
])
def test_reader_failures(name, msg):
    with pytest.raises(km.MeasError, match=msg.replace("(", r"\(").replace(".", r"\.")):
        km.read_wrdata(os.path.join(CASES, name))


def test_vector_node_alias():
    d = {"time": np.zeros(2), "tankp": np.ones(2), "v(tankn)": np.full(2, 2.0)}
    assert km.vector(d, "v(tankp)")[0] == 1.0
    assert km.vector(d, "TANKN")[0] == 2.0


def test_reader_missing_vector():
    d = km.read_wrdata(os.path.join(CASES, "tran_rc.dat"))
    with pytest.raises(km.MeasError, match="no vector 'v\\(tankp\\)'"):
        km.vector(d, "v(tankp)")


# ---------------------------------------------------------------- timing

def test_crossings_rise_and_fall_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert np.allclose(km.crossings(t, v, 0.25, "rise"), [0.25, 3.25])
    assert np.allclose(km.crossings(t, v, 0.25, "fall"), [2.75])
    with pytest.raises(ValueError):
        km.crossings(t, v, 0.25, "up")


def test_frequency_400mhz_uneven():
    t = uneven_time(200e-9, 1 / 400e6 / 25)
    v = 0.6 * np.sin(2 * np.pi * 400e6 * t + 0.3) + 0.02
    f = km.frequency(t, v, 10e-9)
    assert abs(f - 400e6) < 1e3


def test_frequency_level_and_min_cycles():
    t = uneven_time(60e-9, 1 / 400e6 / 25)
    v = 0.9 + 0.8 * np.sin(2 * np.pi * 400e6 * t)
    assert abs(km.frequency(t, v, 0.0, level=0.9) - 400e6) < 5e3
    # 60 ns after t = 20 ns holds 16 whole cycles: too few for 20
    with pytest.raises(km.MeasError, match="need 20"):
        km.frequency(t, v, 20e-9)
    with pytest.raises(km.MeasError, match="fewer than 2 points"):
        km.frequency(t, v, 1.0)


def test_two_window_check_steady_and_drifting():
    t = uneven_time(200e-9, 1 / 400e6 / 25)
    v = np.sin(2 * np.pi * 400e6 * t)
    f1, f2, ok = km.two_window_check(t, v, 10e-9)
    assert ok and abs(f1 - 400e6) < 2e3 and abs(f2 - 400e6) < 2e3
    # chirp: f = 399 MHz + 10 MHz/us * t, so the windows differ by ~1 MHz
    ph = 2 * np.pi * (399e6 * t + 0.5 * 10e6 / 1e-6 * t ** 2)
    f1, f2, ok = km.two_window_check(t, np.sin(ph), 10e-9)
    assert not ok and 0.5e6 < f2 - f1 < 1.5e6
    with pytest.raises(km.MeasError, match="two windows"):
        km.two_window_check(t[t < 100e-9], v[t < 100e-9], 10e-9)


DT_BENCH = 25e-12  # the tune and kvco benches' step: 100 points a cycle at 400 MHz


@pytest.mark.parametrize("slope", [+5e12, -5e12])
def test_drift_known_chirp_both_signs(slope):
    # f = 400 MHz + slope t over the window 100-200 ns: the halves' centres lie ~50 ns
    # apart, so the drift is slope x 50 ns = +-0.25 MHz (a factor of 2 or a sign fails)
    t = uneven_time(200e-9, DT_BENCH)
    ph = 2 * np.pi * (400e6 * t + 0.5 * slope * t ** 2)
    v = 0.45 * np.sin(ph)
    d = km.drift(t, v, 100e-9)
    assert d == pytest.approx(slope * 50e-9, rel=0.05)
    f1, f2 = km.half_windows(t, v, 100e-9, 10)
    assert (f2 - f1) == pytest.approx(d) and f1 == pytest.approx(400e6 + slope * 125e-9, abs=0.02e6)


def test_drift_settled_is_zero_and_settling_is_negative():
    t = uneven_time(400e-9, DT_BENCH)
    assert abs(km.drift(t, np.sin(2 * np.pi * 400e6 * t), 300e-9)) < 2e3
    # a carrier falling to 400 MHz as 2 MHz x exp(-t / 100 ns): over 300-400 ns the
    # halves' mean frequencies are f(t) averaged over each half
    tau, a = 100e-9, 2e6
    ph = 2 * np.pi * (400e6 * t - a * tau * np.exp(-t / tau))
    d = km.drift(t, np.sin(ph), 300e-9)
    want = (a * tau * (np.exp(-3.5) - np.exp(-4.0)) - a * tau * (np.exp(-3.0) - np.exp(-3.5))) / 50e-9
    assert d < 0 and d == pytest.approx(want, rel=0.05)


def test_drift_too_short_or_dead():
    t = uneven_time(200e-9, DT_BENCH)
    v = np.sin(2 * np.pi * 400e6 * t)
    # 200 - 160 ns holds 16 whole cycles: 8 a half, fewer than 10
    with pytest.raises(km.MeasError, match="need 2 x 10"):
        km.drift(t, v, 160e-9)
    with pytest.raises(km.MeasError, match="fewer than 2 points"):
        km.drift(t, v, 1e-6)


@pytest.mark.parametrize("vals, want", [((-0.3e6, 0.2e6), 0.3e6), ((0.2e6, -0.3e6), 0.3e6),
                                        ((0.05e6, -0.01e6, 0.04e6), 0.05e6)])
def test_largest_drift_by_magnitude_both_orders(vals, want):
    assert km.largest_drift(vals) == want
    with pytest.raises(km.MeasError):
        km.largest_drift([])
    with pytest.raises(km.MeasError):
        km.largest_drift([0.1e6, float("nan")])


def test_tank_run_on_files(tmp_path):
    t = uneven_time(200e-9, DT_BENCH)
    ph = 2 * np.pi * (380e6 * t - 1e12 * 0.5 * t ** 2)   # falling 1 MHz/us
    s = 0.3 * np.sin(ph)
    path = tmp_path / "run.dat"
    with open(path, "w") as fh:
        fh.write(" time v(tankp) v(tankn)\n")
        np.savetxt(fh, np.column_stack([t, 0.75 + s, 0.75 - s]), fmt=" %.10e")
    f, d = km.tank_run(path, 100e-9)
    assert f == pytest.approx(380e6 - 1e12 * 150e-9, abs=0.01e6)
    assert d == pytest.approx(-1e12 * 50e-9, rel=0.1)
    assert km.tank_frequency(path, 100e-9) == f
    for name, msg in (("garbled.dat", "not a number"), ("missing_file.dat", "no such file"),
                      ("tran_rc.dat", "no vector")):
        with pytest.raises(km.MeasError, match=msg):
            km.tank_run(os.path.join(CASES, name), 0.0)
    with pytest.raises(km.MeasError, match="need 20"):   # too short a window
        km.tank_run(path, 170e-9)


def test_swing_pp():
    t = uneven_time(50e-9, 1 / 400e6 / 50)
    v = 0.9 + 0.7 * np.sin(2 * np.pi * 400e6 * t)
    v[t < 10e-9] = 5.0  # a start-up spike before t_start does not count
    assert km.swing_pp(t, v, 10e-9) == pytest.approx(1.4, abs=0.005)


@pytest.mark.parametrize("frac", [0.40, 0.60])
def test_duty_40_60_and_swapped_edges(frac):
    t = uneven_time(100e-9, 1 / 400e6 / 60)
    v = square(t, 400e6, frac)
    assert km.duty(t, v, 5e-9, 0.9) == pytest.approx(frac * 100, abs=0.3)
    # the same wave inverted: edges swapped, duty is the complement
    assert km.duty(t, 1.8 - v, 5e-9, 0.9) == pytest.approx(100 - frac * 100, abs=0.3)


def test_duty_no_period():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(km.MeasError, match="no whole period"):
        km.duty(t, np.full_like(t, 1.8), 0.0, 0.9)


# ---------------------------------------------------------------- amplitude

def test_envelope_sine():
    t = uneven_time(50e-9, 1 / 400e6 / 20)
    te, e = km.envelope(t, 0.8 * np.sin(2 * np.pi * 400e6 * t + 0.1))
    assert len(e) == pytest.approx(2 * 50e-9 * 400e6, abs=2)
    assert np.allclose(e, 0.8, atol=0.004)
    # peaks sit a quarter period after each zero crossing
    assert np.allclose(np.diff(te), 1.25e-9, atol=0.1e-9)


def test_t90_exponential_approach():
    tau = 20e-9  # A = 1 V (1 - exp(-t/tau)): t90 = tau ln 10 = 46.05 ns
    t = uneven_time(500e-9, 1 / 400e6 / 25)
    v = (1 - np.exp(-t / tau)) * np.sin(2 * np.pi * 400e6 * t)
    te, e = km.envelope(t, v)
    t90, settled = km.t_settle_90(te, e)
    assert settled == pytest.approx(1.0, abs=0.005)
    assert t90 == pytest.approx(tau * np.log(10), abs=0.5e-9)


def test_t90_and_first_gain_logistic_startup():
    # growth from a 1 mV seed to 1 V: A = 1 / (1 + 999 exp(-t/tau)), tau = 5 ns
    # t90 = tau ln(9 * 999) = 45.52 ns.
    # The sine starts at 0 going up, so the first whole half cycle is
    # 1.25-2.5 ns: e_min = A(1.875 ns) = 1.454 mV. A reaches 2 e_min at
    # tau ln(999 / (1 / 2.909e-3 - 1)) = 5.35 ns; the next peak is at 5.625 ns,
    # where A = 3.07 mV.
    tau = 5e-9
    t = uneven_time(400e-9, 1 / 400e6 / 25)
    v = np.sin(2 * np.pi * 400e6 * t) / (1 + 999 * np.exp(-t / tau))
    te, e = km.envelope(t, v)
    t90, _ = km.t_settle_90(te, e)
    assert t90 == pytest.approx(tau * np.log(9 * 999), abs=0.5e-9)
    tg, ag = km.t_first_gain(te, e)
    assert tg == pytest.approx(5.625e-9, abs=0.1e-9)
    assert ag == pytest.approx(3.07e-3, rel=0.03)


def test_first_gain_ignores_a_kick_that_decays():
    # a kick of 20 mV at 20 ns rings down; real growth starts later
    tau = 5e-9
    t = uneven_time(400e-9, 1 / 400e6 / 25)
    grow = 1 / (1 + 9999 * np.exp(-(t - 20e-9) / tau))
    kick = np.where(t > 20e-9, 0.02 * np.exp(-(t - 20e-9) / 3e-9), 0.0)
    v = (np.maximum(grow, 0) + kick + 1e-3 * np.exp(-t / 10e-9)) * np.sin(2 * np.pi * 400e6 * t)
    te, e = km.envelope(t, v)
    tg, _ = km.t_first_gain(te, e)
    assert tg > 30e-9  # not the kick at 20 ns


def test_t90_not_settled():
    tau = 200e-9  # still growing at the end of a 400 ns record
    t = uneven_time(400e-9, 1 / 400e6 / 25)
    v = (1 - np.exp(-t / tau)) * np.sin(2 * np.pi * 400e6 * t)
    te, e = km.envelope(t, v)
    with pytest.raises(km.MeasError, match="not settled"):
        km.t_settle_90(te, e)


def test_t90_from_release_ignores_before():
    # before release (t < 0) a large ring that must not count
    t = uneven_time(500e-9, 1 / 400e6 / 25) - 100e-9
    a = np.where(t < 0, 2.0, 1 - np.exp(-np.maximum(t, 0) / 20e-9))
    te, e = km.envelope(t, a * np.sin(2 * np.pi * 400e6 * t))
    t90, settled = km.t_settle_90(te, e, t_from=0.0)
    assert settled == pytest.approx(1.0, abs=0.005)
    assert t90 == pytest.approx(20e-9 * np.log(10), abs=0.5e-9)


def _outputs(t, t_good_a, t_good_b, vdd=1.8):
    """Two outputs: 0.45 V swing (bad) before their t_good, full 50% square after.

    The cycle that holds the switch swings 0.225 + 0.9 V < 1.2 V: still bad.
    """
    sq = square(t, 400e6, 0.5, 0.0, vdd)
    small = vdd / 2 + (sq - vdd / 2) / 4.0
    a = np.where(t < t_good_a, small, sq)
    b = np.where(t < t_good_b, vdd - small, vdd - sq)
    return a, b


@pytest.mark.parametrize("ta, tb", [(30e-9, 50e-9), (50e-9, 30e-9)])
def test_t_outputs_ok_later_of_both(ta, tb):
    t = uneven_time(200e-9, 1 / 400e6 / 40)
    a, b = _outputs(t, ta, tb)
    got = km.t_outputs_ok(t, a, b, 1.8)
    assert got == pytest.approx(max(ta, tb), abs=2.6e-9)
    assert got >= max(ta, tb) - 0.1e-9


def test_t_outputs_ok_duty_out_of_limits_fails():
    t = uneven_time(200e-9, 1 / 400e6 / 40)
    a, _ = _outputs(t, 30e-9, 30e-9)
    b = square(t, 400e6, 0.40)  # 40% duty: never within 45-55
    with pytest.raises(km.MeasError, match="output b: last cycle not ok"):
        km.t_outputs_ok(t, a, b, 1.8)


def test_t_outputs_ok_stopped_output_fails():
    t = uneven_time(200e-9, 1 / 400e6 / 40)
    a, b = _outputs(t, 30e-9, 30e-9)
    b = np.where(t > 150e-9, 0.0, b)
    with pytest.raises(km.MeasError, match="stops toggling"):
        km.t_outputs_ok(t, a, b, 1.8)


# ---------------------------------------------------------------- frequency over time

DT_LONG = 100e-12  # the wakef and codestep benches' largest step


def chirp(t, f0, slope):
    """sin of a carrier f0 + slope t (Hz, Hz/s)."""
    return np.sin(2 * np.pi * (f0 * t + 0.5 * slope * t ** 2))


def test_window_frequencies_grid_and_chirp():
    # f = 400 MHz + 1 MHz/us t: a window of 40 cycles from t0 reads f at its centre
    t = uneven_time(2.2e-6, DT_LONG)
    t0, t1, f = km.window_frequencies(t, chirp(t, 400e6, 1e12), 0.5e-6, 2.2e-6)
    assert len(f) == 7  # starts at 0.5, 0.75 ... 2.0 us; 2.0 + 0.1 us still fits
    assert np.allclose(t0, 0.5e-6 + 0.25e-6 * np.arange(7), atol=2.6e-9)
    assert np.allclose(t1 - t0, 40 / (400e6 + 1e12 * (t0 + t1) / 2), atol=0.05e-9)
    assert np.allclose(f, 400e6 + 1e12 * (t0 + t1) / 2, atol=2e3)


def test_window_frequencies_failures():
    t = uneven_time(1e-6, DT_LONG)
    v = np.sin(2 * np.pi * 400e6 * t)
    with pytest.raises(km.MeasError, match="no window of 40"):
        km.window_frequencies(t, v, 0.95e-6, 1e-6)
    with pytest.raises(km.MeasError, match="empty span"):
        km.window_frequencies(t, v, 0.5e-6, 0.5e-6)
    with pytest.raises(km.MeasError, match="no window"):
        km.window_frequencies(t, np.zeros_like(t) + 0.3, 0.0, 1e-6)


def test_settled_frequency_mean_drift_and_too_short():
    t0 = np.arange(12) * 0.25e-6 + 0.01e-6
    t1 = t0 + 0.1e-6
    f = np.full_like(t0, 400e6)
    f[t0 >= 2e-6] += np.array([0.0, 0.004e6, 0.012e6, 0.008e6])
    mean, drift = km.settled_frequency(t0, t1, f, 3e-6)
    assert mean == pytest.approx(400.006e6, abs=1.0)
    assert drift == pytest.approx(0.012e6, abs=1.0)
    f[-1] = 400.03e6  # 0.03 MHz over the last microsecond: not settled
    with pytest.raises(km.MeasError, match="not settled"):
        km.settled_frequency(t0, t1, f, 3e-6)
    with pytest.raises(km.MeasError, match="need 3"):
        km.settled_frequency(t0[:-10], t1[:-10], f[:-10], 3e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_largest_error_span_magnitude_and_sign(sign):
    t0 = np.arange(0.0, 4e-6, 0.25e-6)
    t1 = t0 + 0.1e-6
    f = np.full_like(t0, 400e6)
    f[2] = 400e6 + sign * 0.9e6   # before the span: does not count
    f[6] = 400e6 + sign * 0.2e6   # 1.5 us
    f[9] = 400e6 - sign * 0.3e6   # 2.25 us: the worst inside, opposite sign
    f[15] = 400e6 + 0.8e6         # 3.75 us ends at 3.85 us, after the span
    err, at = km.largest_error(t0, t1, f, 400e6, 1.0e-6, 3.8e-6)
    assert err == pytest.approx(0.3e6) and at == pytest.approx(2.25e-6)
    with pytest.raises(km.MeasError, match="no window"):
        km.largest_error(t0, t1, f, 400e6, 3.9e-6, 4e-6)


def test_asserted_after_known_and_failures():
    t = np.linspace(0, 10e-6, 10001)
    byp = np.where((t >= 1e-6) & (t < 4.2e-6), 1.8, 0.0)
    byp[t < 0.5e-6] = 1.8
    assert km.asserted_after(t, byp, 0.9, 1.5e-6) == pytest.approx(2.7e-6, abs=2e-9)
    with pytest.raises(km.MeasError, match="not asserted"):
        km.asserted_after(t, byp, 0.9, 0.7e-6)
    with pytest.raises(km.MeasError, match="still asserted"):
        km.asserted_after(t, np.full_like(t, 1.8), 0.9, 1e-6)
    with pytest.raises(km.MeasError, match="outside"):
        km.asserted_after(t, byp, 0.9, 11e-6)


def test_release_times_order_and_failures():
    t = np.linspace(0, 10e-6, 100001)
    pd = np.where((t < 2e-9) | ((t >= 5e-6) & (t < 5.3e-6)), 1.8, 0.0)
    rises, falls = km.release_times(t, pd, 0.9)
    assert np.allclose(rises, [5e-6], atol=1e-9)
    assert np.allclose(falls, [2e-9, 5.3e-6], atol=1e-9)
    with pytest.raises(km.MeasError, match="low at the start"):
        km.release_times(t, 1.8 - pd, 0.9)
    with pytest.raises(km.MeasError, match="high at the end"):
        km.release_times(t, np.where(t > 9e-6, 1.8, pd), 0.9)


# ---------------------------------------------------------------- code steps and recovery

SEED_FIT = 4003  # named seed of the fit's window noise


def recovery(f_inf, a, tau, t_step=0.0, t_from=100e-9, t_end=1.5e-6, dt=20e-9, noise=2e3):
    """Window times and frequencies of f_inf + a exp(-(t - t_step) / tau), seeded noise."""
    t = t_step + np.arange(t_from, t_end - t_step, dt)
    rng = np.random.default_rng(SEED_FIT)
    return t, f_inf + a * np.exp(-(t - t_step) / tau) + rng.normal(0.0, noise, len(t))


@pytest.mark.parametrize("a, tau", [(0.2e6, 150e-9), (-0.2e6, 150e-9), (0.1e6, 300e-9),
                                    (-0.1e6, 300e-9)])
def test_exp_settle_known_rising_and_falling(a, tau):
    t, f = recovery(397.3e6, a, tau, t_step=2e-6, t_end=3.5e-6)
    f_inf, a_fit, tau_fit, rms = km.exp_settle(t, f, 2e-6, 3.5e-6)
    assert f_inf == pytest.approx(397.3e6, abs=2e3)
    assert a_fit == pytest.approx(a, rel=0.1)          # a swapped sign fails
    assert tau_fit == pytest.approx(tau, rel=0.05)     # a factor of 2 fails
    assert rms == pytest.approx(2e3, rel=0.3)


def test_exp_settle_reference_after_the_recovery():
    # the reference is f_inf, not the record's end, while the tail still moves
    t, f = recovery(400e6, -0.15e6, 400e-9, noise=0.0)
    f_inf, _, tau, rms = km.exp_settle(t, f, 0.0, 1.5e-6)
    assert f[-1] < 400e6 - 3e3
    assert f_inf == pytest.approx(400e6, abs=10.0)
    assert tau == pytest.approx(400e-9, rel=1e-3) and rms < 1.0


def test_exp_settle_too_short_for_three_tau():
    t, f = recovery(400e6, 0.2e6, 600e-9)
    with pytest.raises(km.MeasError, match="too short"):
        km.exp_settle(t, f, 0.0, 1.5e-6)
    # the same record passes a looser count of spans, and the segment's end counts
    assert km.exp_settle(t, f, 0.0, 1.5e-6, spans=2.0)[2] == pytest.approx(600e-9, rel=0.1)
    with pytest.raises(km.MeasError, match="too short"):
        km.exp_settle(t, f, 0.0, 1.5e-6, spans=2.6)


def test_exp_settle_ramp_and_garbled_input():
    t, _ = recovery(400e6, 0.0, 1.0)
    with pytest.raises(km.MeasError):
        km.exp_settle(t, 400e6 + 0.05e6 * t / 1e-6, 0.0, 1.5e-6)   # a ramp, no settling
    t, f = recovery(400e6, 0.2e6, 150e-9)
    bad = f.copy()
    bad[10] = np.nan
    with pytest.raises(km.MeasError, match="non-finite"):
        km.exp_settle(t, bad, 0.0, 1.5e-6)
    with pytest.raises(km.MeasError, match="need 8"):
        km.exp_settle(t[:5], f[:5], 0.0, 1.5e-6)
    with pytest.raises(km.MeasError, match="differ in shape"):
        km.exp_settle(t, f[:-1], 0.0, 1.5e-6)
    with pytest.raises(km.MeasError, match="outside the segment"):
        km.exp_settle(t, f, 0.2e-6, 1.5e-6)
    with pytest.raises(km.MeasError, match="outside the segment"):
        km.exp_settle(t, f, 0.0, 1.0e-6)


def bit_record(t, steps, codes, skew=0.0):
    """Code bits (LSB first) holding codes[k] from steps[k - 1]; bit b's edges late by
    b x skew, 0.1 ns edges."""
    bits = []
    for b in range(4):
        v = np.full_like(t, 1.8 * ((codes[0] >> b) & 1))
        for ts, c in zip(steps, codes[1:]):
            level = 1.8 * ((c >> b) & 1)
            v = np.where(t >= ts + b * skew, level, v)
        bits.append(v)
    return bits


@pytest.mark.parametrize("skew", [0.0, 0.5e-9])
def test_code_steps_known(skew):
    t = np.arange(0.0, 5e-6, 0.05e-9)
    steps = [1e-6, 2.5e-6, 4e-6]
    codes = [8, 7, 8, 4]
    got_t, got_c = km.code_steps(t, bit_record(t, steps, codes, skew), 0.9)
    assert got_c == codes
    # timed by the first bit that moves
    first = [min(b for b in range(4) if ((a ^ c) >> b) & 1) for a, c in zip(codes, codes[1:])]
    assert np.allclose(got_t, np.array(steps) + skew * np.array(first), atol=0.06e-9)


def test_code_steps_none_and_failures():
    t = np.arange(0.0, 1e-6, 0.1e-9)
    got_t, got_c = km.code_steps(t, bit_record(t, [], [5]), 0.9)
    assert len(got_t) == 0 and got_c == [5]
    with pytest.raises(km.MeasError, match="ends within"):
        km.code_steps(t, bit_record(t, [t[-1] - 2e-9], [5, 6]), 0.9)
    with pytest.raises(km.MeasError, match="no code bits"):
        km.code_steps(t, [], 0.9)
    bits = bit_record(t, [0.5e-6], [5, 6])
    bits[2] = bits[2][:-1]
    with pytest.raises(km.MeasError, match="differ in shape"):
        km.code_steps(t, bits, 0.9)


def carrier_after_step(f_before, f_inf, a, tau, t_step=0.5e-6, t_end=2.5e-6):
    """A 0.2 ns sampled sine that holds f_before, then f_inf + a exp(-(t - t_step) / tau)."""
    t = np.arange(0.0, t_end, 0.0625e-9)
    x = np.maximum(t - t_step, 0.0)
    f = np.where(t < t_step, f_before, f_inf + a * np.exp(-x / tau))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    return t, np.sin(phase)


@pytest.mark.parametrize("a", [0.3e6, -0.3e6])
def test_step_recovery_known(a):
    tau = 200e-9
    t, v = carrier_after_step(392e6, 405e6, a, tau)
    f_delay, f_inf, tau_fit, rms = km.step_recovery(t, v, 0.5e-6, 2.5e-6)
    # the 40-cycle window from 400 ns after the step: the exponential averaged over it
    width = 40 / 405e6
    want = 405e6 + a * tau / width * np.exp(-400e-9 / tau) * (1 - np.exp(-width / tau))
    assert f_delay == pytest.approx(want, abs=3e3)
    assert f_inf == pytest.approx(405e6, abs=2e3)
    assert tau_fit == pytest.approx(tau, rel=0.03)
    assert rms < 5e3
    with pytest.raises(km.MeasError, match="too short"):
        km.step_recovery(t, v, 0.5e-6, 2.5e-6, spans=12.0)


# ---------------------------------------------------------------- tuning

def test_kvco_known_quadratic():
    # f = 380 MHz + 13 MHz/V v + 4 MHz/V^2 v^2 on 0.4..1.4 V:
    # K_seg = 13 + 4 (v_i + v_i+1), K_mean = 13 + 4 * 1.8 = 20.2 MHz/V;
    # worst segments (0.4-0.5 and 1.3-1.4 V) differ by 3.6 MHz/V: 17.82%
    v = np.round(np.arange(0.4, 1.401, 0.1), 3)
    f = 380e6 + 13e6 * v + 4e6 * v ** 2
    assert km.kvco_var_pct(v, f) == pytest.approx(3.6 / 20.2 * 100, abs=1e-6)


def test_kvco_uneven_steps_and_linear():
    v = np.array([0.4, 0.5, 0.9, 1.4])
    f = 390e6 + 10e6 * v
    assert km.kvco_var_pct(v, f) == pytest.approx(0.0, abs=1e-9)
    f2 = f.copy()
    f2[1] += 0.5e6  # segment 0.4-0.5 V: K = 15 MHz/V against a mean of 10
    assert km.kvco_var_pct(v, f2) == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("v, f, msg", [
    ([0.4, 0.5], [1e6, 2e6], "at least 3"),
    ([0.4, 0.6, 0.5], [1e6, 2e6, 3e6], "strictly increasing"),
    ([0.4, 0.5, 0.5], [1e6, 2e6, 3e6], "strictly increasing"),
    ([0.4, 0.5, 0.6], [3e6, 2e6, 1e6], "not positive"),
])
def test_kvco_failures(v, f, msg):
    with pytest.raises(km.MeasError, match=msg):
        km.kvco_var_pct(v, f)


MHZ = 1e6
BANDS_OVERLAP = [(385 * MHZ, 395 * MHZ), (394 * MHZ, 405 * MHZ), (404.5 * MHZ, 412 * MHZ)]
BANDS_GAP = [(385 * MHZ, 395 * MHZ), (396 * MHZ, 405 * MHZ), (404 * MHZ, 412 * MHZ)]


@pytest.mark.parametrize("order", [1, -1])
def test_cover_margin_known(order):
    # overlaps of 1 and 0.5 MHz: worst at 404.75 MHz, margin 0.25 MHz
    assert km.cover_margin(BANDS_OVERLAP[::order]) == pytest.approx(0.25 * MHZ, abs=1)
    # a 1 MHz gap 395-396 MHz: worst at 395.5 MHz, -0.5 MHz
    assert km.cover_margin(BANDS_GAP[::order]) == pytest.approx(-0.5 * MHZ, abs=1)


def test_cover_margin_range_edge_and_bad_band():
    # 390 MHz is in no band: margin there is 390 - 391 = -1 MHz
    bands = [(391 * MHZ, 400 * MHZ), (399 * MHZ, 412 * MHZ)]
    assert km.cover_margin(bands) == pytest.approx(-1 * MHZ, abs=1)
    with pytest.raises(km.MeasError, match="band 1"):
        km.cover_margin([(385 * MHZ, 395 * MHZ), (400 * MHZ, 399 * MHZ)])
    with pytest.raises(km.MeasError):
        km.cover_margin([])


def test_band_reach_and_search_margin():
    assert km.band_reach(393e6, 400e6, 409e6) == (7e6, 9e6)
    assert km.search_margin(393e6, 409e6) == 7e6
    assert km.search_margin(395e6, 402e6) == 2e6
    assert km.search_margin(401e6, 409e6) == -1e6


# ---------------------------------------------------------------- stability

FREQ = np.logspace(3, 10, 7 * 200 + 1)


def test_phase_margin_one_pole():
    # T = 1000 / (1 + jf/1 MHz): |T| = 1 at 1 MHz * sqrt(1000^2 - 1),
    # PM = 180 - atan(999.9995) = 90.057 deg
    T = 1000 / (1 + 1j * FREQ / 1e6)
    assert km.phase_margin(FREQ, T) == pytest.approx(90.0573, abs=0.01)
    assert km.unity_gain_frequency(FREQ, T) == pytest.approx(1e9, rel=1e-3)


def test_phase_margin_two_pole():
    # T = 100 / ((1 + jf/1 MHz)(1 + jf/100 MHz)). With u = f / 1 MHz,
    # |T| = 1 gives (1 + u^2)(1 + u^2/1e4) = 1e4, i.e.
    # u^4 + 10001 u^2 - 99990000 = 0: u^2 = 6179.62, u = 78.611 (78.61 MHz);
    # PM = 180 - atan(78.611) - atan(0.78611) = 180 - 89.271 - 38.171 = 52.558 deg
    T = 100 / ((1 + 1j * FREQ / 1e6) * (1 + 1j * FREQ / 100e6))
    assert km.phase_margin(FREQ, T) == pytest.approx(52.558, abs=0.02)
    assert km.unity_gain_frequency(FREQ, T) == pytest.approx(78.611e6, rel=1e-3)


def test_phase_margin_failures():
    T = 100 / ((1 + 1j * FREQ / 1e6) * (1 + 1j * FREQ / 100e6))
    with pytest.raises(km.MeasError, match="not positive real"):
        km.phase_margin(FREQ, -T)  # positive feedback in this convention
    with pytest.raises(km.MeasError, match="never falls through 1"):
        km.phase_margin(FREQ[:600], T[:600])  # stops at 1 MHz, |T| still > 1
    with pytest.raises(km.MeasError, match="< 1 already"):
        km.phase_margin(FREQ, T / 1000)


# ---------------------------------------------------------------- helpers

@pytest.mark.parametrize("vals", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0], [1.0, 3.0], [3.0, 1.0]])
def test_worst_both_orders(vals):
    assert km.worst(vals, "min") == 1.0
    assert km.worst(vals, "max") == 3.0


def test_worst_failures():
    with pytest.raises(km.MeasError):
        km.worst([], "min")
    with pytest.raises(km.MeasError):
        km.worst([1.0, float("nan")], "max")
    with pytest.raises(ValueError):
        km.worst([1.0], "mean")


def test_env_float_and_supply(monkeypatch):
    monkeypatch.setenv("KAWVO_TSETTLE", "60ns")
    with pytest.raises(km.MeasError, match="not a number"):
        km.env_float("KAWVO_TSETTLE", 60e-9)
    monkeypatch.delenv("KAWVO_TSETTLE")
    assert km.env_float("KAWVO_TSETTLE", 60e-9) == 60e-9
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(km.MeasError, match="SIGNOFF_VDD is unset"):
        km.supply(None)
    assert km.supply(1.71) == 1.71
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    assert km.supply(None) == 1.89
