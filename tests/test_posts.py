# ----------------------------------------------------------------------------
# test_posts.py: tests of the benches' post scripts
# ----------------------------------------------------------------------------
"""Tests of the benches' post scripts (scripts/post_*.py).

Each test writes small wrdata files of synthetic signals with known answers
into tmp_path, runs the script as a subprocess from the project root with
SIGNOFF_DIR set, and reads the 'name = number' lines it prints.
"""
import os
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import signals  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPTS = os.path.join(ROOT, "scripts")
CASES = os.path.join(ROOT, "tests", "cases", "meas")
SEED_JITTER = 4002  # named seed of the uneven sampling
FIG = re.compile(r"^(\S+) = (\S+)$")
MHZ = 1e6


def uneven_time(t0, t_end, dt, seed=SEED_JITTER):
    return signals.uneven_time(t0, t_end, dt, seed)


square = signals.square


def write_dat(path, cols):
    """Write a wrdata-style file: header of names, then rows (complex = 2 columns)."""
    names, arrays = [], []
    for name, a in cols:
        a = np.asarray(a)
        if np.iscomplexobj(a):
            names += [name, name]
            arrays += [a.real, a.imag]
        else:
            names.append(name)
            arrays.append(a)
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{n:<15s}" for n in names) + "\n")
        np.savetxt(fh, np.column_stack(arrays), fmt=" %.8e")


def tank_cols(t, f, amp_diff):
    """time, v(tankp), v(tankn) of a differential sine of peak amplitude amp_diff."""
    s = 0.5 * amp_diff * np.sin(2 * np.pi * f * t)
    return [("time", t), ("v(tankp)", 0.9 + s), ("v(tankn)", 0.9 - s)]


def run(script, rundir, *args, env=None):
    e = {k: v for k, v in os.environ.items()
         if k not in ("SIGNOFF_DIR", "SIGNOFF_VDD", "KAWVO_TSETTLE", "KAWVO_TREL")}
    e["SIGNOFF_DIR"] = str(rundir)
    e.update(env or {})
    p = subprocess.run([sys.executable, os.path.join(SCRIPTS, script), *args],
                       cwd=ROOT, env=e, capture_output=True, text=True, timeout=120)
    figs = []
    for ln in p.stdout.splitlines():
        m = FIG.match(ln)
        assert m, f"stray stdout line: {ln!r}"
        figs.append((m.group(1), float(m.group(2))))
    return p, figs


def fig(figs, name):
    vals = [v for n, v in figs if n == name]
    assert len(vals) == 1, f"{name}: {len(vals)} lines"
    return vals[0]


# ---------------------------------------------------------------- tune

def tune_f(code, point, dn=7.0, up=9.0):
    """Band model: mid 440 - 4.3 code MHz, reach dn below and up above (MHz)."""
    mid = 440.0 - 4.3 * code
    return {"lo": mid - dn, "mid": mid, "hi": mid + up}[point] * MHZ


STEP_SETTLE, STEP_HOLD, STEP_WINDOW = 5e-9, 100e-9, 70e-9
STEP_DT = 1 / 400e6 / 40  # 40 points a cycle: 70 ns windows read within about 0.01 MHz


def stepped_cols(freqs, drivers, slopes, fades, holds, amp_diff=1.0):
    """time, v(tankp), v(tankn) and drivers of a record stepped live.

    freqs[k] from its step on (the first from 0), held holds[k - 1], chirped by slopes[k]
    about the centre of its window (the last 70 ns of its hold); fades[k], if given,
    scales its amplitude from its step on. drivers: (name, value a step) pairs.
    """
    ends = STEP_SETTLE + STEP_WINDOW + np.concatenate([[0.0], np.cumsum(holds)])
    starts = np.concatenate([[0.0], ends[:-1]])
    t = uneven_time(0.0, ends[-1], STEP_DT)
    t = np.append(t[t < ends[-1]], ends[-1])
    k = np.searchsorted(starts, t, side="right") - 1
    f = np.asarray(freqs)[k] + np.asarray(slopes)[k] * (t - (ends[k] - STEP_WINDOW / 2))
    ph = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    a = np.ones_like(t)
    for j, fade in enumerate(fades):
        if fade is not None:
            a[k == j] = fade(t[k == j] - starts[j])
    s = 0.5 * amp_diff * a * np.sin(ph)
    cols = [("time", t), ("v(tankp)", 0.9 + s), ("v(tankn)", 0.9 - s)]
    return cols + [(name, np.asarray(values, dtype=float)[k]) for name, values in drivers]


TUNE_HOLDS = [1.5 * STEP_HOLD if c == 8 else STEP_HOLD for c in range(1, 16)]  # code 8 longer


def write_tune(d, dn=7.0, up=9.0, skip=None, amp=lambda c, p: 1.0,
               points=("lo", "hi"), slope=lambda c, p: 0.0):
    """One record a control point, codes 0 to 15 stepped live."""
    bits = [(f"v(c{b}_drv)", [1.8 * ((c >> b) & 1) for c in range(16)]) for b in range(4)]
    for p in points:
        if p == skip:
            continue
        a = [amp(c, p) for c in range(16)]
        cols = stepped_cols([tune_f(c, p, dn, up) for c in range(16)], bits,
                            [slope(c, p) for c in range(16)],
                            [None if x == 1.0 else x for x in a], TUNE_HOLDS)
        write_dat(d / f"tune_v{p}.dat", cols)


TUNE_ENV = {"KAWVO_TSETTLE": "5e-9", "KAWVO_THOLD": "100e-9", "SIGNOFF_VDD": "1.8"}


def test_post_tune_known_bands(tmp_path):
    # bands [mid - 7, mid + 9] MHz, mids 4.3 MHz apart: in 390-410 MHz the worst
    # point is half-way between two tent centres: 8 - 2.15 = 5.85 MHz
    write_tune(tmp_path)
    p, figs = run("post_tune.py", tmp_path, env=TUNE_ENV)
    assert p.returncode == 0, p.stderr
    assert [n for n, _ in figs][:4] == ["f_lo_c0_mhz", "drift_lo_c0_mhz",
                                        "f_hi_c0_mhz", "drift_hi_c0_mhz"]
    assert len(figs) == 16 * 4 + 2 and [n for n, _ in figs[-2:]] == ["cover_mhz", "drift_mhz"]
    assert fig(figs, "cover_mhz") == pytest.approx(5.85, abs=0.01)
    assert fig(figs, "f_lo_c3_mhz") == pytest.approx(440 - 12.9 - 7, abs=0.005)
    assert fig(figs, "f_hi_c3_mhz") == pytest.approx(440 - 12.9 + 9, abs=0.005)
    assert fig(figs, "drift_mhz") < 0.02  # interpolation of 40 points a cycle
    assert not any(n.startswith("reach") or "_mid_" in n for n, _ in figs)


def test_post_tune_reach_option(tmp_path):
    write_tune(tmp_path, points=("lo", "mid", "hi"))
    p, figs = run("post_tune.py", tmp_path, "--reach", env=TUNE_ENV)
    assert p.returncode == 0, p.stderr
    assert len(figs) == 16 * 8 + 2
    assert fig(figs, "f_mid_c9_mhz") == pytest.approx(440 - 4.3 * 9, abs=0.005)
    assert fig(figs, "reach_dn_c9_mhz") == pytest.approx(7.0, abs=0.01)
    assert fig(figs, "reach_up_c9_mhz") == pytest.approx(9.0, abs=0.01)
    assert fig(figs, "cover_mhz") == pytest.approx(5.85, abs=0.01)
    # the reach bench needs its 0.9 V runs
    os.remove(tmp_path / "tune_vmid.dat")
    p, figs = run("post_tune.py", tmp_path, "--reach", env=TUNE_ENV)
    assert p.returncode != 0 and "tune_vmid.dat" in p.stderr and not figs


@pytest.mark.parametrize("runs", [((2, "lo"), (7, "hi")), ((7, "hi"), (2, "lo"))])
def test_post_tune_drift_largest_and_over_budget(tmp_path, runs):
    # a chirp of -2 MHz/us over a 70 ns window: halves ~35 ns apart, drift ~ -0.07 MHz;
    # +4 MHz/us gives ~ +0.14 MHz, over the 0.1 MHz budget: figures first, then exit 2
    small, big = runs
    slopes = {small: -2e12, big: 4e12}
    write_tune(tmp_path, slope=lambda c, p: slopes.get((c, p), 0.0))
    p, figs = run("post_tune.py", tmp_path, env=TUNE_ENV)
    assert p.returncode != 0 and "not settled" in p.stderr
    d_small = fig(figs, f"drift_{small[1]}_c{small[0]}_mhz")
    d_big = fig(figs, f"drift_{big[1]}_c{big[0]}_mhz")
    assert -0.10 < d_small < -0.05 if slopes[small] < 0 else 0.12 < d_small < 0.18
    assert 0.12 < d_big < 0.18 if slopes[big] > 0 else -0.10 < d_big < -0.05
    assert fig(figs, "drift_mhz") == pytest.approx(abs(d_big), abs=1e-6)
    assert fig(figs, "cover_mhz") == pytest.approx(5.85, abs=0.1)


def test_post_tune_gap_is_negative(tmp_path):
    # reach 1 MHz each way: gaps between bands, worst 1 - 2.15 = -1.15 MHz
    write_tune(tmp_path, dn=1.0, up=1.0)
    p, figs = run("post_tune.py", tmp_path, env=TUNE_ENV)
    assert p.returncode == 0, p.stderr
    assert fig(figs, "cover_mhz") == pytest.approx(-1.15, abs=0.01)


def test_post_tune_missing_file(tmp_path):
    write_tune(tmp_path, skip="hi")
    p, figs = run("post_tune.py", tmp_path, env=TUNE_ENV)
    assert p.returncode != 0 and not figs
    assert "tune_vhi.dat" in p.stderr


def test_post_tune_inverted_band(tmp_path):
    write_tune(tmp_path, dn=-2.0, up=-3.0)  # f_hi < f_lo on every code
    p, figs = run("post_tune.py", tmp_path, env=TUNE_ENV)
    assert p.returncode != 0
    assert "code 0" in p.stderr and "f_hi <= f_lo" in p.stderr
    assert fig(figs, "f_lo_c0_mhz") > fig(figs, "f_hi_c0_mhz")  # the band printed first
    assert not any(n == "cover_mhz" for n, _ in figs)


def test_post_tune_dead_tank(tmp_path):
    write_tune(tmp_path, amp=lambda c, p: (lambda t: np.exp(-t / 10e-9))
               if (c, p) == (4, "hi") else 1.0)
    p, _ = run("post_tune.py", tmp_path, env=TUNE_ENV)
    assert p.returncode != 0 and "not oscillating" in p.stderr
    assert "tune_vhi.dat" in p.stderr and "window 4 " in p.stderr


def test_post_tune_default_settle_and_hold(tmp_path):
    # the defaults (60 ns, 400 ns) against a record of 5 ns and 100 ns: a window holds a
    # step of the code drivers
    write_tune(tmp_path)
    p, _ = run("post_tune.py", tmp_path, env={"KAWVO_THOLD": "100e-9", "SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "inside window 0" in p.stderr
    p, _ = run("post_tune.py", tmp_path, env={"KAWVO_TSETTLE": "5e-9", "SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "inside window 3" in p.stderr


# ---------------------------------------------------------------- kvco

KVCO_MV = range(400, 1401, 100)
KVCO_ENV = {"KAWVO_TSETTLE": "5e-9", "KAWVO_THOLD": "100e-9", "SIGNOFF_VDD": "1.8"}


def write_kvco(d, bs, slope=lambda code, mv: 0.0):
    """f = 380 MHz + 13 MHz/V v + b v^2 per code; var = 0.9|b| / (13 + 1.8 b) * 100.

    One record a control value, codes 0, 8 and 15 stepped live.
    """
    codes = (0, 8, 15)
    bits = [(f"v(c{b}_drv)", [1.8 * ((c >> b) & 1) for c in codes]) for b in range(4)]
    for mv in KVCO_MV:
        v = mv / 1000.0
        freqs = [380e6 + 13e6 * v + b * 1e6 * v * v for b in bs]
        cols = stepped_cols(freqs, bits, [slope(c, mv) for c in codes], [None] * 3,
                            [STEP_HOLD] * 2, amp_diff=1.2)
        write_dat(d / f"kvco_v{mv:04d}.dat", cols)


def var(b):
    return 0.9 * abs(b) / (13 + 1.8 * b) * 100


@pytest.mark.parametrize("bs", [(4.0, 2.0, 1.0), (1.0, 2.0, 4.0), (2.0, -2.0, 1.0)])
def test_post_kvco_worst_over_codes(tmp_path, bs):
    write_kvco(tmp_path, bs)
    p, figs = run("post_kvco.py", tmp_path, env=KVCO_ENV)
    assert p.returncode == 0, p.stderr
    assert len(figs) == 3 * 11 * 2 + 3 + 2
    assert [n for n, _ in figs[-2:]] == ["var_pct", "drift_mhz"]
    v8 = 0.8
    assert fig(figs, "f_c8_v0800_mhz") == pytest.approx(380 + 13 * v8 + bs[1] * v8 ** 2, abs=0.003)
    for code, b in zip((0, 8, 15), bs):
        assert fig(figs, f"var_c{code}_pct") == pytest.approx(var(b), abs=0.3)
    assert fig(figs, "var_pct") == pytest.approx(max(var(b) for b in bs), abs=0.3)
    assert fig(figs, "drift_mhz") < 0.02  # interpolation of 40 points a cycle


@pytest.mark.parametrize("order", [(-1.0, 0.5), (0.5, -1.0)])
def test_post_kvco_drift_signs_and_largest(tmp_path, order):
    # 70 ns windows, halves ~35 ns apart: -2 MHz/us gives ~ -0.07 MHz, +1 MHz/us
    # ~ +0.035 MHz; the figure is the larger magnitude, within the budget
    s0, s15 = order
    write_kvco(tmp_path, (1.0, 1.0, 1.0),
               slope=lambda c, mv: {(0, 600): s0 * 2e12, (15, 1300): s15 * 2e12}.get((c, mv), 0.0))
    p, figs = run("post_kvco.py", tmp_path, env=KVCO_ENV)
    assert p.returncode == 0, p.stderr
    d0, d15 = fig(figs, "drift_c0_v0600_mhz"), fig(figs, "drift_c15_v1300_mhz")
    for d, s in ((d0, s0), (d15, s15)):
        assert d == pytest.approx(s * 0.07, abs=0.01)
    assert fig(figs, "drift_mhz") == pytest.approx(max(abs(d0), abs(d15)), abs=1e-6)


def test_post_kvco_drift_over_budget_fails(tmp_path):
    write_kvco(tmp_path, (1.0, 1.0, 1.0), slope=lambda c, mv: -5e12 if (c, mv) == (8, 900) else 0.0)
    p, figs = run("post_kvco.py", tmp_path, env=KVCO_ENV)
    assert p.returncode != 0 and "not settled" in p.stderr
    assert fig(figs, "drift_mhz") == pytest.approx(0.175, abs=0.015)


def test_post_kvco_missing_and_garbled(tmp_path):
    write_kvco(tmp_path, (1.0, 1.0, 1.0))
    os.remove(tmp_path / "kvco_v1400.dat")
    p, _ = run("post_kvco.py", tmp_path, env=KVCO_ENV)
    assert p.returncode != 0 and "kvco_v1400.dat" in p.stderr
    write_kvco(tmp_path, (1.0, 1.0, 1.0))
    with open(tmp_path / "kvco_v0900.dat", "a") as fh:
        fh.write(" 3e-07 0.9 x0.9 0 0 0 1.8\n")
    p, _ = run("post_kvco.py", tmp_path, env=KVCO_ENV)
    assert p.returncode != 0 and "not a number" in p.stderr


# ---------------------------------------------------------------- osc

def write_osc(d, t_end=320e-9, chirp=0.0, drop=None):
    t = uneven_time(0.0, t_end, 1 / 400e6 / 40)
    ph = 2 * np.pi * (400e6 * t + 0.5 * chirp * t * t)
    tank = 0.4 * np.sin(ph)  # per side: 0.8 V peak differential
    outp = square(t, 400e6, 0.48, 0.0, 1.8)
    outn = square(t + 1.25e-9, 400e6, 0.52, 0.05, 1.75)  # 1.7 V swing, 52%
    div4 = square(t, 100e6, 0.5, 0.0, 1.8)
    cols = [("time", t), ("v(tankp)", 0.9 + tank), ("v(tankn)", 0.9 - tank),
            ("v(outp)", outp), ("v(outn)", outn), ("v(div4)", div4)]
    cols = [c for c in cols if c[0] != drop]
    write_dat(d / "osc.dat", cols)


def test_post_osc_known(tmp_path):
    write_osc(tmp_path)
    p, figs = run("post_osc.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode == 0, p.stderr
    names = [n for n, _ in figs]
    assert names == ["fvco_mhz", "fdiv_mhz", "swing_v", "swing_v", "duty_pct", "duty_pct",
                     "div_ratio", "amp_vpk", "fvco_win_delta_mhz"]
    assert fig(figs, "fvco_mhz") == pytest.approx(400.0, abs=0.001)
    assert fig(figs, "fdiv_mhz") == pytest.approx(100.0, abs=0.001)
    sw = [v for n, v in figs if n == "swing_v"]
    du = [v for n, v in figs if n == "duty_pct"]
    assert sw == pytest.approx([1.8, 1.7], abs=0.002)  # outp then outn
    assert du == pytest.approx([48.0, 52.0], abs=0.2)
    assert fig(figs, "div_ratio") == pytest.approx(4.0, abs=1e-3)
    assert fig(figs, "amp_vpk") == pytest.approx(0.8, abs=0.004)
    assert fig(figs, "fvco_win_delta_mhz") < 0.01


def test_post_osc_vdd_option_and_missing_supply(tmp_path):
    write_osc(tmp_path)
    p, figs = run("post_osc.py", tmp_path, "--vdd", "1.8")
    assert p.returncode == 0, p.stderr
    p, figs = run("post_osc.py", tmp_path)
    assert p.returncode != 0 and "SIGNOFF_VDD" in p.stderr and not figs


def test_post_osc_drift_fails_two_windows(tmp_path):
    write_osc(tmp_path, chirp=10e6 / 1e-6)  # 10 MHz/us: windows ~1 MHz apart
    p, figs = run("post_osc.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "not settled" in p.stderr
    assert 0.5 < fig(figs, "fvco_win_delta_mhz") < 1.5


@pytest.mark.parametrize("kw, msg", [
    ({"t_end": 250e-9}, "div4"),  # 15 divided cycles after 100 ns
    ({"drop": "v(div4)"}, "no vector 'v(div4)'"),
])
def test_post_osc_unmeasurable(tmp_path, kw, msg):
    write_osc(tmp_path, **kw)
    p, figs = run("post_osc.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and msg in p.stderr and not figs


def test_post_osc_missing_file(tmp_path):
    p, _ = run("post_osc.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "osc.dat: no such file" in p.stderr


# ---------------------------------------------------------------- wake

TAU = 5e-9


def write_wake(d, t_rel=0.0, t_buf=80e-9, tau=TAU, t_end=600e-9):
    """Start-up at t_rel from a 1 mV seed to 1 V differential peak (logistic, tau).

    The outputs sit at 0 until t_rel + 30 ns, swing 0.45 V until t_rel + t_buf,
    then swing rail to rail at 50%.
    """
    t = uneven_time(t_rel - 20e-9, t_rel + t_end, 1 / 400e6 / 25)
    x = np.maximum(t - t_rel, 0.0)
    a = np.where(t >= t_rel, 1 / (1 + 999 * np.exp(-x / tau)), 0.0)
    s = 0.5 * a * np.sin(2 * np.pi * 400e6 * x)
    sq = square(x, 400e6, 0.5, 0.0, 1.8)
    small = 0.9 + (sq - 0.9) / 4
    outp = np.where(x < 30e-9, 0.0, np.where(x < t_buf, small, sq))
    outn = np.where(x < 30e-9, 0.0, np.where(x < t_buf, 1.8 - small, 1.8 - sq))
    write_dat(d / "wake.dat", [("time", t), ("v(tankp)", 0.9 + s), ("v(tankn)", 0.9 - s),
                               ("v(outp)", outp), ("v(outn)", outn)])


@pytest.mark.parametrize("t_rel", [0.0, 50e-9])
def test_post_wake_known(tmp_path, t_rel):
    write_wake(tmp_path, t_rel=t_rel)
    env = {"SIGNOFF_VDD": "1.8", "KAWVO_TREL": repr(t_rel)}
    p, figs = run("post_wake.py", tmp_path, env=env)
    assert p.returncode == 0, p.stderr
    assert [n for n, _ in figs] == ["t90_ns", "buf_ns", "t_gain_ns", "amp_gain_mv",
                                    "amp_settled_mv"]
    # t90 = tau ln(9 * 999) = 45.52 ns; settled 1 V = 1000 mV differential peak
    assert fig(figs, "t90_ns") == pytest.approx(TAU * np.log(9 * 999) * 1e9, abs=0.5)
    assert fig(figs, "amp_settled_mv") == pytest.approx(1000.0, abs=5)
    # outputs good from the cycle that starts at 80 ns
    assert 79.9 <= fig(figs, "buf_ns") <= 82.6
    # first whole half cycle peaks at 1.875 ns (e_min 1.45 mV); doubled by 5.35 ns,
    # next peak at 5.625 ns with 3.07 mV
    assert fig(figs, "t_gain_ns") == pytest.approx(5.625, abs=0.1)
    assert fig(figs, "amp_gain_mv") == pytest.approx(3.07, rel=0.03)


def test_post_wake_not_settled(tmp_path):
    write_wake(tmp_path, tau=60e-9, t_end=500e-9)  # still growing at the end
    p, figs = run("post_wake.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "not settled" in p.stderr and not figs


def test_post_wake_outputs_never_good(tmp_path):
    write_wake(tmp_path, t_buf=1e-6)  # outputs never reach full swing
    p, figs = run("post_wake.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "last cycle not ok" in p.stderr and not figs


def test_post_wake_garbled_env(tmp_path):
    write_wake(tmp_path)
    p, _ = run("post_wake.py", tmp_path, env={"SIGNOFF_VDD": "1.8", "KAWVO_TREL": "soon"})
    assert p.returncode != 0 and "KAWVO_TREL" in p.stderr


# ---------------------------------------------------------------- loop

def loop_freq():
    return np.logspace(3, 10, 7 * 100 + 1)


def two_pole(f, a0, p1, p2):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def two_pole_answer(a0, p1, p2):
    """Exact UGF (Hz) and PM (deg) of a0 / ((1 + jf/p1)(1 + jf/p2)), from |T| = 1."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fu = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fu, 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))


VFOL_VC = ("0.3", "0.9", "1.5")


def write_loop(d, vec="t", buf=(100, 1e6, 100e6), run=None, wake=None, vi=(300, 1e5, 50e6),
               skip=None, extra=()):
    """loop.dat, the six vfol_STATE_VCTRL.dat files and vi.dat of two-pole loop gains."""
    f = loop_freq()
    run = run or [(1e4, 1e3, 30e6)] * 3
    wake = wake or [(1e4, 1e3, 30e6)] * 3
    files = {"loop.dat": buf, "vi.dat": vi}
    for st, ps in (("run", run), ("wake", wake)):
        for vc, p in zip(VFOL_VC, ps):
            files[f"vfol_{st}_{vc}.dat"] = p
    for name, p in files.items():
        if name != skip:
            write_dat(d / name, [("frequency", f), (vec, two_pole(f, *p))] + list(extra))


def test_post_loop_two_pole(tmp_path):
    # hand-computed in tests/test_meas.py: UGF 78.611 MHz, PM 52.558 deg
    write_loop(tmp_path, extra=[("vdb(x)", np.ones(len(loop_freq())))])
    p, figs = run("post_loop.py", tmp_path)
    assert p.returncode == 0, p.stderr
    assert fig(figs, "pm_deg") == pytest.approx(52.558, abs=0.05)
    assert fig(figs, "ugf_mhz") == pytest.approx(78.611, rel=2e-3)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_post_loop_vvar_worst_of_each_state(tmp_path, order):
    # second pole 8, 20, 40 MHz (running) and 5, 12, 25 MHz (wake-up): the worst of
    # each state, wherever it stands, and the worse state overall
    fp = [(1e4, 1e3, 8e6), (1e4, 1e3, 20e6), (1e4, 1e3, 40e6)]
    bp = [(3e3, 1e3, 5e6), (3e3, 1e3, 12e6), (3e3, 1e3, 25e6)]
    write_loop(tmp_path, run=[fp[i] for i in order], wake=[bp[i] for i in order])
    p, figs = run("post_loop.py", tmp_path)
    assert p.returncode == 0, p.stderr
    fu_f, pm_f = two_pole_answer(*fp[0])
    fu_b, pm_b = two_pole_answer(*bp[0])
    assert pm_f < 60 and pm_b > pm_f + 10  # the running state is the worse one here
    assert [n for n, _ in figs] == ["pm_deg", "ugf_mhz", "vvar_pm_run_deg",
                                    "vvar_ugf_run_mhz", "vvar_pm_wake_deg",
                                    "vvar_ugf_wake_mhz", "vvar_pm_deg", "vi_pm_deg",
                                    "vi_ugf_mhz"]
    assert fig(figs, "vvar_pm_run_deg") == pytest.approx(pm_f, abs=0.05)
    assert fig(figs, "vvar_ugf_run_mhz") == pytest.approx(fu_f / 1e6, rel=2e-3)
    assert fig(figs, "vvar_pm_wake_deg") == pytest.approx(pm_b, abs=0.05)
    assert fig(figs, "vvar_ugf_wake_mhz") == pytest.approx(fu_b / 1e6, rel=2e-3)
    assert fig(figs, "vvar_pm_deg") == pytest.approx(pm_f, abs=0.05)


def test_post_loop_vvar_worse_state_either_way(tmp_path):
    # the wake-up state worse: vvar_pm_deg follows it
    write_loop(tmp_path, run=[(1e4, 1e3, 40e6)] * 3, wake=[(1e4, 1e3, 8e6)] * 3)
    p, figs = run("post_loop.py", tmp_path)
    assert p.returncode == 0, p.stderr
    _, pm_b = two_pole_answer(1e4, 1e3, 8e6)
    assert fig(figs, "vvar_pm_deg") == pytest.approx(pm_b, abs=0.05)
    assert fig(figs, "vvar_pm_run_deg") > pm_b + 10


def test_post_loop_vvar_missing_file(tmp_path):
    write_loop(tmp_path, skip="vfol_wake_0.9.dat")
    p, figs = run("post_loop.py", tmp_path)
    assert p.returncode != 0 and "vfol_wake_0.9.dat: no such file" in p.stderr
    assert [n for n, _ in figs] == ["pm_deg", "ugf_mhz"]  # the buffer's, printed first


def test_post_loop_vi_known_and_missing(tmp_path):
    write_loop(tmp_path, vi=(300, 1e5, 50e6))
    p, figs = run("post_loop.py", tmp_path)
    assert p.returncode == 0, p.stderr
    fu, pm = two_pole_answer(300, 1e5, 50e6)
    assert fig(figs, "vi_pm_deg") == pytest.approx(pm, abs=0.05)
    assert fig(figs, "vi_ugf_mhz") == pytest.approx(fu / 1e6, rel=2e-3)
    write_loop(tmp_path, skip="vi.dat")
    (tmp_path / "vi.dat").unlink()
    p, figs = run("post_loop.py", tmp_path)
    assert p.returncode != 0 and "vi.dat: no such file" in p.stderr
    assert not any(n.startswith("vi_") for n, _ in figs)


def test_post_loop_vvar_garbled_and_no_crossing(tmp_path):
    write_loop(tmp_path)
    (tmp_path / "vfol_run_1.5.dat").write_text(" frequency t t\n 1e3 1 0\n 2e3 x 0\n")
    p, figs = run("post_loop.py", tmp_path)
    assert p.returncode != 0 and "vfol_run_1.5.dat:3: not a number" in p.stderr
    assert not any(n.startswith("vvar") for n, _ in figs)
    write_loop(tmp_path, wake=[(1e4, 1e3, 8e6), (0.5, 1e3, 8e6), (1e4, 1e3, 8e6)])
    p, figs = run("post_loop.py", tmp_path)
    assert p.returncode != 0 and "vfol_wake_0.9.dat" in p.stderr
    assert "no unity-gain crossing" in p.stderr


def test_post_loop_vec_option_and_failures(tmp_path):
    write_loop(tmp_path, vec="lg", buf=(1000, 1e6, 1e15),
               extra=[("mg", np.ones(len(loop_freq())))])
    p, figs = run("post_loop.py", tmp_path, "--vec", "lg")
    assert p.returncode == 0, p.stderr
    assert fig(figs, "pm_deg") == pytest.approx(90.057, abs=0.05)
    p, _ = run("post_loop.py", tmp_path)  # default 't' is not there
    assert p.returncode != 0 and "no vector 't'" in p.stderr
    p, _ = run("post_loop.py", tmp_path, "--vec", "mg")
    assert p.returncode != 0 and "is real" in p.stderr


def test_post_loop_on_ngspice_file_never_crosses(tmp_path):
    # the ngspice 45 .ac case: an RC low-pass, |T| <= 1 everywhere
    with open(os.path.join(CASES, "ac_rc.dat")) as src:
        (tmp_path / "loop.dat").write_text(src.read())
    p, figs = run("post_loop.py", tmp_path, "--vec", "v(out)")
    assert p.returncode != 0 and "no unity-gain crossing" in p.stderr and not figs


# ---------------------------------------------------------------- block benches

def write_buf(d, duty_p=0.47, duty_n=0.53, t_end=300e-9, flat=None):
    t = uneven_time(0.0, t_end, 1 / 400e6 / 40)
    outp = square(t, 400e6, duty_p, 0.0, 1.8)
    outn = square(t + 1.25e-9, 400e6, duty_n, 0.05, 1.7)
    if flat:
        outn = np.full_like(t, 0.9)
    write_dat(d / "buf.dat", [("time", t), ("v(outp)", outp), ("v(outn)", outn)])


@pytest.mark.parametrize("dp, dn", [(0.47, 0.53), (0.53, 0.47)])
def test_post_block_buf_known(tmp_path, dp, dn):
    write_buf(tmp_path, dp, dn)
    p, figs = run("post_block.py", tmp_path, "buf", env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode == 0, p.stderr
    assert [n for n, _ in figs] == ["swing_v", "swing_v", "duty_pct", "duty_pct", "fout_mhz"]
    assert [v for n, v in figs if n == "swing_v"] == pytest.approx([1.8, 1.65], abs=0.002)
    assert [v for n, v in figs if n == "duty_pct"] == pytest.approx([100 * dp, 100 * dn], abs=0.2)
    assert fig(figs, "fout_mhz") == pytest.approx(400.0, abs=0.1)


def test_post_block_buf_dead_output_fails(tmp_path):
    write_buf(tmp_path, flat=True)
    p, figs = run("post_block.py", tmp_path, "buf", env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "no whole period" in p.stderr and not figs


def test_post_block_buf_missing_and_no_supply(tmp_path):
    p, figs = run("post_block.py", tmp_path, "buf", env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "buf.dat: no such file" in p.stderr and not figs
    write_buf(tmp_path)
    p, figs = run("post_block.py", tmp_path, "buf")
    assert p.returncode != 0 and "SIGNOFF_VDD" in p.stderr and not figs


def write_div(d, f_div=120e6, t_end=400e-9, drop=None):
    t = uneven_time(0.0, t_end, 1 / 480e6 / 40)
    cols = [("time", t), ("v(clk)", square(t, 480e6, 0.5)), ("v(div4)", square(t, f_div, 0.5))]
    write_dat(d / "div.dat", [c for c in cols if c[0] != drop])


@pytest.mark.parametrize("f_div, ratio", [(120e6, 4.0), (240e6, 2.0), (118e6, 480 / 118)])
def test_post_block_div_ratio(tmp_path, f_div, ratio):
    write_div(tmp_path, f_div)
    p, figs = run("post_block.py", tmp_path, "div", env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode == 0, p.stderr
    assert fig(figs, "fclk_mhz") == pytest.approx(480.0, abs=0.01)
    assert fig(figs, "fdiv_mhz") == pytest.approx(f_div / 1e6, abs=0.01)
    assert fig(figs, "div_ratio") == pytest.approx(ratio, abs=1e-3)


@pytest.mark.parametrize("kw, msg", [
    ({"t_end": 300e-9}, "div4: 16 whole cycles"),  # 150 ns after the 150 ns settling time
    ({"drop": "v(div4)"}, "no vector 'v(div4)'"),
    ({"drop": "v(clk)"}, "no vector 'v(clk)'"),
])
def test_post_block_div_unmeasurable(tmp_path, kw, msg):
    write_div(tmp_path, **kw)
    p, figs = run("post_block.py", tmp_path, "div", env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and msg in p.stderr and not figs

# ---------------------------------------------------------------- wakef and codestep

DT_CARRIER = 125e-12  # 20 points a cycle: crossings good to about 0.01 MHz a window
TOL = 0.012e6


def carrier(t, f_of_t, amp=1.0):
    """v(tankp), v(tankn) of a carrier whose frequency follows f_of_t (phase integrated)."""
    f = f_of_t(t)
    ph = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    s = 0.5 * amp * np.sin(ph)
    return 0.9 + s, 0.9 - s


WAKEF_SEG = 3.5e-6


def write_wakef(d, errors, byp_us, pulses=(20e-9, 300e-9, 1e-6), tail_slope=0.0,
                tune_offset=0.0):
    """Release at 2 ns, then pd pulses; after release i the carrier stands errors[i] Hz
    off 400 MHz for 1.5 us (plus tune_offset over 0.7-0.9 us after the first), and byp
    stays high for byp_us[i] us; tail_slope (Hz/s) ramps the carrier over the record's
    last microsecond.
    """
    rel = [2e-9]
    starts = []
    for w in pulses:
        starts.append(rel[-1] + WAKEF_SEG)
        rel.append(starts[-1] + w)
    t_end = rel[-1] + WAKEF_SEG
    t = uneven_time(0.0, t_end, DT_CARRIER)
    pd = (t < rel[0]).astype(float)
    for s, r in zip(starts, rel[1:]):
        pd[(t >= s) & (t < r)] = 1.0
    byp = pd.copy()
    f = np.full_like(t, 400e6)
    f[(t >= rel[0] + 0.7e-6) & (t < rel[0] + 0.9e-6)] += tune_offset
    for r, e, b in zip(rel, errors, byp_us):
        f[(t >= r) & (t < r + 1.5e-6)] += e
        byp[(t >= r) & (t < r + b * 1e-6)] = 1.0
    f += tail_slope * np.maximum(t - (t_end - 1e-6), 0.0)
    tp, tn = carrier(t, lambda _: f)
    amp = np.where(pd > 0.5, 0.0, 1.0)
    tp, tn = 0.9 + (tp - 0.9) * amp, 0.9 + (tn - 0.9) * amp
    write_dat(d / "wakef.dat", [("time", t), ("v(tankp)", tp), ("v(tankn)", tn),
                                ("v(pd)", 1.8 * pd), ("v(xdut.xbias.byp)", 1.8 * byp)])
    return rel


@pytest.mark.parametrize("errors, want", [((0.1e6, -0.3e6, 0.2e6, 0.15e6), 0.3),
                                          ((-0.35e6, 0.3e6, 0.2e6, -0.1e6), 0.35)])
def test_post_wakef_known(tmp_path, errors, want):
    write_wakef(tmp_path, errors, (3.0, 2.5, 2.8, 3.2), tune_offset=-0.5e6)
    p, figs = run("post_wakef.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode == 0, p.stderr
    assert fig(figs, "ferr_mhz") == pytest.approx(want, abs=TOL / 1e6)
    for name, e in zip(("wake", "pulse1", "pulse2", "pulse3"), errors):
        assert fig(figs, f"ferr_{name}_mhz") == pytest.approx(abs(e) / 1e6, abs=TOL / 1e6)
        assert 1.0 <= fig(figs, f"ferr_{name}_at_us") <= 1.5
    assert fig(figs, "pulse1_ns") == pytest.approx(20, abs=0.5)
    assert fig(figs, "pulse2_ns") == pytest.approx(300, abs=0.5)
    assert fig(figs, "pulse3_ns") == pytest.approx(1000, abs=0.5)
    assert fig(figs, "byp_pulse1_us") == pytest.approx(2.5, abs=0.002)
    assert fig(figs, "byp_us_min") == pytest.approx(2.5, abs=0.002)
    assert fig(figs, "f_settled_mhz") == pytest.approx(400.0, abs=0.005)
    assert fig(figs, "settle_drift_mhz") < 0.02
    # the first case's error plus the offset over the tune window
    assert fig(figs, "tune_window_mhz") == pytest.approx((errors[0] - 0.5e6) / 1e6, abs=TOL / 1e6)


@pytest.mark.parametrize("err, offset", [(0.12e6, -0.3e6), (-0.2e6, 0.4e6)])
def test_post_wakef_one_release(tmp_path, err, offset):
    # the running bench: one release, no pulses
    write_wakef(tmp_path, (err,), (2.0,), pulses=(), tune_offset=offset)
    p, figs = run("post_wakef.py", tmp_path, "--releases", "1", env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode == 0, p.stderr
    assert fig(figs, "ferr_mhz") == pytest.approx(abs(err) / 1e6, abs=TOL / 1e6)
    assert fig(figs, "tune_window_mhz") == pytest.approx((err + offset) / 1e6, abs=TOL / 1e6)
    assert fig(figs, "byp_wake_us") == pytest.approx(2.0, abs=0.002)
    assert not any(n.startswith("pulse") for n, _ in figs)


def test_post_wakef_releases_differ(tmp_path):
    # four releases read as one: fails
    write_wakef(tmp_path, (0.0,) * 4, (3.0,) * 4)
    p, figs = run("post_wakef.py", tmp_path, "--releases", "1", env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "releases" in p.stderr and not figs


def test_post_wakef_not_settled(tmp_path):
    # 0.05 MHz over the last microsecond
    write_wakef(tmp_path, (0.0,) * 4, (3.0,) * 4, tail_slope=0.05e6 / 1e-6)
    p, figs = run("post_wakef.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "not settled" in p.stderr and not figs


def test_post_wakef_missing_pulse_and_file(tmp_path):
    write_wakef(tmp_path, (0.0,) * 3, (3.0,) * 3, pulses=(20e-9, 300e-9))
    p, figs = run("post_wakef.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "3 releases" in p.stderr and not figs
    os.remove(tmp_path / "wakef.dat")
    p, figs = run("post_wakef.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "no such file" in p.stderr and not figs


def test_post_wakef_bypass_never_opens(tmp_path):
    write_wakef(tmp_path, (0.0,) * 4, (3.0, 3.0, 3.0, 10.0))
    p, figs = run("post_wakef.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "still asserted" in p.stderr


CODESTEP_CODES = (8, 7, 8, 4, 6, 2)
CODESTEP_FIRST = 0.5e-6
CODESTEP_SEG = 1.2e-6
CODESTEP_SETTLED = (392e6, 396e6, 392e6, 411e6, 403e6, 419e6)


def write_codestep(d, recoveries, codes=CODESTEP_CODES, seg=CODESTEP_SEG, early=None,
                   creep=0.0):
    """Codes held in turn from CODESTEP_FIRST, seg apiece; after step i the carrier is
    CODESTEP_SETTLED[i + 1] + a exp(-(t - t_step) / tau), (a, tau) = recoveries[i], plus
    early[i] (a second (a, tau), if given) and creep (Hz/s) over the whole record."""
    steps = CODESTEP_FIRST + seg * np.arange(len(codes) - 1)
    t_end = steps[-1] + seg
    t = uneven_time(0.0, t_end, DT_CARRIER)
    f = np.full_like(t, CODESTEP_SETTLED[0])
    for k, (ts, fs, (a, tau)) in enumerate(zip(steps, CODESTEP_SETTLED[1:], recoveries)):
        after = t >= ts
        f[after] = fs + a * np.exp(-(t[after] - ts) / tau)
        if early and early[k]:
            f[after] += early[k][0] * np.exp(-(t[after] - ts) / early[k][1])
    f += creep * t
    tp, tn = carrier(t, lambda _: f)
    code_t = np.full(len(t), codes[0])
    for ts, c in zip(steps, codes[1:]):
        code_t[t >= ts] = c
    bits = [(f"v(code{b})", 1.8 * ((code_t >> b) & 1)) for b in range(4)]
    write_dat(d / "codestep.dat", [("time", t), ("v(tankp)", tp), ("v(tankn)", tn)] + bits)


def error_400ns(a, tau, f):
    """The recovery a exp(-t / tau) averaged over the 40-cycle window from 400 ns."""
    width = 40 / f
    return abs(a) * tau / width * np.exp(-400e-9 / tau) * (1 - np.exp(-width / tau))


# (a, tau) a step, errors 400 ns after the step in kHz in the comments; the row's worst
# first and second, the search's worst first and last, above and below the row's
CODESTEP_CASES = [
    [(-0.6e6, 300e-9), (1.2e6, 150e-9), (0.4e6, 200e-9), (-0.8e6, 200e-9), (1.5e6, 300e-9)],
    [(1.2e6, 150e-9), (-0.6e6, 300e-9), (0.5e6, 250e-9), (0.4e6, 200e-9), (-2.0e6, 120e-9)],
]  # 135, 61, 43, 85, 336; 61, 135, 83, 43, 48


@pytest.mark.parametrize("recoveries", CODESTEP_CASES)
def test_post_codestep_known(tmp_path, recoveries):
    write_codestep(tmp_path, recoveries)
    p, figs = run("post_codestep.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode == 0, p.stderr
    errors = [error_400ns(a, tau, fs) for (a, tau), fs in zip(recoveries, CODESTEP_SETTLED[1:])]
    for i, ((a, tau), fs, err, code) in enumerate(
            zip(recoveries, CODESTEP_SETTLED[1:], errors, CODESTEP_CODES[1:]), start=1):
        assert fig(figs, f"step{i}_code") == code
        assert fig(figs, f"f_settled{i}_mhz") == pytest.approx(fs / 1e6, abs=0.003)
        assert fig(figs, f"tau{i}_ns") == pytest.approx(tau * 1e9, rel=0.1)   # 2 kHz of window noise
        assert fig(figs, f"ferr_step{i}_mhz") == pytest.approx(err / 1e6, abs=TOL / 1e6)
        f_step = fs + np.sign(a) * err
        assert fig(figs, f"f_step{i}_mhz") == pytest.approx(f_step / 1e6, abs=TOL / 1e6)
        assert 0 <= fig(figs, f"fit_rms{i}_mhz") < 0.005
    assert fig(figs, "ferr_mhz") == pytest.approx(max(errors[:2]) / 1e6, abs=TOL / 1e6)
    assert fig(figs, "ferr_search_mhz") == pytest.approx(max(errors[2:]) / 1e6, abs=TOL / 1e6)


def test_post_codestep_fit_start_by_kind_of_step(tmp_path):
    # bit-off steps carry a fast opposite recovery that is gone by 300 ns; the bits-on step
    # (0100 to 0110) recovers with 60 ns alone, under a 3 kHz/us creep that no exponential
    # fitted from 300 ns resolves
    recoveries = [(-0.3e6, 300e-9), (-0.4e6, 250e-9), (-0.3e6, 300e-9), (0.8e6, 60e-9),
                  (-0.2e6, 200e-9)]
    fast = (1.0e6, 40e-9)
    write_codestep(tmp_path, recoveries, early=[fast, fast, fast, None, fast], creep=3e9)
    p, figs = run("post_codestep.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode == 0, p.stderr
    for i, (a, tau) in enumerate(recoveries, start=1):
        assert fig(figs, f"tau{i}_ns") == pytest.approx(tau * 1e9, rel=0.15)
    errors = [error_400ns(a, tau, fs) for (a, tau), fs in zip(recoveries, CODESTEP_SETTLED[1:])]
    assert fig(figs, "ferr_mhz") == pytest.approx(max(errors[:2]) / 1e6, abs=TOL / 1e6)
    assert fig(figs, "ferr_search_mhz") == pytest.approx(max(errors[2:]) / 1e6, abs=TOL / 1e6)


def test_post_codestep_segment_too_short(tmp_path):
    # 450 ns on the fourth step: three of it do not fit in 1.2 us
    recoveries = list(CODESTEP_CASES[0])
    recoveries[3] = (0.5e6, 450e-9)
    write_codestep(tmp_path, recoveries)
    p, figs = run("post_codestep.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "too short" in p.stderr and not figs


def test_post_codestep_wrong_codes_and_missing_file(tmp_path):
    write_codestep(tmp_path, CODESTEP_CASES[0], codes=(8, 7, 8, 4, 5, 2))
    p, figs = run("post_codestep.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "codes [8, 7, 8, 4, 5, 2]" in p.stderr and not figs
    write_codestep(tmp_path, CODESTEP_CASES[0][:3], codes=(8, 7, 8, 4))
    p, figs = run("post_codestep.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "expected [8, 7, 8, 4, 6, 2]" in p.stderr and not figs
    os.remove(tmp_path / "codestep.dat")
    p, figs = run("post_codestep.py", tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert p.returncode != 0 and "no such file" in p.stderr
