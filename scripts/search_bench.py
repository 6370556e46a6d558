#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# search_bench.py: band search on the transistor macro, through d_cosim
# ----------------------------------------------------------------------------
"""The search bench (signoff command bench; row search_band)."""
import argparse
import glob
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402

ROOT = os.getcwd()
F0 = 400e6
# logic: reset released at 20 ns, before the first clock edge (50 ns); its pd/reset
# event clears by the edge at 550 ns, so a start raised at 600 ns is taken at 650 ns
T_RST = 20e-9
T_START = 600e-9
# cap: busy at 0.85 us, 6 windows of at most 25 cycles: done by 15.95 us; the run
# stops when done rises
T_END = 16.5e-6
# band runs: settled window 750-820 ns at 50 ps (as the tune bench, review R16)
T_BAND = 820e-9
T_BAND_SETTLE = 750e-9
DRIFT_MAX_HZ = 0.1e6
# trial counts: 16 reference cycles of 10 MHz a window (win0 and win1 tied low), div4
F_REF = 10e6
WINDOW_REF_CYCLES = 16
# settled run: woken at code 0 as the search is, each trial's code held in turn from
# T_SETTLE_FIRST (after the bypass) for T_SETTLE_HOLD, and read over the hold's last
# SETTLE_SPAN (from 1.5 us, over three of the slowest time constant codestep fitted at
# tt), within SETTLE_DRIFT_MAX_HZ peak to peak. A one-LSB step's recovery is over before
# any fit could start, so the codestep bench's exponential cannot read it.
T_SETTLE_FIRST = 1e-6
T_SETTLE_HOLD = 2e-6
SETTLE_SPAN = 0.5e-6
SETTLE_WINDOW_STEP = 0.1e-6
SETTLE_DRIFT_MAX_HZ = 0.02e6
RELTOL_ENV = "KAWVO_RELTOL"


env = km.require_env


def common(vdd, code_lines):
    """The bench around the macro, as in the plain decks (benches/fixture.spice)."""
    return f""".include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/kawvo.spice
.include {ROOT}/benches/coil.spice
.include {ROOT}/benches/fixture.spice
xcoil tankp tankn coil
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
{code_lines}
"""


def run(deck_name, text):
    km.run_ngspice(deck_name, text)


def reltol_option():
    """The search deck's .option line for $KAWVO_RELTOL; empty when it is unset."""
    raw = os.environ.get(RELTOL_ENV, "").strip()
    if not raw:
        return ""
    reltol = km.env_float(RELTOL_ENV, None)
    if not 0 < reltol < 1:
        raise km.MeasError(f"${RELTOL_ENV} = '{raw}' is not a tolerance between 0 and 1")
    return f".option reltol={raw} trtol=700\n"


def search(vdd):
    deck = "Kawvo search bench: kawvo_cal in d_cosim on the transistor macro\n"
    deck += common(vdd, "")
    deck += f""".include {ROOT}/benches/cosim/kawvo_cal.inc
* pd for the macro and the logic: high, released at 2 ns through the fixture's driver
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 0.9
* the logic drives the code pins through its own output resistance (kawvo_cal_dc)
rc0 c0_drv 0 1g
rc1 c1_drv 0 1g
rc2 c2_drv 0 1g
rc3 c3_drv 0 1g
* reference clock 10 MHz, 100 ps edges through 1 kOhm; reset; start; window 16
vclk clk_s 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk clk_s clk_ref 1k
vrst rst_s 0 pwl(0 0 {T_RST * 1e9:g}n 0 {T_RST * 1e9 + 0.1:g}n {vdd})
rrst rst_s rst_n 1k
vcs cs_s 0 pwl(0 0 {T_START * 1e9:g}n 0 {T_START * 1e9 + 0.1:g}n {vdd} {T_START * 1e9 + 500:g}n {vdd} {T_START * 1e9 + 500.1:g}n 0)
rcs cs_s cal_start 1k
rw0 win0 0 1k
rw1 win1 0 1k
* the fixture's code nodes code0..3 are the macro's pins: the logic drives them
xcal vdd 0 clk_ref rst_n pd cal_start div4 win0 win1
+ lc0 lc1 lc2 lc3 busy done error kawvo_cal_dc vhi={vdd}
rl0 lc0 code0 1
rl1 lc1 code1 1
rl2 lc2 code2 1
rl3 lc3 code3 1
{reltol_option()}.control
set num_threads=1
save v(div4) v(code0) v(code1) v(code2) v(code3) v(busy) v(done) v(error)
* end soon after done: the run stops when done rises
stop when v(done) > {vdd / 2}
tran 50p {T_END}
set wr_singlescale
set wr_vecnames
wrdata search.dat v(div4) v(code0) v(code1) v(code2) v(code3) v(busy) v(done) v(error)
.endc
.end
"""
    # The fixture drives code0..3 from c*_drv through 1 kOhm; those drivers are tied off
    # with 1 GOhm above, so the logic's outputs (1 kOhm, then 1 Ohm) set the pins.
    run("search.sp", deck)
    d = km.read_wrdata(os.path.join(env("SIGNOFF_DIR"), "search.dat"))
    t = d[next(iter(d))]
    lvl = vdd / 2
    bits = [km.vector(d, f"v(code{i})", "search.dat") > lvl for i in range(4)]
    code_t = sum(b.astype(int) << i for i, b in enumerate(bits))
    done = km.vector(d, "v(done)", "search.dat")[-1] > lvl
    err = km.vector(d, "v(error)", "search.dat")[-1] > lvl
    code = int(code_t[-1])
    div4 = km.vector(d, "v(div4)", "search.dat")
    edges = km.crossings(t, div4, lvl, "rise")
    trials = trial_frequencies(t, code_t, edges, t_start=T_START)
    return code, done, err, trials, median_step(t, T_START)


def trial_frequencies(t, code_t, edges, t_start, t_skip=0.3e-6, min_edges=21):
    """The VCO frequency on each code the logic held after t_start.

    code_t is the code at each time point t; edges are the rising crossings of div4.
    Each interval of constant code, less its first t_skip (settling), with at least
    min_edges edges gives (code, 4 x the div4 frequency over its whole cycles), in the
    order the codes were held. Shorter intervals are left out.
    """
    t = np.asarray(t, float)
    code_t = np.asarray(code_t)
    edges = np.asarray(edges, float)
    if len(t) != len(code_t) or len(t) < 2:
        raise km.MeasError("trial_frequencies: time and code differ in length")
    i0 = int(np.searchsorted(t, t_start))
    change = np.flatnonzero(np.diff(code_t[i0:]) != 0) + i0 + 1
    bounds = [i0] + [int(c) for c in change] + [len(t) - 1]
    out = []
    for a, b in zip(bounds[:-1], bounds[1:]):
        e = edges[(edges > t[a] + t_skip) & (edges < t[b])]
        if len(e) >= min_edges:
            out.append((int(code_t[a]), 4 * (len(e) - 1) / (e[-1] - e[0])))
    return out


def median_step(t, t_from):
    """The solver's median time step after t_from (wrdata keeps every time point)."""
    t = np.asarray(t, float)
    steps = np.diff(t[t >= t_from])
    if len(steps) < 2 or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise km.MeasError(f"no increasing time points after t = {t_from:g} s")
    return float(np.median(steps))


def window_count(f):
    """The count a carrier f gives the logic over one window (div4 cycles)."""
    return f / 4 * WINDOW_REF_CYCLES / F_REF


def settle_sources(codes, vdd, t_first=T_SETTLE_FIRST, hold=T_SETTLE_HOLD, edge=0.1e-9):
    """The code drivers vc0..vc3: code 0 from the start, then each code in turn from
    t_first, held for hold; returns (lines, step times, end time)."""
    if not codes or codes[0] == 0 or any(a == b for a, b in zip(codes[:-1], codes[1:])):
        raise km.MeasError(f"codes {list(codes)}: each must differ from the one before, "
                           "the first from code 0")
    steps = [t_first + k * hold for k in range(len(codes))]
    lines = []
    for bit in range(4):
        levels = [0] + [(c >> bit) & 1 for c in codes]
        points = [(0.0, levels[0])]
        for ts, before, after in zip(steps, levels[:-1], levels[1:]):
            if after != before:
                points += [(ts, before), (ts + edge, after)]
        pwl = " ".join(f"{tp * 1e9:.6g}n {lv * vdd:g}" for tp, lv in points)
        lines.append(f"vc{bit} c{bit}_drv 0 pwl({pwl})")
    return "\n".join(lines), steps, steps[-1] + hold


def settled_run(vdd, codes, name="settled"):
    """Each code's settled carrier, the codes held in turn (settled_carriers)."""
    lines, steps, t_end = settle_sources(codes, vdd)
    deck = "Kawvo search bench: the trials' codes held in turn at control 0.9 V\n"
    deck += common(vdd, lines)
    deck += f"""vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 0.9
* as wakef: past the bypass, reltol 1e-5 with trtol 700 at 50 ps
.option reltol=1e-5 trtol=700
.control
set num_threads=1
save v(tankp) v(tankn) v(code0) v(code1) v(code2) v(code3)
tran 50p {t_end * 1e9:.6g}n 0 50p
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(tankp) v(tankn) v(code0) v(code1) v(code2) v(code3)
.endc
.end
"""
    run(f"{name}.sp", deck)
    return settled_carriers(os.path.join(env("SIGNOFF_DIR"), f"{name}.dat"), vdd, codes)


def settled_carriers(path, vdd, codes):
    """([(f, drift)] a code in the order held, the median time step) of the settled
    run's record: f and drift from km.settled_frequency over each hold's last span."""
    d, t, tank = km.read_tank(path)
    bits = [km.vector(d, f"v(code{i})", path) for i in range(4)]
    steps, held = km.code_steps(t, bits, vdd / 2)
    if held != [0] + list(codes):
        raise km.MeasError(f"{path}: codes {held}, expected {[0] + list(codes)}")
    ends = list(steps[1:]) + [t[-1]]
    out = []
    for ts, te in zip(steps, ends):
        try:
            t0, t1, f = km.window_frequencies(t, tank, te - SETTLE_SPAN, te,
                                              step=SETTLE_WINDOW_STEP)
            out.append(km.settled_frequency(t0, t1, f, te, span=SETTLE_SPAN,
                                            tol=SETTLE_DRIFT_MAX_HZ))
        except km.MeasError as exc:
            raise km.MeasError(f"{path}: code held from {ts * 1e6:.3f} us: {exc}") from None
    return out, median_step(t, steps[0])


def trial_errors(trials, settled):
    """Each trial's carrier minus its code's settled carrier, and the largest magnitude."""
    if len(trials) != len(settled) or not trials:
        raise km.MeasError(f"{len(trials)} trials against {len(settled)} settled carriers")
    errors = [f - f_set for (_, f), (f_set, _) in zip(trials, settled)]
    return errors, km.worst([abs(e) for e in errors], "max")


def band(vdd, code, vctrl, name):
    bits = [(code >> i) & 1 for i in range(4)]
    lines = "\n".join(f"vc{i} c{i}_drv 0 {bits[i] * vdd}" for i in range(4))
    deck = f"Kawvo search bench: chosen code {code} at control {vctrl} V\n"
    deck += common(vdd, lines)
    deck += f"""vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 {vctrl}
.control
set num_threads=1
save v(tankp) v(tankn)
* woken at 2 ns; window {T_BAND_SETTLE * 1e9:g}-{T_BAND * 1e9:g} ns
tran 50p {T_BAND * 1e9:g}n
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(tankp) v(tankn)
.endc
.end
"""
    run(f"{name}.sp", deck)
    dd = km.read_wrdata(os.path.join(env("SIGNOFF_DIR"), f"{name}.dat"))
    t = dd[next(iter(dd))]
    v = km.vector(dd, "v(tankp)", name) - km.vector(dd, "v(tankn)", name)
    km.check_oscillating(t, v, T_BAND_SETTLE, 0.1, name)
    return km.frequency(t, v, T_BAND_SETTLE), km.drift(t, v, T_BAND_SETTLE)


def read_trials(folder):
    """[(code, count)] a trial, from the one log under folder that prints the trials."""
    logs = []
    for path in sorted(glob.glob(os.path.join(folder, "**", "*.log"), recursive=True)):
        with open(path, errors="replace") as fh:
            text = fh.read()
        if "trial_0_code = " in text:
            logs.append((path, text))
    if len(logs) != 1:
        raise km.MeasError(f"{folder}: {len(logs)} logs print the trials, need exactly 1")
    path, text = logs[0]
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.startswith("trial_"):
            figures[name.strip()] = value.strip()
    trials = []
    while f"trial_{len(trials)}_code" in figures:
        k = len(trials)
        try:
            code = int(figures[f"trial_{k}_code"])
            count = float(figures[f"trial_{k}_count"])
        except (KeyError, ValueError):
            raise km.MeasError(f"{path}: trial {k} has no readable code and count") from None
        trials.append((code, count))
    return trials


def trial_table(folders):
    """Each trial's code and count, one column pair a run folder, side by side."""
    runs = [read_trials(f) for f in folders]
    names = [os.path.basename(os.path.normpath(f)) for f in folders]
    lines = ["trial  " + "  ".join(f"{n:>20s}" for n in names)]
    for k in range(max(len(r) for r in runs)):
        cells = [f"{r[k][0]:>8d} {r[k][1]:>11.2f}" if k < len(r) else "-" for r in runs]
        lines.append(f"{k:>5d}  " + "  ".join(f"{c:>20s}" for c in cells))
    return lines


def main():
    vdd = float(env("SIGNOFF_VDD"))
    code, done, err, trials, search_step = search(vdd)
    print(f"search_code = {code}")
    print(f"search_done = {int(done)}")
    print(f"search_error = {int(err)}")
    for k, (c, f) in enumerate(trials):
        print(f"trial_{k}_code = {c}")
        print(f"trial_{k}_mhz = {f / 1e6:.3f}")
        print(f"trial_{k}_count = {window_count(f):.2f}")
    if not done or err:
        raise km.MeasError(f"the search did not end cleanly (done {int(done)}, "
                           f"error {int(err)})")

    # each trial against its code's settled carrier
    # The trapezoidal rule reads an LC carrier low by about (w h)^2 / 12 (0.13% at a 50 ps
    # step), so the error also holds the difference of the two runs' steps, printed here.
    # each code held once, though the search may try it twice
    codes = [c for c, _ in trials]
    distinct = list(dict.fromkeys(codes))
    held, settled_step = settled_run(vdd, distinct)
    settled = [dict(zip(distinct, held))[c] for c in codes]
    errors, worst_error = trial_errors(trials, settled)
    for k, ((f_set, drift), e) in enumerate(zip(settled, errors)):
        print(f"trial_{k}_settled_mhz = {f_set / 1e6:.3f}")
        print(f"trial_{k}_settle_drift_mhz = {drift / 1e6:.4f}")
        print(f"trial_{k}_err_mhz = {e / 1e6:.3f}")
    print(f"trial_err_mhz = {worst_error / 1e6:.3f}")
    print(f"search_step_ps = {search_step * 1e12:.1f}")
    print(f"settled_step_ps = {settled_step * 1e12:.1f}")

    f_lo, d_lo = band(vdd, code, 0.3, "band_lo")
    f_hi, d_hi = band(vdd, code, 1.5, "band_hi")
    print(f"f_lo_mhz = {f_lo / 1e6:.3f}")
    print(f"f_hi_mhz = {f_hi / 1e6:.3f}")
    print(f"drift_lo_mhz = {d_lo / 1e6:.4f}")
    print(f"drift_hi_mhz = {d_hi / 1e6:.4f}")
    print(f"margin_mhz = {km.search_margin(f_lo, f_hi, F0) / 1e6:.3f}")
    worst = km.largest_drift([d_lo, d_hi])
    print(f"drift_mhz = {worst / 1e6:.4f}")
    if worst > DRIFT_MAX_HZ:
        raise km.MeasError(f"band runs not settled: drift {worst / 1e6:.4f} MHz between "
                           f"the halves of the window, more than {DRIFT_MAX_HZ / 1e6:g} MHz")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--compare", nargs="+", metavar="FOLDER",
                        help="the trials' codes and counts of these runs, side by side")
    args = parser.parse_args()
    try:
        if args.compare:
            print("\n".join(trial_table(args.compare)))
        else:
            main()
    except (km.MeasError, OSError, subprocess.SubprocessError) as exc:
        print(f"search_bench: error: {exc}", file=sys.stderr)
        sys.exit(2)
