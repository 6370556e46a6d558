#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py: datasheet plots from a sign-off run's waveforms
# ----------------------------------------------------------------------------
# python3 scripts/plot_datasheet.py [RUN/spec] [--only NAME,...] [--out DIR]
import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
T_SETTLE = 750e-9  # the tune and kvco window (signoff/kawvo.toml)
T_SHOW = 10e-9     # model plot: the last 10 ns of each run
DPI_MODEL = 100


def tank_f(path, t_settle):
    d = km.read_wrdata(path)
    t = d[next(iter(d))]
    v = km.vector(d, "v(tankp)", path) - km.vector(d, "v(tankn)", path)
    return km.frequency(t, v, t_settle)


def tune_bands(root, out):
    fig, ax = plt.subplots(figsize=(7, 4))
    for k, corner in enumerate(CORNERS):
        d = os.path.join(root, "tune", corner)
        if not os.path.isdir(d):
            raise SystemExit(f"plot_datasheet: no tune run at {corner} in {root}")
        for code in range(16):
            f = [tank_f(os.path.join(d, f"tune_c{code}_v{v}.dat"), T_SETTLE) / 1e6
                 for v in ("lo", "hi")]
            x = code + (k - 1.5) * 0.18
            ax.plot([x, x], [f[0], f[1]], color=f"C{k}", lw=2,
                    label=corner if code == 0 else None)
    ax.axhspan(390, 410, color="0.85", zorder=0)
    ax.set_xlabel("code")
    ax.set_ylabel("VCO frequency (MHz)")
    ax.set_title("Bands: control 0.3 to 1.5 V; extracted core, buffer, divider")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "tune_bands.png"), dpi=90)
    plt.close(fig)


def kvco(root, out):
    fig, ax = plt.subplots(figsize=(6, 4))
    d = os.path.join(root, "kvco", "tt")
    for code in (0, 8, 15):
        vs = np.arange(400, 1401, 100)
        f = [tank_f(os.path.join(d, f"kvco_c{code}_v{v:04d}.dat"), T_SETTLE) / 1e6 for v in vs]
        ax.plot(vs / 1000, f, "o-", label=f"code {code}")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("VCO frequency (MHz)")
    ax.set_title("Tuning at tt; extracted core, buffer, divider")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "kvco.png"), dpi=90)
    plt.close(fig)


def wake(root, out):
    p = os.path.join(root, "wake", "tt_code_0", "wake.dat")
    d = km.read_wrdata(p)
    t = d[next(iter(d))]
    v = km.vector(d, "v(tankp)", p) - km.vector(d, "v(tankn)", p)
    o = km.vector(d, "v(outp)", p)
    m = t < 200e-9
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    a1.plot((t[m] - 2e-9) * 1e9, v[m], lw=0.5)
    a1.set_ylabel("tank (V)")
    a1.set_title("Wake-up at tt, code 0 (pd released at 0 ns); extracted core, buffer, divider")
    a2.plot((t[m] - 2e-9) * 1e9, o[m], lw=0.5, color="C1")
    a2.set_ylabel("outp (V)")
    a2.set_xlabel("time after release (ns)")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "wake.png"), dpi=90)
    plt.close(fig)


def wake_frequency(root, out, corner="tt"):
    p = os.path.join(root, "wakef", corner, "wakef.dat")
    if not os.path.isfile(p):
        raise SystemExit(f"plot_datasheet: no wakef run at {corner} in {root}")
    d = km.read_wrdata(p)
    t = d[next(iter(d))]
    v = km.vector(d, "v(tankp)", p) - km.vector(d, "v(tankn)", p)
    pd = km.vector(d, "v(pd)", p)
    rises, falls = km.release_times(t, pd, 0.5 * float(np.max(pd)))
    if len(falls) < 2:
        raise km.MeasError(f"{p}: {len(falls)} release, need the full one and a pulse")
    t0, t1, f = km.window_frequencies(t, v, falls[0], t[-1], step=50e-9, cycles=20)
    f_set, _ = km.settled_frequency(t0, t1, f, t[-1])
    fig, ax = plt.subplots(figsize=(7, 3.6))
    cases = [("full power-down", falls[0], rises[0]),
             (f"{(falls[1] - rises[0]) * 1e9:.0f} ns pd pulse", falls[1],
              rises[1] if len(rises) > 1 else t[-1])]
    for k, (label, rel, end) in enumerate(cases):
        m = (t0 >= rel) & (t1 <= end)
        ax.plot((t0[m] - rel) * 1e6, (f[m] - f_set) / 1e6, lw=1.0, color=f"C{k}",
                label=label)
    ax.axhspan(-0.25, 0.25, color="0.9", zorder=0)
    ax.axvline(1.0, color="0.5", lw=0.6, ls=":")
    ax.set_ylim(-1.0, 1.0)
    ax.set_xlabel("time after release (us)")
    ax.set_ylabel("carrier - settled (MHz)")
    ax.set_title(f"Carrier after release at {corner}, code 8, 0.9 V "
                 f"(settled {f_set / 1e6:.2f} MHz); extracted core, buffer, divider", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(lw=0.3)
    fig.tight_layout()
    path = os.path.join(out, "wake_frequency.png")
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def printed(log, name):
    """The number of a 'name = number' line of a command log, or None."""
    if not os.path.isfile(log):
        return None
    pat = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    with open(log, errors="replace") as fh:
        for ln in fh:
            m = pat.match(ln)
            if m:
                try:
                    return float(m.group(1))
                except ValueError:
                    return None
    return None


def last_window(path, t_show):
    d = km.read_wrdata(path)
    t = d[next(iter(d))]
    v = km.vector(d, "vtank", path)
    if t[-1] - t[0] < t_show:
        raise km.MeasError(f"{path}: run of {(t[-1] - t[0]) * 1e9:g} ns, "
                           f"shorter than the {t_show * 1e9:g} ns shown")
    m = t >= t[-1] - t_show
    return (t[m] - (t[-1] - t_show)) * 1e9, v[m]


def model_vs_transistor(root, out, t_show=T_SHOW):
    runs = []
    for corner in CORNERS:
        d = os.path.join(root, "model", corner)
        if not os.path.isdir(d):
            raise SystemExit(f"plot_datasheet: no model run at {corner} in {root} "
                             f"(no folder {d})")
        for name in ("tr_osc.dat", "model_c8.dat"):
            if not os.path.isfile(os.path.join(d, name)):
                raise SystemExit(f"plot_datasheet: model run at {corner}: "
                                 f"no {name} in {d}")
        runs.append((corner, d))

    fig, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True, sharey=True)
    for ax, (corner, d) in zip(axes.flat, runs):
        tt_, vt = last_window(os.path.join(d, "tr_osc.dat"), t_show)
        tm, vm = last_window(os.path.join(d, "model_c8.dat"), t_show)
        ax.plot(tt_, vt, lw=1.0, label="transistors")
        ax.plot(tm, vm, lw=1.0, ls="--", label="model")
        log = os.path.join(d, "command.log")
        f_tr, f_m = printed(log, "tr_f_mhz"), printed(log, "model_f_mhz")
        if f_tr is None or f_m is None:
            ax.set_title(f"{corner}: frequencies not in command.log", fontsize=9)
        else:
            ax.set_title(f"{corner}: transistors {f_tr:.3f} MHz, model {f_m:.3f} MHz",
                         fontsize=9)
        ax.grid(lw=0.3)
    for ax in axes[1]:
        ax.set_xlabel(f"time in the last {t_show * 1e9:g} ns of each run (ns)")
    for ax in axes[:, 0]:
        ax.set_ylabel("tankp - tankn (V)")
    axes[0, 0].legend(fontsize=8, loc="upper right")
    fig.suptitle("Model against transistors (extracted core, buffer, divider), code 8, control 0.9 V",
                 fontsize=10)
    fig.tight_layout()
    path = os.path.join(out, "model_vs_transistor.png")
    fig.savefig(path, dpi=DPI_MODEL)
    plt.close(fig)
    return path


PLOTS = {
    "tune_bands": tune_bands,
    "kvco": kvco,
    "wake": wake,
    "wake_frequency": wake_frequency,
    "model_vs_transistor": model_vs_transistor,
}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="plot_datasheet.py")
    ap.add_argument("root", nargs="?", default="build/signoff/kawvo/spec")
    ap.add_argument("--only", default=",".join(PLOTS),
                    help="comma-separated: " + ", ".join(PLOTS))
    ap.add_argument("--out", default="doc/img")
    a = ap.parse_args(argv)
    names = [n for n in a.only.split(",") if n]
    bad = [n for n in names if n not in PLOTS]
    if bad:
        raise SystemExit(f"plot_datasheet: unknown plot {', '.join(bad)}")
    os.makedirs(a.out, exist_ok=True)
    for n in names:
        try:
            PLOTS[n](a.root, a.out)
        except km.MeasError as exc:
            raise SystemExit(f"plot_datasheet: {n}: {exc}") from None


if __name__ == "__main__":
    main()
