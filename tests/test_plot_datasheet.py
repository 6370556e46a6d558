# ----------------------------------------------------------------------------
# test_plot_datasheet.py: tests of the datasheet's model plot
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plot_datasheet as pdsh  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def write_tank(path, f, amp, t_end=60e-9, dt=10e-12):
    # wrdata with wr_singlescale and wr_vecnames: 'time vtank'
    t = np.arange(0.0, t_end + dt / 2, dt)
    v = amp * np.sin(2 * np.pi * f * t)
    with open(path, "w") as fh:
        fh.write(" time vtank\n")
        for a, b in zip(t, v):
            fh.write(f" {a:.10e} {b:.10e}\n")


def model_run(root, drop=None):
    for k, corner in enumerate(CORNERS):
        d = root / "model" / corner
        d.mkdir(parents=True)
        f_tr, f_m = 390e6 + 5e6 * k, 391e6 + 5e6 * k
        write_tank(d / "tr_osc.dat", f_tr, 1.05)
        write_tank(d / "model_c8.dat", f_m, 1.02)
        (d / "command.log").write_text(
            f"tr_f_mhz = {f_tr / 1e6:.3f}\nmodel_f_mhz = {f_m / 1e6:.3f}\n")
    if drop:
        os.remove(root / "model" / drop[0] / drop[1])


def test_model_plot_written(tmp_path):
    model_run(tmp_path)
    out = tmp_path / "img"
    out.mkdir()
    path = pdsh.model_vs_transistor(str(tmp_path), str(out))
    data = open(path, "rb").read()
    assert data[:8] == PNG_MAGIC
    assert 1000 < len(data) < 150_000


def test_model_plot_cli(tmp_path):
    model_run(tmp_path)
    out = tmp_path / "img"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "plot_datasheet.py"),
                        str(tmp_path), "--only", "model_vs_transistor", "--out", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert (out / "model_vs_transistor.png").is_file()


def test_missing_model_file_fails(tmp_path):
    model_run(tmp_path, drop=("ss_hot", "model_c8.dat"))
    with pytest.raises(SystemExit) as exc:
        pdsh.model_vs_transistor(str(tmp_path), str(tmp_path))
    assert "model_c8.dat" in str(exc.value) and "ss_hot" in str(exc.value)
    assert not (tmp_path / "model_vs_transistor.png").exists()


def test_missing_corner_fails(tmp_path):
    model_run(tmp_path)
    for name in ("tr_osc.dat", "model_c8.dat", "command.log"):
        os.remove(tmp_path / "model" / "ff_hot" / name)
    os.rmdir(tmp_path / "model" / "ff_hot")
    with pytest.raises(SystemExit, match="ff_hot"):
        pdsh.model_vs_transistor(str(tmp_path), str(tmp_path))


# ---------------------------------------------------------------- carrier after release

def write_wakef(path, pulses=True, f_set=400e6, dt=50e-12, t_end=6e-6):
    # tank at f_set, 0.5 MHz high for 1 us after each release; pd released at 2 ns and,
    # with pulses, pulsed for 20 ns at 3 us
    t = np.arange(0.0, t_end + dt / 2, dt)
    pd = np.where(t < 2e-9, 1.8, 0.0)
    rel = [2e-9]
    if pulses:
        pd = np.where((t >= 3e-6) & (t < 3.02e-6), 1.8, pd)
        rel.append(3.02e-6)
    f = np.full_like(t, f_set)
    for r in rel:
        f = np.where((t >= r) & (t < r + 1e-6), f_set + 0.5e6, f)
    phase = 2 * np.pi * np.cumsum(f) * dt
    v = np.sin(phase)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        fh.write(" time v(tankp) v(tankn) v(pd)\n")
        for a, b, c in zip(t, v, pd):
            fh.write(f" {a:.10e} {b / 2:.10e} {-b / 2:.10e} {c:.4e}\n")


def test_wake_frequency_plot(tmp_path):
    write_wakef(tmp_path / "wakef" / "tt" / "wakef.dat")
    path = pdsh.wake_frequency(str(tmp_path), str(tmp_path))
    with open(path, "rb") as fh:
        assert fh.read(8) == PNG_MAGIC


def test_wake_frequency_needs_a_pulse(tmp_path):
    write_wakef(tmp_path / "wakef" / "tt" / "wakef.dat", pulses=False)
    with pytest.raises(pdsh.km.MeasError):
        pdsh.wake_frequency(str(tmp_path), str(tmp_path))


def test_wake_frequency_missing_run(tmp_path):
    with pytest.raises(SystemExit):
        pdsh.wake_frequency(str(tmp_path), str(tmp_path))
