# ------------------------------------------------------------------------------
# ranges.py
# Model points outside the card's or the fit's range
# ------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from pickmixbias import kit
from pickmixbias.model.device import ModelError
from pickmixbias.model.params import ModelParams

# The fitter's waveform grid: every fit holds over these A_L and V_b, V_b moved by the slope away from
# GRID_TEMP_C. It reaches 0.80 V for the peaks of the LO trade at 7 dB less drive.
TRAN_VB_V = (0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80)
TRAN_AL_V = (0.134, 0.2, 0.3, 0.4)       # 0.134 V is the LO-trade row's drive, 7 dB under 0.3 V
TRAN_VB_SLOPE_V_PER_K = -0.8e-3          # the grid's peaks lie at 1 to 24 mA
GRID_TEMP_C = 27.0


def tran_grid_vb(temp_c: float) -> tuple[float, ...]:
    """V_b of the waveform grid at temp_c, to the mV."""
    shift = TRAN_VB_SLOPE_V_PER_K * (temp_c - GRID_TEMP_C)
    return tuple(round(v + shift, 3) for v in TRAN_VB_V)


@dataclass(frozen=True)
class Limits:
    """Where a fit's prediction stands: the card's valid range and what the fit was made over."""

    ic_max_a: float            # card: 3 mA x Nx of the whole device
    vbe_max_v: float           # card: external V_BE
    a_l_v: tuple[float, float]   # fit: LO amplitudes k was fitted over
    v_b_v: tuple[float, float]   # fit: DC base voltages of its waveform grid


def limits(params: ModelParams) -> Limits:
    """The limits of one fit; a fit that states no device size can't be held to the card."""
    if not params.device or "nx" not in params.device or "units" not in params.device:
        raise ModelError(f"{params.source}: the fit states no device size (nx, units), so the card's range can't be held")
    card = kit.hbt_range()
    nx_total = int(params.device["nx"]) * int(params.device["units"])
    grid = tran_grid_vb(params.ambient_c)
    return Limits(
        ic_max_a=card.ic_max_a_per_nx * nx_total,
        vbe_max_v=card.vbe_max_v,
        a_l_v=(min(TRAN_AL_V), max(TRAN_AL_V)),
        v_b_v=(min(grid), max(grid)),
    )


def outside(params: ModelParams, a_l_v, v_b_v, i_pk_a) -> dict[str, np.ndarray]:
    """For each reason, where the points (A_L, V_b, peak collector current) break it; all False is a prediction."""
    lim = limits(params)
    a_l, v_b, i_pk = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (a_l_v, v_b_v, i_pk_a)))
    tolerance = 1e-9
    return {
        f"peak collector current over the card's {lim.ic_max_a * 1e3:.3g} mA": i_pk > lim.ic_max_a * (1 + tolerance),
        f"V_b + A_L over the card's V_BE of {lim.vbe_max_v:g} V": v_b + a_l > lim.vbe_max_v + tolerance,
        f"A_L outside the fitted {lim.a_l_v[0]:g} to {lim.a_l_v[1]:g} V": (a_l < lim.a_l_v[0] - tolerance)
        | (a_l > lim.a_l_v[1] + tolerance),
        f"V_b outside the fit's {lim.v_b_v[0]:.3f} to {lim.v_b_v[1]:.3f} V": (v_b < lim.v_b_v[0] - tolerance)
        | (v_b > lim.v_b_v[1] + tolerance),
    }


def reasons(flags: dict[str, np.ndarray]) -> list[str]:
    """The reasons that any point breaks."""
    return [reason for reason, hit in flags.items() if np.any(hit)]
