# ------------------------------------------------------------------------------
# bias.py
# V_b for a target gm_c: Eq. 34 and the model's inverse
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

import numpy as np
from scipy.optimize import brentq

from pickmixbias.model import device, mixer
from pickmixbias.model import tones
from pickmixbias.model.params import ModelParams

IDC_CAP_A = 3e-3            # the specification's idc row
CUTOFF_CURRENT_A = 1e-9     # DC current at the LO peak below which the device counts as cut off
CAP_SCAN_POINTS = 41
SCAN_POINTS = 121
CAP_TOLERANCE_V = 1e-5
VB_TOLERANCE_V = 1e-7

# Eq. 34 as printed: 2 + [(pi + 11)/4 + 11/12] e^(A_L/V_T)
EQ34_PRINTED_CONSTANT = (math.pi + 11.0) / 4.0 + 11.0 / 12.0
# the same step re-derived at phi = pi/2 (docs/derivations.md, section 6)
EQ34_DERIVED_CONSTANT = math.pi / 4.0 + 1.0 / 3.0


class Unreachable(device.ModelError):
    """A target the model does not reach inside the scanned bias range."""


# ==============================================================================
# Eq. 34
# ==============================================================================

def _quick_inputs(a_l_v: float, gmc_s: float) -> None:
    if not (math.isfinite(a_l_v) and a_l_v > 0):
        raise device.ModelError(f"A_L must be finite and > 0, got {a_l_v}")
    if not (math.isfinite(gmc_s) and gmc_s > 0):
        raise device.ModelError(f"the target gm_c must be finite and > 0, got {gmc_s}")


def eq34_printed(a_l_v: float, gmc_s: float, is_a: float, vt_v: float, nqb: float = 1.0) -> float:
    _quick_inputs(a_l_v, gmc_s)
    denominator = is_a * (2.0 + EQ34_PRINTED_CONSTANT * math.exp(a_l_v / vt_v))
    return vt_v * math.log(2.0 * math.pi * gmc_s * a_l_v * nqb / denominator)


def eq34_derived(a_l_v: float, gmc_s: float, is_a: float, nf: float, vt_v: float, nqb: float = 1.0) -> float:
    _quick_inputs(a_l_v, gmc_s)
    n_vt = nf * vt_v
    denominator = is_a * (2.0 + EQ34_DERIVED_CONSTANT * math.exp(a_l_v / n_vt))
    return n_vt * math.log(2.0 * math.pi * gmc_s * a_l_v * nqb / denominator)


# ==============================================================================
# Numeric inverse of the refined model
# ==============================================================================

def first_upward_crossing(values: np.ndarray, target: float) -> int | None:
    """Index i of the first cell with values[i] < target <= values[i + 1], or None."""
    v = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(v)):
        raise device.ModelError("a scanned value is not finite")
    hits = np.nonzero((v[:-1] < target) & (v[1:] >= target))[0]
    return int(hits[0]) if hits.size else None


def root_in_cell(fn: Callable[[float], float], lo: float, hi: float, target: float, xtol: float) -> float:
    """brentq of fn - target on one grid cell whose ends the scan found on either side."""
    f_lo, f_hi = fn(lo) - target, fn(hi) - target
    if f_hi == 0:
        return hi
    if f_lo * f_hi > 0:
        raise device.ModelError(f"the cell [{lo:.6f}, {hi:.6f}] V no longer brackets {target:.6g}")
    return float(brentq(lambda v: fn(v) - target, lo, hi, xtol=xtol))


@dataclass(frozen=True)
class BiasChoice:
    """The bias the refined model gives for a target gm_c at one A_L, with Eq. 34 beside it."""

    a_l_v: float
    gmc_target_s: float
    v_b_v: float
    gmc_s: float
    idc_a: float
    v_cutoff_v: float       # the scan's lower end
    v_cap_v: float          # the scan's upper end: LO-on DC current at the cap
    eq34_printed_v: float
    eq34_derived_v: float
    model: str = mixer.REFINED

    def report(self) -> list[str]:
        return [
            f"a_l_mv = {self.a_l_v * 1e3:.4g}",
            f"gmc_target_ms = {self.gmc_target_s * 1e3:.4g}",
            f"v_b_{self.model}_mv = {self.v_b_v * 1e3:.4f}",
            f"gmc_{self.model}_ms = {self.gmc_s * 1e3:.4g}",
            f"idc_{self.model}_ma = {self.idc_a * 1e3:.4g}",
            f"v_scan_low_mv = {self.v_cutoff_v * 1e3:.4f}",
            f"v_scan_high_mv = {self.v_cap_v * 1e3:.4f}",
            f"v_b_eq34_printed_mv = {self.eq34_printed_v * 1e3:.4f}",
            f"v_b_eq34_derived_mv = {self.eq34_derived_v * 1e3:.4f}",
        ]


def solve_vb(params: ModelParams, a_l_v: float, gmc_target_s: float, idc_cap_a: float = IDC_CAP_A,
             f_lo_hz: float = tones.F_LO_HZ) -> BiasChoice:
    """The lowest V_b where the refined gm_c reaches the target, scanning from cut-off to the DC cap."""
    _quick_inputs(a_l_v, gmc_target_s)
    if not (math.isfinite(idc_cap_a) and idc_cap_a > CUTOFF_CURRENT_A):
        raise device.ModelError(f"the DC current cap must be finite and above {CUTOFF_CURRENT_A} A, got {idc_cap_a}")
    gp = params.gp

    def both(v_b: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        return mixer.refined(params, a_l_v, v_b, f_lo_hz)

    gmc_at = lambda v: float(both(np.array([v]))[0][0])
    idc_at = lambda v: float(both(np.array([v]))[1][0])

    # scan range: cut-off to the LO-on DC cap
    v_cut = float(device.external_for_current(gp, np.array([CUTOFF_CURRENT_A]))[0]) - a_l_v
    v_top = float(device.external_for_current(gp, np.array([10.0 * idc_cap_a]))[0])
    coarse = np.linspace(v_cut, v_top, CAP_SCAN_POINTS)
    cell = first_upward_crossing(both(coarse)[1], idc_cap_a)
    if cell is None:
        raise device.ModelError(f"the LO-on DC current does not reach {idc_cap_a * 1e3:.3g} mA by V_b = {v_top:.3f} V")
    v_cap = root_in_cell(idc_at, coarse[cell], coarse[cell + 1], idc_cap_a, CAP_TOLERANCE_V)

    # first upward crossing of the target
    grid = np.linspace(v_cut, v_cap, SCAN_POINTS)
    gmc = both(grid)[0]
    cell = first_upward_crossing(gmc, gmc_target_s)
    if cell is None:
        best = int(np.argmax(gmc))
        raise Unreachable(
            f"gm_c = {gmc_target_s * 1e3:.4g} mS is out of reach at A_L = {a_l_v * 1e3:.4g} mV: the largest is "
            f"{gmc[best] * 1e3:.4g} mS at V_b = {grid[best] * 1e3:.2f} mV, with the LO-on DC current "
            f"at most {idc_cap_a * 1e3:.4g} mA"
        )
    v_b = root_in_cell(gmc_at, grid[cell], grid[cell + 1], gmc_target_s, VB_TOLERANCE_V)
    gmc_b, idc_b = both(np.array([v_b]))
    return BiasChoice(
        a_l_v=a_l_v,
        gmc_target_s=gmc_target_s,
        v_b_v=v_b,
        gmc_s=float(gmc_b[0]),
        idc_a=float(idc_b[0]),
        v_cutoff_v=v_cut,
        v_cap_v=v_cap,
        eq34_printed_v=eq34_printed(a_l_v, gmc_target_s, gp.is_a, gp.vt_v),
        eq34_derived_v=eq34_derived(a_l_v, gmc_target_s, gp.is_a, gp.nf, gp.vt_v),
    )


def settled_vb(params: ModelParams, load: mixer.IfLoad, i_dc_a: float, a_l_v: float = 0.3) -> float:
    """The V_b where the bias loop settles: the LO-on DC current, no RF, is i_dc_a, the collector at
    the load's level for that current."""
    from pickmixbias.model import linearity

    return linearity.lo_only_vb(params, i_dc_a, float(load.level_v(i_dc_a)), a_l_v)
