# ----------------------------------------------------------------------------
# test_model_fit.py: known answers for model/fit.py
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
import fit  # noqa: E402


# bank: C = 6 pF + bits x (0.2, 0.4, 0.8, 1.6 pF), bit 3 taken as unequal on purpose
CB = [0.2e-12, 0.4e-12, 0.8e-12, 1.7e-12]


def bank(code):
    return 6e-12 + sum(CB[k] for k in range(4) if (code >> k) & 1)


def test_binary_deviation_known():
    # bit 3 is 1.7 against 2 x 0.8: 6.25 % off; the others are binary
    assert fit.binary_deviation(CB) == pytest.approx(6.25, abs=1e-9)
    assert fit.binary_deviation([1.0, 2.0, 4.0, 8.0]) == pytest.approx(0.0, abs=1e-12)


def test_binary_deviation_half_lsb():
    # an LSB of half size doubles the first ratio: 100 %, whichever bit is off
    assert fit.binary_deviation([0.1, 0.4, 0.8, 1.6]) == pytest.approx(100.0)
    assert fit.binary_deviation([0.2, 0.4, 0.8, 0.8]) == pytest.approx(50.0)


def test_binary_deviation_worst_in_both_orders():
    # a low ratio and a high ratio of unequal size: the larger wins wherever it sits
    assert fit.binary_deviation([1.0, 1.8, 3.6, 7.92]) == pytest.approx(10.0)
    assert fit.binary_deviation([1.0, 2.2, 4.4, 7.92]) == pytest.approx(10.0)
    assert fit.binary_deviation([1.0, 2.04, 4.08, 7.34]) == pytest.approx(10.049, abs=1e-3)


@pytest.mark.parametrize("cb", [[], [1.0], [1.0, -2.0], [1.0, 0.0, 4.0], [1.0, float("nan")]])
def test_binary_deviation_refuses(cb):
    with pytest.raises(fit.FitError):
        fit.binary_deviation(cb)


def test_reach_margin_known():
    # 20 nH: 6.3326 pF puts code 0 at 447.2 MHz; 3.2 pF more puts code 15 at 364.6 MHz
    l, cfix, cb = 20e-9, 6.3326e-12, [0.2e-12, 0.4e-12, 0.8e-12, 1.8e-12]
    m, f_top, f_bottom = fit.reach_margin(l, cfix, cb, 400e6)
    assert f_top == pytest.approx(1 / (2 * math.pi * math.sqrt(l * cfix)))
    assert f_bottom == pytest.approx(1 / (2 * math.pi * math.sqrt(l * (cfix + 3.2e-12))))
    assert m == pytest.approx(min(f_top, 800e6 - f_bottom) - 400e6)
    assert m == pytest.approx(400e6 - f_bottom)


def test_reach_margin_either_side():
    # the nearer end sets the margin, top or bottom; outside the span it is negative
    l, cb = 20e-9, [0.2e-12, 0.4e-12, 0.8e-12, 1.6e-12]
    m_top, f_top, _ = fit.reach_margin(l, 7.6e-12, cb, 400e6)
    assert m_top == pytest.approx(f_top - 400e6) and 0 < m_top < 20e6
    m_bottom, _, f_bottom = fit.reach_margin(l, 6.0e-12, [c / 4 for c in cb], 400e6)
    assert m_bottom == pytest.approx(400e6 - f_bottom) and m_bottom < 0


@pytest.mark.parametrize("args", [(0, 6e-12, [1e-13], 4e8), (2e-8, -1e-12, [1e-13], 4e8),
                                  (2e-8, 6e-12, [1e-13, 0], 4e8), (2e-8, 6e-12, [], 4e8),
                                  (2e-8, 6e-12, [float("nan")], 4e8)])
def test_reach_margin_refuses(args):
    with pytest.raises(fit.FitError):
        fit.reach_margin(*args)


def test_bank_weights_known():
    codes = list(range(16))
    cfix, cb, res = fit.bank_weights(codes, [bank(c) for c in codes])
    assert cfix == pytest.approx(6e-12, rel=1e-9)
    assert cb == pytest.approx(CB, rel=1e-9)
    assert res < 1e-20


def test_bank_weights_bit_order():
    # the MSB weight belongs to bit 3, not bit 0
    codes = list(range(16))
    _, cb, _ = fit.bank_weights(codes, [bank(c) for c in codes])
    assert cb[3] > cb[0] * 4


@pytest.mark.parametrize("codes", [[0, 1, 2], [0, 1, 2, 3, 16], []])
def test_bank_weights_refuses(codes):
    with pytest.raises(fit.FitError):
        fit.bank_weights(codes, [1e-12] * len(codes))


def test_varactor_cubic_known():
    v = np.linspace(0.3, 1.5, 13)
    d = v - 0.9
    c = 8e-12 - 0.3e-12 * d + 0.05e-12 * d * d + 0.02e-12 * d ** 3
    cv1, cv2, cv3, c0, res = fit.varactor_cubic(v, c, 0.9)
    assert (cv1, cv2, cv3, c0) == pytest.approx((-0.3e-12, 0.05e-12, 0.02e-12, 8e-12),
                                                rel=1e-6)


def test_varactor_cubic_refuses_nan():
    v = np.linspace(0.3, 1.5, 13)
    c = np.full(13, 8e-12)
    c[4] = np.nan
    with pytest.raises(fit.FitError):
        fit.varactor_cubic(v, c)


def test_tanh_fit_known():
    v = np.arange(-1.2, 1.2001, 0.05)
    i = 0.3e-3 * v - 0.6e-3 * np.tanh(v / 0.15)
    g, isat, vlim, rms = fit.tanh_fit(v, i)
    assert g == pytest.approx(0.3e-3, rel=1e-3)
    assert isat == pytest.approx(0.6e-3, rel=1e-3)
    assert vlim == pytest.approx(0.15, rel=1e-3)


def test_tanh_fit_refuses_positive_resistance():
    # a plain resistor (the sign of a negative conductance swapped) is no pair
    v = np.arange(-1.2, 1.2001, 0.05)
    with pytest.raises(fit.FitError):
        fit.tanh_fit(v, 1e-3 * np.tanh(v / 0.15))


def test_tanh_fit_refuses_one_side():
    v = np.arange(0.05, 1.2, 0.05)
    with pytest.raises(fit.FitError):
        fit.tanh_fit(v, -np.tanh(v))


def test_tanh_fundamental_limits():
    # small amplitude: the slope 1/vlim; large amplitude: a square wave, 4/(pi A)
    assert fit.tanh_fundamental(1e-4, 0.1) == pytest.approx(10.0, rel=1e-4)
    assert fit.tanh_fundamental(100.0, 0.01) == pytest.approx(4 / (math.pi * 100), rel=1e-3)


def test_conductances_round_trip():
    gl, isat, vlim = 0.8e-3, 1.8e-3, 0.137
    amps = [0.8, 1.2]
    gs = [gl - isat * fit.tanh_fundamental(a, vlim) for a in amps]
    assert fit.conductances(amps, gs, vlim) == pytest.approx((gl, isat), rel=1e-9)
    # the same runs listed in the other order
    assert fit.conductances(amps[::-1], gs[::-1], vlim) == pytest.approx((gl, isat),
                                                                         rel=1e-9)


def test_conductances_refuses_growth():
    # conductance more negative at the larger amplitude: no compression
    with pytest.raises(fit.FitError):
        fit.conductances([0.8, 1.2], [-1.0e-3, -2.0e-3], 0.137)


def driven(f, amp, g, c, phase=0.3, fs=200e9, cycles=30):
    t = np.arange(int(cycles / f * fs)) / fs
    w = 2 * math.pi * f
    v = amp * np.sin(w * t + phase)
    i = g * v + c * amp * w * np.cos(w * t + phase)
    return t, v, i


def test_fundamental_known():
    t, v, i = driven(400e6, 1.1, -1.3e-3, 8.2e-12)
    vp, y = fit.fundamental(t, v, i, 400e6, 5e-9, 20)
    assert abs(vp) == pytest.approx(1.1, rel=1e-4)
    assert y.real == pytest.approx(-1.3e-3, rel=1e-3)
    assert y.imag / (2 * math.pi * 400e6) == pytest.approx(8.2e-12, rel=1e-4)


def test_fundamental_inductive_sign():
    # a current lagging the voltage is inductive: negative susceptance
    t, v, i = driven(400e6, 1.0, 0.0, -8.2e-12)
    _, y = fit.fundamental(t, v, i, 400e6, 5e-9, 20)
    assert y.imag < 0


def test_fundamental_refuses_window_outside():
    t, v, i = driven(400e6, 1.0, 0.0, 8e-12)
    with pytest.raises(fit.FitError):
        fit.fundamental(t, v, i, 400e6, 60e-9, 20)


def test_window_capacitance_known():
    t, v, i = driven(400e6, 1.1, -1.3e-3, 8.2e-12, cycles=60)
    a, g, c, dc = fit.window_capacitance(t, v, i, 400e6, 140e-9, 40)
    assert a == pytest.approx(1.1, rel=1e-4)
    assert g == pytest.approx(-1.3e-3, rel=1e-3)
    assert c == pytest.approx(8.2e-12, rel=1e-4)
    assert abs(dc) < 1e-16


@pytest.mark.parametrize("c1, c2", [(8.2e-12, 8.1e-12), (8.1e-12, 8.2e-12)])
def test_window_capacitance_moving(c1, c2):
    # C steps at the window's middle: C is the mean, dC the step with its sign
    f = 400e6
    ta, va, ia = driven(f, 1.0, 0.0, c1, phase=0.0, cycles=40)
    tb, vb, ib = driven(f, 1.0, 0.0, c2, phase=0.0, cycles=40)
    half = ta < 20 / f
    t = ta
    i = np.where(half, ia, ib)
    v = np.where(half, va, vb)
    a, g, c, dc = fit.window_capacitance(t, v, i, f, 39 / f, 38)
    assert c == pytest.approx(0.5 * (c1 + c2), rel=2e-3)
    assert dc == pytest.approx(c2 - c1, rel=0.05)


@pytest.mark.parametrize("cycles", [3, 5, 0])
def test_window_capacitance_refuses_odd(cycles):
    t, v, i = driven(400e6, 1.0, 0.0, 8e-12)
    with pytest.raises(fit.FitError):
        fit.window_capacitance(t, v, i, 400e6, 20e-9, cycles)


def test_running_amplitude_both_orders():
    a, k = fit.running_amplitude([0.8, 1.2], [-2.0e-3, -1.0e-3], -1.326e-3)
    assert a == pytest.approx(0.8 + 0.4 * 0.674, rel=1e-9)
    b, _ = fit.running_amplitude([1.2, 0.8], [-1.0e-3, -2.0e-3], -1.326e-3)
    assert b == pytest.approx(a, rel=1e-12)


def test_running_amplitude_refuses_far():
    with pytest.raises(fit.FitError):
        fit.running_amplitude([0.8, 1.2], [-2.0e-3, -1.9e-3], -0.5e-3)


def test_spice_value():
    assert fit.spice_value("20n") == pytest.approx(20e-9)
    assert fit.spice_value("754") == 754.0
    assert fit.spice_value("1meg") == pytest.approx(1e6)
    assert fit.spice_value("2.5k") == pytest.approx(2500.0)
    with pytest.raises(fit.FitError):
        fit.spice_value("{lval}")


def test_coil_values():
    text = ".subckt coil p n\nlc p n 20n\nrc p n 754\n.ends coil\n"
    l, g = fit.coil_values(text)
    assert l == pytest.approx(20e-9)
    assert g == pytest.approx(1 / 754)


def test_coil_values_refuses_missing_r():
    with pytest.raises(fit.FitError):
        fit.coil_values(".subckt coil p n\nlc p n 20n\n.ends coil\n")


# ---------------------------------------------------------------- the records' reader

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "scripts"))


def params_text(drop=None):
    keys = dict(l=2e-08, gc=0.00132626, cfix=6.6e-12, cb0=2.1e-13, cb1=4.3e-13, cb2=8.6e-13,
                cb3=1.72e-12, vref=0.9, cv1=-9.8e-13, cv2=-6.9e-14, cv3=3.1e-13,
                dcls=-1.3e-13, gl=8e-4, isat=1.77e-3, vlim=0.137)
    keys.pop(drop, None)
    return ("* model/kawvo_vco.va parameters\n" + " ".join(f"{k}={v:g}" for k, v in keys.items())
            + "\nvdd=1.71\n")


def test_read_params_known(tmp_path):
    import model_records as mr
    f = tmp_path / "kawvo_vco.params"
    f.write_text(params_text())
    p = mr.read_params(str(f))
    assert p["vdd"] == 1.71
    assert p["cb3"] == pytest.approx(1.72e-12)
    assert p["isat"] == pytest.approx(1.77e-3)


@pytest.mark.parametrize("text", [params_text(drop="vlim"), "l=2e-8 gc\n", ""])
def test_read_params_refuses(tmp_path, text):
    import kawvo_meas as km
    import model_records as mr
    f = tmp_path / "kawvo_vco.params"
    f.write_text(text)
    with pytest.raises(km.MeasError):
        mr.read_params(str(f))


def test_read_params_missing(tmp_path):
    import kawvo_meas as km
    import model_records as mr
    with pytest.raises(km.MeasError):
        mr.read_params(str(tmp_path / "none.params"))


# ---------------------------------------------------------------- the bench's log lines

def test_tagged_known():
    import model_bench as mb
    log = "Doing analysis\nacfit 8 0.9 -0.00626 0.0209\nnoise\nacfit 0 0.3 -0.006 0.0166\n"
    rows = mb.tagged(log, "acfit", 2, 4)
    assert rows[0] == [8.0, 0.9, -0.00626, 0.0209]
    assert rows[1][1] == 0.3


@pytest.mark.parametrize("log", ["acfit 8 0.9 -0.006\n",               # a field short
                                 "acfit 8 0.9 -0.006 nan\n",           # not finite
                                 "acfit 8 0.9 -0.006 0.02 x\n",        # garbled
                                 "acfit 8 0.9 -0.006 0.02\n" * 2,      # one too many
                                 ""])                                   # none
def test_tagged_refuses(log):
    import kawvo_meas as km
    import model_bench as mb
    with pytest.raises(km.MeasError):
        mb.tagged(log, "acfit", 1, 4)
