#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py: fit, check and calibrate the Verilog-A model
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import fit  # noqa: E402
import kawvo_meas as km  # noqa: E402

ROOT = os.getcwd()
OSDI = os.path.join(ROOT, "build", "model", "kawvo_vco.osdi")
F0 = 400e6
VREF = 0.9                      # control of the fit's centre and of both rows
CODE_M = 8                      # code of model_match
F_AC = 400e6                    # .ac frequency
VC_GRID = [round(0.3 + 0.1 * k, 1) for k in range(13)]     # 0.3 .. 1.5 V
DC_MAX, DC_STEP = 1.2, 0.05     # DC sweep of the tank port, V
A1, A2 = 0.8, 1.2               # driven peak amplitudes, V (bound the running one)
T_A2 = 700e-9                   # second amplitude from here (whole periods)
T_DRV = 1100e-9                 # end of the driven run
T_WIN = 140e-9                  # window before each amplitude's end
VC_LS = [0.3, 0.6, 0.9, 1.2, 1.5]           # driven controls, V (review R24)
T_VC, T_VC_WIN = 1100e-9, 100e-9           # each run, its window before its end: vvar
#                                             settles from the forced swing by 1 us (ss_cold)
VC_SETTLE_MAX = 5e-15                       # F, C between the window's halves
BAND_ENDS = [("top", 0, 1.5), ("bottom", 15, 0.3)]        # the band's corners (R24)
T_TR, T_TR_SETTLE = 1000e-9, 750e-9      # transistor run, as tune (review R16)
T_MOD, T_MOD_SETTLE = 1200e-9, 600e-9    # model runs
T_RST, T_START, T_SEARCH = 20e-9, 600e-9, 100e-6         # model search, 128 cycles
DRIFT_MAX_HZ = 0.1e6


env = km.require_env


def run(name, text):
    return km.run_ngspice(name, text, also_bad=("transient op",), quiet=True)


def wr(name):
    return km.read_wrdata(os.path.join(env("SIGNOFF_DIR"), name))


def driven_control(step, t_stop, name):
    """The .control block of a run whose tank port is driven through vdr1: the tank's
    voltage and the current into it, written to name.dat."""
    return f""".control
set num_threads=1
save v(tankp) v(tankn) i(vdr1)
tran {step} {t_stop * 1e9:g}n
let imac = -i(vdr1)
let vtank = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat vtank imac
.endc
.end
"""


def driven_read(name):
    """(t, v, i) of a driven run's name.dat."""
    d = wr(f"{name}.dat")
    return (d[next(iter(d))], km.vector(d, "vtank", f"{name}.dat"),
            km.vector(d, "imac", f"{name}.dat"))


def bits(code, vdd):
    return [vdd * ((code >> k) & 1) for k in range(4)]


# ---------------------------------------------------------------- transistor decks

def macro(vdd, code, vctrl, pd_src, coil):
    """The macro in the bench fixture, with the coil or with the tank port open."""
    c = bits(code, vdd)
    return f""".include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/kawvo.spice
.include {ROOT}/benches/fixture.spice
{f'.include {ROOT}/benches/coil.spice' if coil else ''}
{'xcoil tankp tankn coil' if coil else ''}
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 {pd_src}
vvc vctrl_drv 0 {vctrl}
vc0 c0_drv 0 {c[0]}
vc1 c1_drv 0 {c[1]}
vc2 c2_drv 0 {c[2]}
vc3 c3_drv 0 {c[3]}
"""


def wake(vdd):
    return f"pwl(0 {vdd} 2n {vdd} 2.1n 0)"


def ac_fit(vdd):
    """.ac admittance at the tank port (coil removed), running DC point, pd low."""
    points = [(k, VREF) for k in range(16)] + [(CODE_M, v) for v in VC_GRID if v != VREF]
    blocks = []
    for code, vc in points:
        c = bits(code, vdd)
        blocks.append("\n".join(
            [f"alter vc{k} dc = {c[k]}" for k in range(4)]
            + [f"alter vvc dc = {vc}", "op", f"ac lin 1 {F_AC:g} {F_AC:g}",
               "let yr = real(-i(vdrv))", "let yi = imag(-i(vdrv))",
               f"echo acfit {code} {vc} $&yr $&yi", "destroy all"]))
    deck = "Kawvo model bench: tank admittance by .ac\n" + macro(vdd, 0, VREF, 0, False)
    deck += "vdrv tankp tankn dc 0 ac 1\n.control\nset num_threads=1\n"
    deck += "\n".join(blocks) + "\n.endc\n.end\n"
    rows = tagged(run("fit_ac.sp", deck), "acfit", len(points), 4)
    return [(int(r[0]), r[1], r[2], r[3] / (2 * math.pi * F_AC)) for r in rows]


def tagged(log, tag, count, fields):
    """The numbers of each log line that starts with tag: exactly count lines of fields."""
    rows = [ln.split()[1:] for ln in log.splitlines() if ln.split()[:1] == [tag]]
    if len(rows) != count:
        raise km.MeasError(f"{tag}: {len(rows)} of {count} lines printed")
    out = []
    for r in rows:
        try:
            vals = [float(x) for x in r]
        except ValueError:
            vals = []
        if len(vals) != fields or not all(math.isfinite(v) for v in vals):
            raise km.MeasError(f"{tag}: garbled line '{tag} {' '.join(r)}'")
        out.append(vals)
    return out


def dc_fit(vdd):
    """DC sweep of the tank port (coil removed): the pair's tanh."""
    deck = "Kawvo model bench: tank port DC sweep\n" + macro(vdd, CODE_M, VREF, 0, False)
    deck += f"""vdrv tankp tankn dc 0
.control
set num_threads=1
dc vdrv {-DC_MAX} {DC_MAX} {DC_STEP}
let imac = -i(vdrv)
set wr_singlescale
set wr_vecnames
wrdata fit_dc.dat imac
.endc
.end
"""
    run("fit_dc.sp", deck)
    d = wr("fit_dc.dat")
    v = d[next(iter(d))]
    return v, km.vector(d, "imac", "fit_dc.dat")


def drive_fit(vdd, f):
    """Tank port driven at f (coil removed) after the wake-up: A1, then A2 from T_A2."""
    td = round(T_A2 * f) / f
    deck = "Kawvo model bench: tank driven at two amplitudes\n"
    deck += macro(vdd, CODE_M, VREF, wake(vdd), False)
    deck += f"""vdr1 tankp tmid dc 0 sin(0 {A1} {f:.6g} 0)
vdr2 tmid tankn dc 0 sin(0 {A2 - A1:.6g} {f:.6g} {td:.9g})
"""
    deck += driven_control("20p", T_DRV, "fit_drive")
    run("fit_drive.sp", deck)
    t, v, i = driven_read("fit_drive")
    n = int(T_WIN * f)
    out = []
    for t_end in (td, T_DRV):
        vp, y = fit.fundamental(t, v, i, f, t_end - n / f - 1e-9, n)
        out.append((abs(vp), y.real, y.imag / (2 * math.pi * f)))
    return out


def drive_vc_fit(vdd, f, amp):
    """Tank port driven at f and the running amplitude (coil removed), code 8, one wake-up
    at each control of VC_LS: the large-signal C(vctrl). The control pin's path is too slow
    to step within one bypass (doc/failures.md item 59).

    Each run is read over T_VC_WIN before its end, at 50 ps: the trapezoidal rule's C error
    there is a common offset, and only the shape is kept. The C of the window's two halves
    must agree within VC_SETTLE_MAX."""
    out = []
    n = int(T_VC_WIN * f) // 2 * 2
    for vc in VC_LS:
        name = f"fit_vc_{vc:g}"
        deck = f"Kawvo model bench: tank driven at the running amplitude, {vc:g} V\n"
        deck += macro(vdd, CODE_M, vc, wake(vdd), False)
        deck += f"vdr1 tankp tankn dc 0 sin(0 {amp:.6g} {f:.6g} 0)\n"
        deck += driven_control("50p", T_VC, name)
        run(f"{name}.sp", deck)
        t, v, i = driven_read(name)
        a, g, c, dc = fit.window_capacitance(t, v, i, f, T_VC - 1e-9, n)
        out.append((vc, a, g, c, abs(dc)))
    return out


def transistor_run(vdd, code=CODE_M, vctrl=VREF, name="tr_osc"):
    """The macro with its coil at one code and control, woken at 2 ns."""
    deck = f"Kawvo model bench: transistor oscillation at code {code}, {vctrl} V\n"
    deck += macro(vdd, code, vctrl, wake(vdd), True)
    deck += f""".control
set num_threads=1
save v(tankp) v(tankn)
tran 20p {T_TR * 1e9:g}n
let vtank = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat vtank
.endc
.end
"""
    run(f"{name}.sp", deck)
    d = wr(f"{name}.dat")
    t = d[next(iter(d))]
    v = km.vector(d, "vtank", f"{name}.dat")
    km.check_oscillating(t, v, T_TR_SETTLE, 0.1, f"transistor run {name}")
    amp = 0.5 * km.swing_pp(t, v, T_TR_SETTLE)
    return km.frequency(t, v, T_TR_SETTLE), km.drift(t, v, T_TR_SETTLE), amp


# ---------------------------------------------------------------- model decks

def model_card(p, vdd):
    keys = ["l", "gc", "cfix", "cb0", "cb1", "cb2", "cb3", "vref", "cv1", "cv2", "cv3",
            "dcls", "gl", "isat", "vlim"]
    body = " ".join(f"{k}={p[k]:.8g}" for k in keys)
    return f".model kvm kawvo_vco {body} vdd={vdd} vcm={vdd / 2}\n"


def model_head(p, vdd):
    if not os.path.isfile(OSDI):
        raise km.MeasError(f"{OSDI} not built (make model)")
    return model_card(p, vdd) + "nvco tankp tankn vc code0 code1 code2 code3 out kvm\n" \
        + f"vdd vdd 0 {vdd}\n" \
        + f".ic v(tankp)={vdd / 2 + 0.05} v(tankn)={vdd / 2 - 0.05}\n"


def model_run(p, vdd, code, vctrl, name):
    c = bits(code, vdd)
    deck = f"Kawvo model bench: model at code {code}, {vctrl} V\n" + model_head(p, vdd)
    deck += f"""vvc vc 0 {vctrl}
vc0 code0 0 {c[0]}
vc1 code1 0 {c[1]}
vc2 code2 0 {c[2]}
vc3 code3 0 {c[3]}
.control
pre_osdi {OSDI}
set num_threads=1
save v(tankp) v(tankn)
tran 20p {T_MOD * 1e9:g}n uic
let vtank = v(tankp) - v(tankn)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat vtank
.endc
.end
"""
    run(f"{name}.sp", deck)
    d = wr(f"{name}.dat")
    t = d[next(iter(d))]
    v = km.vector(d, "vtank", name)
    km.check_oscillating(t, v, T_MOD_SETTLE, 0.1, name)
    return (km.frequency(t, v, T_MOD_SETTLE), km.drift(t, v, T_MOD_SETTLE),
            0.5 * km.swing_pp(t, v, T_MOD_SETTLE))


def model_search(p, vdd):
    """kawvo_cal (128 reference cycles) in d_cosim on the model; stops when done rises."""
    deck = "Kawvo model bench: band search on the model, 128 cycles\n" + model_head(p, vdd)
    h = vdd / 2
    deck += f""".include {ROOT}/benches/cosim/kawvo_cal.inc
vvc vc 0 {VREF}
* the code pins' gate loads (the bank bias inverters and wires)
cl0 code0 0 10f
cl1 code1 0 10f
cl2 code2 0 10f
cl3 code3 0 10f
* the model's divider: its buffered tank, divided by four
.model msq adc_bridge in_low={h} in_high={h} rise_delay=10p fall_delay=10p
.model mdiv d_fdiv div_factor=4 high_cycles=2 rise_delay=10p fall_delay=10p
.model mda dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
asq [out] [dsq] msq
adv dsq ddiv mdiv
ada [ddiv] [div4] mda
* reference 10 MHz through 1 kOhm; reset; start; window 128 (win = 3)
vclk clk_s 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk clk_s clk_ref 1k
vrst rst_s 0 pwl(0 0 {T_RST * 1e9:g}n 0 {T_RST * 1e9 + 0.1:g}n {vdd})
rrst rst_s rst_n 1k
vpd pd 0 0
vcs cs_s 0 pwl(0 0 {T_START * 1e9:g}n 0 {T_START * 1e9 + 0.1:g}n {vdd} {T_START * 1e9 + 500:g}n {vdd} {T_START * 1e9 + 500.1:g}n 0)
rcs cs_s cal_start 1k
rw0 win0 vdd 1k
rw1 win1 vdd 1k
xcal vdd 0 clk_ref rst_n pd cal_start div4 win0 win1
+ code0 code1 code2 code3 busy done error kawvo_cal_dc vhi={vdd}
* Gear: the trapezoidal rule rings at the clock's edges here (timestep too small); the
* search only picks the code, whose frequency model_run then takes with the default
.options method=gear
.control
pre_osdi {OSDI}
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(done) v(error)
stop when v(done) > {h}
tran 20p {T_SEARCH * 1e6:g}u uic
let last = length(time) - 1
let s_t = time[last]
let s_0 = v(code0)[last]
let s_1 = v(code1)[last]
let s_2 = v(code2)[last]
let s_3 = v(code3)[last]
let s_d = v(done)[last]
let s_e = v(error)[last]
echo msearch $&s_t $&s_0 $&s_1 $&s_2 $&s_3 $&s_d $&s_e
.endc
.end
"""
    t_end, *lv = tagged(run("model_search.sp", deck), "msearch", 1, 7)[0]
    code = sum((lv[k] > h) << k for k in range(4))
    return code, lv[4] > h * 0.99, lv[5] > h, t_end


# ---------------------------------------------------------------- the fit

def fit_all(vdd):
    src = {}
    l, gc = fit.coil_values(open(os.path.join(ROOT, "benches", "coil.spice")).read())
    src["l"] = src["gc"] = "benches/coil.spice (the coil of every transistor bench)"

    ac = ac_fit(vdd)
    at_ref = [(k, c) for k, v, g, c in ac if v == VREF]
    cfix, cb, res_b = fit.bank_weights([k for k, _ in at_ref], [c for _, c in at_ref])
    vc_pts = sorted({v: c for k, v, g, c in ac if k == CODE_M}.items())
    ac_cv = fit.varactor_cubic([v for v, _ in vc_pts], [c for _, c in vc_pts], VREF)
    g_ss = next(g for k, v, g, c in ac if k == CODE_M and v == VREF)
    c_ss = next(c for k, v, g, c in ac if k == CODE_M and v == VREF)
    for k in ("cfix", "cb0", "cb1", "cb2", "cb3"):
        src[k] = "fit_ac.sp: .ac admittance at 400 MHz, codes 0-15 at 0.9 V"

    v, i = dc_fit(vdd)
    g_dc, isat_dc, vlim, rms = fit.tanh_fit(v, i)
    src["vlim"] = "fit_dc.sp: DC sweep of the tank port, -1.2 to 1.2 V, code 8, 0.9 V"

    f_ss = 1 / (2 * math.pi * math.sqrt(l * c_ss))
    (a_1, g_1, c_1), (a_2, g_2, c_2) = drive_fit(vdd, f_ss)
    a_run, k = fit.running_amplitude([a_1, a_2], [g_1, g_2], -gc)
    c_ls = fit.interpolate(k, c_1, c_2)
    dcls = c_ls - c_ss
    gl, isat = fit.conductances([a_1, a_2], [g_1, g_2], vlim)
    # C(vctrl) in the large signal: the swing spreads each slice's step (review R24)
    vc_ls = drive_vc_fit(vdd, f_ss, a_run)
    settle = max(r[4] for r in vc_ls)
    if settle > VC_SETTLE_MAX:
        raise km.MeasError(f"fit_vc_*.sp: C moves {settle * 1e15:.2f} fF between the "
                           "halves of a window (not settled)")
    cv1, cv2, cv3, _, res_v = fit.varactor_cubic([r[0] for r in vc_ls],
                                                 [r[3] for r in vc_ls], VREF)
    for name in ("cv1", "cv2", "cv3"):
        src[name] = (f"fit_vc_*.sp: tank driven at {a_run:.3f} V peak after the wake-up, "
                     f"code 8, one wake-up at each control {VC_LS[0]:g}-{VC_LS[-1]:g} V")
    src["dcls"] = ("fit_drive.sp: tank driven after the wake-up at "
                   f"{A1:g} and {A2:g} V peak, interpolated to the running amplitude")
    src["gl"] = src["isat"] = ("fit_drive.sp: large-signal conductance at both amplitudes "
                               "(the PMOS pair's gates are AC-coupled, so only the driven "
                               "runs see its share)")
    p = dict(l=l, gc=gc, cfix=cfix, cb0=cb[0], cb1=cb[1], cb2=cb[2], cb3=cb[3],
             vref=VREF, cv1=cv1, cv2=cv2, cv3=cv3, dcls=dcls, gl=gl, isat=isat, vlim=vlim)
    info = dict(res_b=res_b, res_v=res_v, g_ss=g_ss, c_ss=c_ss, g_dc=g_dc,
                isat_dc=isat_dc, rms=rms, f_ss=f_ss, a_run=a_run, k=k,
                drive=[(a_1, g_1, c_1), (a_2, g_2, c_2)], ac=ac, ac_cv=ac_cv,
                vc_ls=vc_ls, vc_settle=settle)
    return p, src, info


def report(p, src, info):
    units = dict(l=("nh", 1e9), gc=("ms", 1e3), cfix=("pf", 1e12), cb0=("pf", 1e12),
                 cb1=("pf", 1e12), cb2=("pf", 1e12), cb3=("pf", 1e12),
                 cv1=("pf_per_v", 1e12), cv2=("pf_per_v2", 1e12), cv3=("pf_per_v3", 1e12),
                 dcls=("pf", 1e12), gl=("ms", 1e3), isat=("ma", 1e3), vlim=("v", 1.0))
    for k, (u, s) in units.items():
        print(f"# {k} from {src[k]}")
        print(f"p_{k}_{u} = {p[k] * s:.6g}")
    for code, vc, g, c in info["ac"]:
        print(f"# ac code {code} control {vc:g} V: {g * 1e3:.4f} mS, {c * 1e12:.4f} pF")
    for vc, a, g, c, dc in info["vc_ls"]:
        print(f"# driven code 8 control {vc:g} V: {a:.4f} V peak, {g * 1e3:.4f} mS, "
              f"{c * 1e12:.4f} pF, halves {dc * 1e15:.2f} fF apart")
    a1, a2, a3, _, a_res = info["ac_cv"]
    print(f"# the same cubic from the .ac C: {a1 * 1e12:.4g}, {a2 * 1e12:.4g}, "
          f"{a3 * 1e12:.4g} pF/V^k, worst residual {a_res * 1e15:.3f} fF")
    print(f"fit_bank_res_ff = {info['res_b'] * 1e15:.3f}")
    print(f"fit_var_res_ff = {info['res_v'] * 1e15:.3f}")
    print(f"fit_vc_settle_ff = {info['vc_settle'] * 1e15:.3f}")
    print(f"fit_css_pf = {info['c_ss'] * 1e12:.4f}")
    print(f"fit_gss_ms = {info['g_ss'] * 1e3:.4f}")
    print(f"fit_model_gss_ms = {(p['gl'] - p['isat'] / p['vlim']) * 1e3:.4f}")
    print(f"fit_dc_isat_ma = {info['isat_dc'] * 1e3:.4f}")
    print(f"fit_dc_g_ms = {info['g_dc'] * 1e3:.4f}")
    print(f"fit_dc_rms_ua = {info['rms'] * 1e6:.3f}")
    print(f"fit_drive_f_mhz = {info['f_ss'] / 1e6:.3f}")
    for n, (a, g, c) in enumerate(info["drive"], 1):
        print(f"fit_drive{n}_amp_v = {a:.4f}")
        print(f"fit_drive{n}_g_ms = {g * 1e3:.4f}")
        print(f"fit_drive{n}_c_pf = {c * 1e12:.4f}")
    print(f"fit_amp_run_v = {info['a_run']:.4f}")
    with open(os.path.join(env("SIGNOFF_DIR"), "kawvo_vco.params"), "w") as fh:
        fh.write("* model/kawvo_vco.va parameters, written by scripts/model_bench.py\n")
        fh.write(" ".join(f"{k}={v:.8g}" for k, v in p.items()) + "\n")
        fh.write(f"vdd={float(env('SIGNOFF_VDD')):g}\n")


def bank_main():
    """The model's tank from the .ac fit alone, a short run: its weights and its reach."""
    vdd = float(env("SIGNOFF_VDD"))
    l, _ = fit.coil_values(open(os.path.join(ROOT, "benches", "coil.spice")).read())
    ac = ac_fit(vdd)
    at_ref = [(k, c) for k, v, g, c in ac if v == VREF]
    cfix, cb, res_b = fit.bank_weights([k for k, _ in at_ref], [c for _, c in at_ref])
    print(f"p_cfix_pf = {cfix * 1e12:.6g}")
    for k, c in enumerate(cb):
        print(f"p_cb{k}_pf = {c * 1e12:.6g}")
    print(f"fit_bank_res_ff = {res_b * 1e15:.3f}")
    print(f"bank_dev_pct = {fit.binary_deviation(cb):.3f}")

    # codes 0 and 15 at the search's control, small-signal C (no large-signal term)
    reach, f_top, f_bottom = fit.reach_margin(l, cfix, cb, F0)
    print(f"f_code0_mhz = {f_top / 1e6:.3f}")
    print(f"f_code15_mhz = {f_bottom / 1e6:.3f}")
    print(f"reach_mhz = {reach / 1e6:.3f}")


def main():
    if sys.argv[1:] == ["--bank"]:
        bank_main()
        return
    if sys.argv[1:]:
        raise km.MeasError(f"unknown arguments {' '.join(sys.argv[1:])} (only --bank)")
    vdd = float(env("SIGNOFF_VDD"))
    p, src, info = fit_all(vdd)
    report(p, src, info)

    f_tr, d_tr, a_tr = transistor_run(vdd)
    print(f"tr_f_mhz = {f_tr / 1e6:.3f}")
    print(f"tr_drift_mhz = {d_tr / 1e6:.4f}")
    print(f"tr_amp_v = {a_tr:.4f}")
    if abs(d_tr) > DRIFT_MAX_HZ:
        raise km.MeasError(f"transistor run not settled: drift {d_tr / 1e6:.4f} MHz")
    f_m, d_m, a_m = model_run(p, vdd, CODE_M, VREF, "model_c8")
    print(f"model_f_mhz = {f_m / 1e6:.3f}")
    print(f"model_drift_mhz = {d_m / 1e6:.4f}")
    print(f"model_amp_v = {a_m:.4f}")
    if abs(d_m) > DRIFT_MAX_HZ:
        raise km.MeasError(f"model run not settled: drift {d_m / 1e6:.4f} MHz")
    print(f"err_pct = {abs(f_m - f_tr) / f_tr * 100:.3f}")

    # the band's corners, transistors against the model (review R24)
    errs = []
    for end, code, vc in BAND_ENDS:
        f_t, d_t, _ = transistor_run(vdd, code, vc, f"tr_{end}")
        f_b, d_b, _ = model_run(p, vdd, code, vc, f"model_{end}")
        print(f"band_{end}_tr_f_mhz = {f_t / 1e6:.3f}")
        print(f"band_{end}_tr_drift_mhz = {d_t / 1e6:.4f}")
        print(f"band_{end}_model_f_mhz = {f_b / 1e6:.3f}")
        for what, d_x in (("transistor", d_t), ("model", d_b)):
            if abs(d_x) > DRIFT_MAX_HZ:
                raise km.MeasError(f"{what} run at the band's {end} not settled: drift "
                                   f"{d_x / 1e6:.4f} MHz")
        errs.append(abs(f_b - f_t) / f_t * 100)
        print(f"band_{end}_err_pct = {errs[-1]:.3f}")
    print(f"band_err_pct = {km.worst(errs, 'max'):.3f}")

    code, done, err, t_end = model_search(p, vdd)
    print(f"cal_code = {code}")
    print(f"cal_done = {int(done)}")
    print(f"cal_error = {int(err)}")
    print(f"cal_time_us = {t_end * 1e6:.2f}")
    if not done or err:
        raise km.MeasError(f"the model search did not end cleanly (done {int(done)}, "
                           f"error {int(err)})")
    f_c, d_c, _ = model_run(p, vdd, code, VREF, "model_cal")
    print(f"cal_f_mhz = {f_c / 1e6:.3f}")
    print(f"cal_ferr_mhz = {abs(f_c - F0) / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (km.MeasError, fit.FitError, OSError, subprocess.SubprocessError) as exc:
        print(f"model_bench: error: {exc}", file=sys.stderr)
        sys.exit(2)
