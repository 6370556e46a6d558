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
