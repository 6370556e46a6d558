#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py: datasheet plots from a sign-off run's waveforms
# ----------------------------------------------------------------------------
# python3 scripts/plot_datasheet.py [RUN/spec] ; writes doc/img/*.png (generated files)
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kawvo_meas as km  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
T_SETTLE = 750e-9  # the tune and kvco window (signoff/kawvo.toml)


def tank_f(path, t_settle):
    d = km.read_wrdata(path)
    t = d[next(iter(d))]
    v = km.vector(d, "v(tankp)", path) - km.vector(d, "v(tankn)", path)
    return km.frequency(t, v, t_settle)


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kawvo/spec"
    out = "doc/img"
    os.makedirs(out, exist_ok=True)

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
    ax.set_title("Bands: control 0.3 to 1.5 V; extracted core")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "tune_bands.png"), dpi=90)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 4))
    d = os.path.join(root, "kvco", "tt")
    for code in (0, 8, 15):
        vs = np.arange(400, 1401, 100)
        f = [tank_f(os.path.join(d, f"kvco_c{code}_v{v:04d}.dat"), T_SETTLE) / 1e6 for v in vs]
        ax.plot(vs / 1000, f, "o-", label=f"code {code}")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("VCO frequency (MHz)")
    ax.set_title("Tuning at tt; extracted core")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "kvco.png"), dpi=90)
    plt.close(fig)

    p = os.path.join(root, "wake", "tt_code_0", "wake.dat")
    d = km.read_wrdata(p)
    t = d[next(iter(d))]
    v = km.vector(d, "v(tankp)", p) - km.vector(d, "v(tankn)", p)
    o = km.vector(d, "v(outp)", p)
    m = t < 200e-9
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    a1.plot((t[m] - 2e-9) * 1e9, v[m], lw=0.5)
    a1.set_ylabel("tank (V)")
    a1.set_title("Wake-up at tt, code 0 (pd released at 0 ns); extracted core")
    a2.plot((t[m] - 2e-9) * 1e9, o[m], lw=0.5, color="C1")
    a2.set_ylabel("outp (V)")
    a2.set_xlabel("time after release (ns)")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "wake.png"), dpi=90)
    plt.close(fig)


if __name__ == "__main__":
    main()
