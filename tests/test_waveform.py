# ------------------------------------------------------------------------------
# test_waveform.py
# Clipped-cosine invariants and Fourier closed forms against an FFT
# ------------------------------------------------------------------------------

from __future__ import annotations

import math

import numpy as np
import pytest

from pickmixbias.model import waveform
from pickmixbias.model.waveform import WaveformError, WaveShape

TP = 1 / 21e9
FFT_SAMPLES = 1 << 16


def fft_coefficients(i_bm: float, i_pk: float, t1: float, k: float) -> np.ndarray:
    """Cosine coefficients C0 to C3 of the sampled waveform model."""
    t = np.arange(FFT_SAMPLES) * TP / FFT_SAMPLES
    spectrum = np.fft.rfft(waveform.current(t, i_bm, i_pk, t1, k, TP)) / FFT_SAMPLES
    out = 2 * spectrum.real[:4]
    out[0] /= 2
    return out


# ---- invariant: k in [1, 2] -----------------------------------------------------

@pytest.mark.parametrize("line, expected", [
    (0.999, 1.0), (1.001, 1.001), (1.999, 1.999), (2.001, 2.0), (-5.0, 1.0), (9.0, 2.0),
])
def test_k_is_clipped_to_one_and_two(line: float, expected: float) -> None:
    # m = 0 puts k's line exactly at f
    assert waveform.k_of(0.5, 0.0, line) == pytest.approx(expected, abs=1e-12)


def test_k_over_a_bias_sweep_stays_in_range() -> None:
    k = WaveShape(m_per_v=-3.0, f=3.5, knee_fraction=0.05).k(np.linspace(-1, 2, 301))
    assert k.min() == 1.0 and k.max() == 2.0
    assert np.all(np.diff(k) <= 0)


# ---- invariant: T1 in [0, Tp/2] -------------------------------------------------

@pytest.mark.parametrize("v_tt, v_b, a_l, expected", [
    (0.75, 0.45, 0.3, 0.0),              # argument exactly 1: never conducts
    (0.75, 0.45 - 1e-6, 0.3, 0.0),       # just past 1: clipped
    (0.75, 1.05, 0.3, TP / 2),           # argument exactly -1: always conducts
    (0.75, 1.05 + 1e-6, 0.3, TP / 2),    # just past -1: clipped
    (0.75, 0.75, 0.3, TP / 4),
    (0.75, 0.5, 0.0, TP / 2),            # no LO: the constant I_bm
])
def test_t1_limits(v_tt: float, v_b: float, a_l: float, expected: float) -> None:
    assert waveform.t1_s(v_tt, v_b, a_l, TP) == pytest.approx(expected, abs=1e-9 * TP)


def test_t1_over_a_grid_stays_in_range() -> None:
    v_b, a_l = np.meshgrid(np.linspace(0.0, 1.2, 61), np.linspace(0.0, 0.9, 46))
    t1 = waveform.t1_s(0.75, v_b, a_l, TP)
    assert t1.min() >= 0 and t1.max() <= TP / 2
    assert t1.min() == 0 and t1.max() == TP / 2


def test_t1_refuses_a_negative_lo_amplitude() -> None:
    with pytest.raises(WaveformError, match="A_L"):
        waveform.t1_s(0.75, 0.5, -0.01, TP)


# ---- invariant: C1k tends to C11 as k tends to 1 -----------------------------------

def test_c1k_tends_to_c11() -> None:
    args = (0.2e-3, 4e-3, 0.15 * TP)
    c11 = waveform.c11(*args, TP)
    gaps = [abs(waveform.c1k(*args, 1 + eps, TP) - c11) for eps in (1e-1, 1e-2, 1e-3, 1e-4, 1e-5)]
    assert all(b < a for a, b in zip(gaps, gaps[1:]))
    assert gaps[-1] < 1e-5 * c11


@pytest.mark.parametrize("eps", [0.9e-6, 1.1e-6])
def test_c1k_is_continuous_across_the_unity_band(eps: float) -> None:
    # inside the band Eq. 14 is used, just outside Eq. 12: both agree to far better than 1e-6
    args = (0.2e-3, 4e-3, 0.15 * TP)
    assert waveform.c1k(*args, 1 + eps, TP) == pytest.approx(waveform.c11(*args, TP), rel=1e-5)


# ---- invariant: C0k at A_L = 0 equals I_bm --------------------------------------

@pytest.mark.parametrize("k", [1.0, 1.5, 2.0])
def test_c0k_without_lo_is_i_bm(k: float) -> None:
    i_bm = 0.37e-3
    t1 = waveform.t1_s(0.75, 0.6, 0.0, TP)
    assert waveform.c0k(i_bm, i_bm, t1, k, TP) == pytest.approx(i_bm, rel=1e-12)
    assert waveform.c1k(i_bm, i_bm, t1, k, TP) == pytest.approx(0.0, abs=1e-15)


# ---- invariant: every closed form within 1 % of an FFT ----------------------------

CASES = [
    # i_bm, i_pk, t1 / Tp, k
    (0.0, 1e-3, 0.25, 1.0),
    (0.1e-3, 5e-3, 0.10, 1.0),
    (0.1e-3, 5e-3, 0.10, 1.3),
    (0.3e-3, 4e-3, 0.18, 1.7),
    (0.05e-3, 6e-3, 0.08, 2.0),
    (0.5e-3, 2e-3, 0.30, 1.2),
]


@pytest.mark.parametrize("i_bm, i_pk, t1_frac, k", CASES)
def test_closed_forms_match_the_fft(i_bm: float, i_pk: float, t1_frac: float, k: float) -> None:
    t1 = t1_frac * TP
    fft = fft_coefficients(i_bm, i_pk, t1, k)
    closed = {
        0: waveform.c0k(i_bm, i_pk, t1, k, TP),
        1: waveform.c1k(i_bm, i_pk, t1, k, TP),
        3: waveform.c3k(i_bm, i_pk, t1, k, TP),
    }
    for n, value in closed.items():
        # a coefficient near zero is held to 1 % of the peak current instead
        assert abs(value - fft[n]) <= 0.01 * max(abs(fft[n]), 0.01 * i_pk), (n, value, fft[n])


def test_c11_matches_the_fft() -> None:
    t1 = 0.2 * TP
    assert waveform.c11(0.2e-3, 3e-3, t1, TP) == pytest.approx(fft_coefficients(0.2e-3, 3e-3, t1, 1.0)[1], rel=0.01)


def test_half_wave_rectified_cosine() -> None:
    # k = 1, T1 = Tp/4, I_bm = 0: C0 = I_pk/pi, C1 = I_pk/2, C3 = 0
    i_pk = 2e-3
    assert waveform.c0k(0.0, i_pk, TP / 4, 1.0, TP) == pytest.approx(i_pk / math.pi, rel=1e-12)
    assert waveform.c1k(0.0, i_pk, TP / 4, 1.0, TP) == pytest.approx(i_pk / 2, rel=1e-12)
    assert waveform.c3k(0.0, i_pk, TP / 4, 1.0, TP) == pytest.approx(0.0, abs=1e-15)


# ---- bad input -------------------------------------------------------------------

@pytest.mark.parametrize("t1, k", [(-1e-15, 1.5), (TP / 2 * 1.001, 1.5), (0.1 * TP, 0.99), (0.1 * TP, 2.01)])
def test_out_of_range_t1_or_k_is_refused(t1: float, k: float) -> None:
    with pytest.raises(WaveformError):
        waveform.c1k(0.0, 1e-3, t1, k, TP)


@pytest.mark.parametrize("kwargs", [
    {"m_per_v": float("nan"), "f": 2.0, "knee_fraction": 0.05},
    {"m_per_v": -2.0, "f": "2", "knee_fraction": 0.05},
    {"m_per_v": -2.0, "f": 2.0, "knee_fraction": 0.0},
    {"m_per_v": -2.0, "f": 2.0, "knee_fraction": 1.0},
])
def test_bad_shape_is_refused(kwargs: dict) -> None:
    with pytest.raises(WaveformError):
        WaveShape(**kwargs)
