# ----------------------------------------------------------------------------
# test_search_bench.py: tests of the search bench's measurement and deck
# ----------------------------------------------------------------------------
"""Tests of the search bench's own measurement: the frequency on each trial code."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import kawvo_meas as km  # noqa: E402
import search_bench as sb  # noqa: E402


def _record(segments, dt=1e-9):
    """Codes held over [t0, t1) with div4 at f/4: returns t, code_t, div4 edges."""
    t = np.arange(0.0, segments[-1][1], dt)
    code_t = np.zeros(len(t), int)
    edges = []
    for t0, t1, code, f in segments:
        code_t[(t >= t0) & (t < t1)] = code
        edges.extend(np.arange(t0, t1, 4.0 / f))
    return t, code_t, np.array(sorted(edges))


def test_known_trials_in_order():
    # codes 8 then 4 then 6, at VCO 392, 415 and 401 MHz, 2 us each
    seg = [(0.0, 1e-6, 0, 300e6), (1e-6, 3e-6, 8, 392e6), (3e-6, 5e-6, 4, 415e6),
           (5e-6, 7e-6, 6, 401e6)]
    t, c, e = _record(seg)
    tr = sb.trial_frequencies(t, c, e, t_start=1e-6)
    assert [k for k, _ in tr] == [8, 4, 6]
    for (_, f), want in zip(tr, [392e6, 415e6, 401e6]):
        assert f == pytest.approx(want, rel=2e-3)   # a factor of 2 or 4 fails


def test_before_start_and_short_intervals_left_out():
    seg = [(0.0, 1e-6, 3, 500e6), (1e-6, 1.2e-6, 9, 380e6), (1.2e-6, 3e-6, 2, 420e6)]
    t, c, e = _record(seg)
    tr = sb.trial_frequencies(t, c, e, t_start=1e-6)
    assert [k for k, _ in tr] == [2]


def test_mismatched_input_fails():
    with pytest.raises(km.MeasError):
        sb.trial_frequencies([0.0, 1.0], [0], [], t_start=0.0)


class _Stop(Exception):
    pass


def test_search_deck_timing(monkeypatch, tmp_path):
    # the deck as written: reset released before the first reference edge (50 ns), the
    # start raised between the edges at 550 and 650 ns (the logic's pd/reset event is
    # cleared by 550 ns; an earlier start is refused), and the run stopped at done
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(k, str(tmp_path))
    decks = {}

    def fake_run(name, text):
        decks[name] = text
        raise _Stop

    monkeypatch.setattr(sb, "run", fake_run)
    with pytest.raises(_Stop):
        sb.search(1.8)
    d = decks["search.sp"]
    assert "vrst rst_s 0 pwl(0 0 20n 0 20.1n 1.8)" in d
    assert "vcs cs_s 0 pwl(0 0 600n 0 600.1n 1.8 1100n 1.8 1100.1n 0)" in d
    assert "vclk clk_s 0 pulse(0 1.8 50n 100p 100p 49.9n 100n)" in d
    assert "stop when v(done) > 0.9" in d
    # cap: start taken at 650 ns, busy from 850 ns, 6 windows of at most 25 cycles
    assert sb.T_END >= 0.85e-6 + 6 * 25 * 100e-9 + 100e-9


def test_reltol_option_and_search_deck(monkeypatch, tmp_path):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(k, str(tmp_path))
    decks = {}

    def fake_run(name, text):
        decks[name] = text
        raise _Stop

    monkeypatch.setattr(sb, "run", fake_run)
    monkeypatch.delenv("KAWVO_RELTOL", raising=False)
    assert sb.reltol_option() == ""
    with pytest.raises(_Stop):
        sb.search(1.8)
    assert ".option" not in decks["search.sp"]
    monkeypatch.setenv("KAWVO_RELTOL", "1e-5")
    assert sb.reltol_option() == ".option reltol=1e-5 trtol=700\n"
    with pytest.raises(_Stop):
        sb.search(1.8)
    d = decks["search.sp"]
    assert d.count(".option reltol=1e-5 trtol=700\n") == 1
    assert d.index(".option reltol") < d.index(".control")
    for bad in ("1e-5x", "0", "-1e-3", "2", "nan"):
        monkeypatch.setenv("KAWVO_RELTOL", bad)
        with pytest.raises(km.MeasError, match="KAWVO_RELTOL"):
            sb.reltol_option()


def test_window_count():
    # 400 MHz is the target count of 160 in 16 reference cycles; 392.9 MHz 157.16
    assert sb.window_count(400e6) == pytest.approx(160.0)
    assert sb.window_count(392.9e6) == pytest.approx(157.16)


def _pwl_value(line, t):
    """The value of a 'vcN cN_drv 0 pwl(...)' line at time t (s)."""
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(x.rstrip("n")) * 1e-9 for x in body[0::2]]
    return float(np.interp(t, times, [float(x) for x in body[1::2]]))


def test_settle_sources_codes_in_turn():
    codes = [8, 4, 6, 7, 2]
    text, steps, t_end = sb.settle_sources(codes, 1.8, t_first=1e-6, hold=1.5e-6)
    lines = text.splitlines()
    assert [ln.split()[0] for ln in lines] == ["vc0", "vc1", "vc2", "vc3"]
    assert steps == pytest.approx([1e-6, 2.5e-6, 4e-6, 5.5e-6, 7e-6])
    assert t_end == pytest.approx(8.5e-6)

    def code_at(t):
        return sum(int(_pwl_value(ln, t) > 0.9) << b for b, ln in enumerate(lines))
    assert code_at(0.5e-6) == 0
    assert [code_at(ts + 0.75e-6) for ts in steps] == codes
    assert [code_at(ts - 1e-12) for ts in steps] == [0] + codes[:-1]


@pytest.mark.parametrize("codes", [[], [0, 8], [8, 8, 4]])
def test_settle_sources_refuses_repeats(codes):
    with pytest.raises(km.MeasError, match="differ"):
        sb.settle_sources(codes, 1.8)


def _write_settled(path, codes, settled, recoveries, t_first=0.5e-6, hold=1.5e-6):
    """A settled-run record: code 0, then codes[k] from t_first + k hold, its carrier
    settled[k] + a exp(-(t - t_step) / tau)."""
    dt = 0.125e-9
    t = np.arange(0.0, t_first + hold * len(codes), dt)
    f = np.full_like(t, 370e6)
    code_t = np.zeros(len(t), int)
    for k, (c, fs, (a, tau)) in enumerate(zip(codes, settled, recoveries)):
        ts = t_first + k * hold
        after = t >= ts
        f[after] = fs + a * np.exp(-(t[after] - ts) / tau)
        code_t[after] = c
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * dt)])
    s = 0.5 * np.sin(phase)
    cols = [t, 0.9 + s, 0.9 - s] + [1.8 * ((code_t >> b) & 1) for b in range(4)]
    names = ["time", "v(tankp)", "v(tankn)"] + [f"v(code{b})" for b in range(4)]
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        np.savetxt(fh, np.column_stack(cols), fmt="%.10e")


def test_settled_carriers_known(tmp_path):
    codes = [8, 4, 6]
    settled = [392.9e6, 411.2e6, 401.7e6]
    recoveries = [(-0.3e6, 150e-9), (0.2e6, 200e-9), (-0.1e6, 150e-9)]
    path = tmp_path / "settled.dat"
    _write_settled(path, codes, settled, recoveries)
    out, step = sb.settled_carriers(str(path), 1.8, codes)
    assert step == pytest.approx(0.125e-9, rel=1e-6)
    for (f_set, drift), fs in zip(out, settled):
        assert f_set == pytest.approx(fs, abs=3e3)
        assert 0 <= drift < 3e3
    with pytest.raises(km.MeasError, match="expected"):
        sb.settled_carriers(str(path), 1.8, [8, 4, 7])


def test_settled_carriers_not_settled(tmp_path):
    # 500 ns on the second code: 43 kHz over the hold's last 0.5 us
    path = tmp_path / "settled.dat"
    _write_settled(path, [8, 4], [392.9e6, 411.2e6], [(-0.3e6, 150e-9), (0.5e6, 500e-9)])
    with pytest.raises(km.MeasError, match="not settled"):
        sb.settled_carriers(str(path), 1.8, [8, 4])


@pytest.mark.parametrize("order", [1, -1])
def test_trial_errors_sign_and_worst(order):
    trials = [(8, 392.8e6), (4, 411.0e6), (6, 401.9e6)][::order]
    settled = [(392.9e6, 1e3), (411.2e6, 1e3), (401.6e6, 1e3)][::order]
    errors, worst = sb.trial_errors(trials, settled)
    assert errors == pytest.approx([-0.1e6, -0.2e6, 0.3e6][::order], abs=1.0)
    assert worst == pytest.approx(0.3e6, abs=1.0)
    with pytest.raises(km.MeasError, match="trials against"):
        sb.trial_errors(trials, settled[:-1])
    with pytest.raises(km.MeasError):
        sb.trial_errors([], [])


def _log(folder, lines, name="run.log"):
    d = folder / "spec" / "search" / "tt"
    d.mkdir(parents=True, exist_ok=True)
    (d / name).write_text("ngspice banner\n" + "\n".join(lines) + "\n")


def test_trial_table_side_by_side(tmp_path):
    a, b = tmp_path / "default", tmp_path / "reltol_1e-5"
    _log(a, ["search_code = 6", "trial_0_code = 8", "trial_0_mhz = 392.900",
             "trial_0_count = 157.16", "trial_1_code = 4", "trial_1_count = 164.48"])
    _log(b, ["trial_0_code = 8", "trial_0_count = 157.20", "trial_1_code = 4",
             "trial_1_count = 164.50", "trial_2_code = 6", "trial_2_count = 160.70"])
    lines = sb.trial_table([str(a), str(b)])
    assert "default" in lines[0] and "reltol_1e-5" in lines[0]
    assert lines[1].split() == ["0", "8", "157.16", "8", "157.20"]
    assert lines[2].split() == ["1", "4", "164.48", "4", "164.50"]
    assert lines[3].split() == ["2", "-", "6", "160.70"]


def test_trial_table_missing_or_garbled(tmp_path):
    with pytest.raises(km.MeasError, match="0 logs"):
        sb.trial_table([str(tmp_path)])
    _log(tmp_path, ["trial_0_code = 8", "trial_0_count = 157.16"])
    _log(tmp_path, ["trial_0_code = 8", "trial_0_count = 157.16"], name="post.log")
    with pytest.raises(km.MeasError, match="2 logs"):
        sb.trial_table([str(tmp_path)])
    os.remove(tmp_path / "spec" / "search" / "tt" / "post.log")
    _log(tmp_path, ["trial_0_code = 8", "trial_0_count = x"])
    with pytest.raises(km.MeasError, match="trial 0"):
        sb.trial_table([str(tmp_path)])
    _log(tmp_path, ["trial_0_code = 8"])
    with pytest.raises(km.MeasError, match="trial 0"):
        sb.trial_table([str(tmp_path)])


def test_median_step_known_and_failures():
    # 50 ps to 2 us, then 20 ps for 0.5 us: the median after 0.5 us is 50 ps, after 2.2 us
    # 20 ps
    t = np.concatenate([np.arange(0.0, 2e-6, 50e-12), 2e-6 + np.arange(0.0, 0.5e-6, 20e-12)])
    assert sb.median_step(t, 0.5e-6) == pytest.approx(50e-12, rel=1e-6)
    assert sb.median_step(t, 2.2e-6) == pytest.approx(20e-12, rel=1e-6)
    with pytest.raises(km.MeasError, match="no increasing"):
        sb.median_step(t, 3.5e-6)
    with pytest.raises(km.MeasError, match="no increasing"):
        sb.median_step(np.array([0.0, 1e-9, 1e-9, 1e-9]), 0.0)
