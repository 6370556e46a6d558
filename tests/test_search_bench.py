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
