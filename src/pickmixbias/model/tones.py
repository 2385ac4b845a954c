# ------------------------------------------------------------------------------
# tones.py
# Tones and the analysis window
# ------------------------------------------------------------------------------
"""LO, RF and IF at 21, 26 and 5 GHz, each a whole number of cycles in the 1 ns window."""

from __future__ import annotations

F_LO_HZ = 21e9
F_RF_HZ = 26e9
F_IF_HZ = 5e9
WINDOW_S = 1e-9  # holds 21, 26 and 5 whole cycles
STEP_S = 0.5e-12  # uniform sample step; FFT bins every 1 GHz


def cycles(f_hz: float, window_s: float = WINDOW_S) -> float:
    return f_hz * window_s


def bin_of(f_hz: float, window_s: float = WINDOW_S) -> int:
    """The FFT bin of a tone; raises ValueError unless the window holds whole cycles of it."""
    n = cycles(f_hz, window_s)
    k = round(n)
    if k < 1 or abs(n - k) > 1e-9 * max(1.0, n):
        raise ValueError(f"a {window_s} s window holds {n} cycles of {f_hz} Hz, not a whole number")
    return k


def samples_per_window(window_s: float = WINDOW_S, step_s: float = STEP_S) -> int:
    n = window_s / step_s
    k = round(n)
    if abs(n - k) > 1e-9 * n:
        raise ValueError(f"a {window_s} s window is not a whole number of {step_s} s steps")
    return k


def check() -> None:
    """The window holds whole cycles of every tone, and the IF is LO minus RF in size."""
    for f in (F_LO_HZ, F_RF_HZ, F_IF_HZ):
        bin_of(f)
    if abs(abs(F_RF_HZ - F_LO_HZ) - F_IF_HZ) > 1.0:
        raise ValueError("f_IF is not |f_RF - f_LO|")


check()
