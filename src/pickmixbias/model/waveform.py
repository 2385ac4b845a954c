# ------------------------------------------------------------------------------
# waveform.py
# Clipped-cosine collector current and its Fourier coefficients
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

K_MIN = 1.0
K_MAX = 2.0
# Eq. 12 divides by k - 1; within this distance of k = 1 the limit form (Eq. 14) is used.
K_UNITY_BAND = 1e-6


class WaveformError(ValueError):
    """An input the waveform model does not accept."""


@dataclass(frozen=True)
class WaveShape:
    """Shape terms of the clipped cosine, fitted once a corner."""

    m_per_v: float          # slope of k against V_b (Eq. 16)
    f: float                # offset of k (Eq. 16)
    knee_fraction: float    # V_tt is the V_be' where the DC current is this fraction of I_pk

    def __post_init__(self) -> None:
        for name in ("m_per_v", "f", "knee_fraction"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise WaveformError(f"{name} must be a finite number, got {value!r}")
        if not 0.0 < self.knee_fraction < 1.0:
            raise WaveformError(f"knee_fraction must lie between 0 and 1, got {self.knee_fraction}")

    def k(self, v_b_v: np.ndarray | float) -> np.ndarray:
        return k_of(v_b_v, self.m_per_v, self.f)


# ---- T1 and k -----------------------------------------------------------------

def k_of(v_b_v: np.ndarray | float, m_per_v: float, f: float) -> np.ndarray:
    """Eq. 16, clipped to [1, 2]."""
    return np.clip(m_per_v * np.asarray(v_b_v, dtype=float) + f, K_MIN, K_MAX)


def t1_s(v_tt_v, v_b_v, a_l_v, tp_s: float) -> np.ndarray:
    """Eq. 15 with the arccos argument clipped to [-1, 1]; Tp/2 where A_L = 0."""
    v_tt_v, v_b_v, a_l_v = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (v_tt_v, v_b_v, a_l_v)))
    if np.any(a_l_v < 0) or not np.all(np.isfinite(a_l_v)):
        raise WaveformError("A_L must be finite and >= 0")
    driven = a_l_v > 0
    arg = np.divide(v_tt_v - v_b_v, a_l_v, out=np.zeros_like(a_l_v), where=driven)
    t1 = tp_s / (2 * math.pi) * np.arccos(np.clip(arg, -1.0, 1.0))
    return np.where(driven, t1, tp_s / 2)


def _check(t1, k, tp_s: float) -> None:
    t1 = np.asarray(t1, dtype=float)
    k = np.asarray(k, dtype=float)
    if np.any(t1 < 0) or np.any(t1 > tp_s / 2 * (1 + 1e-12)):
        raise WaveformError("T1 must lie in [0, Tp/2]")
    if np.any(k < K_MIN) or np.any(k > K_MAX):
        raise WaveformError("k must lie in [1, 2]")


# ---- waveform (Eqs. 9-11) ---------------------------------------------------------

def current(t_s, i_bm_a, i_pk_a, t1, k, tp_s: float) -> np.ndarray:
    """The collector current at times t (any, folded into one period)."""
    _check(t1, k, tp_s)
    t = np.mod(np.asarray(t_s, dtype=float), tp_s)
    swing = np.asarray(i_pk_a, dtype=float) - np.asarray(i_bm_a, dtype=float)
    rising = i_bm_a + swing * np.cos(2 * math.pi * (1 - k) + 2 * k * math.pi * t / tp_s)
    falling = i_bm_a + swing * np.cos(2 * k * math.pi * t / tp_s)
    return np.where(t <= t1, falling, np.where(t >= tp_s - t1, rising, 0.0))


# ---- Fourier coefficients (Eqs. 12-14, 30) ----------------------------------------

def _sinc_term(n: int, k, phi) -> np.ndarray:
    """sin((k - n) phi) / (k - n), and its limit phi where k = n."""
    d = np.asarray(k, dtype=float) - n
    near = np.abs(d) < K_UNITY_BAND
    safe = np.where(near, 1.0, d)
    return np.where(near, phi, np.sin(d * phi) / safe)


def c0k(i_bm_a, i_pk_a, t1, k, tp_s: float) -> np.ndarray:
    """Eq. 13: the DC component."""
    _check(t1, k, tp_s)
    phi = 2 * math.pi * np.asarray(t1, dtype=float) / tp_s
    return 2 * i_bm_a * t1 / tp_s + (i_pk_a - i_bm_a) / (k * math.pi) * np.sin(k * phi)


def c11(i_bm_a, i_pk_a, t1, tp_s: float) -> np.ndarray:
    """Eq. 14: the fundamental at k = 1."""
    _check(t1, 1.0, tp_s)
    phi = 2 * math.pi * np.asarray(t1, dtype=float) / tp_s
    swing = np.asarray(i_pk_a, dtype=float) - i_bm_a
    return 2 * i_bm_a / math.pi * np.sin(phi) + 2 * swing * t1 / tp_s + swing / (2 * math.pi) * np.sin(2 * phi)


def c1k(i_bm_a, i_pk_a, t1, k, tp_s: float) -> np.ndarray:
    """Eq. 12, or Eq. 14 where k is within K_UNITY_BAND of 1."""
    _check(t1, k, tp_s)
    k = np.asarray(k, dtype=float)
    phi = 2 * math.pi * np.asarray(t1, dtype=float) / tp_s
    swing = np.asarray(i_pk_a, dtype=float) - i_bm_a
    general = 2 * i_bm_a / math.pi * np.sin(phi) + swing / math.pi * (
        np.sin((k + 1) * phi) / (k + 1) + _sinc_term(1, k, phi)
    )
    return np.where(np.abs(k - 1) < K_UNITY_BAND, c11(i_bm_a, i_pk_a, t1, tp_s), general)


def c3k(i_bm_a, i_pk_a, t1, k, tp_s: float) -> np.ndarray:
    """Eq. 30: the third harmonic (k - 3 never vanishes for k in [1, 2])."""
    _check(t1, k, tp_s)
    phi = 2 * math.pi * np.asarray(t1, dtype=float) / tp_s
    swing = np.asarray(i_pk_a, dtype=float) - i_bm_a
    return 2 * i_bm_a / (3 * math.pi) * np.sin(3 * phi) + swing / math.pi * (
        np.sin((k + 3) * phi) / (k + 3) + np.sin((k - 3) * phi) / (k - 3)
    )

