# ------------------------------------------------------------------------------
# linearity.py
# Refined IP1dB: G_c against A_R with the LO-on DC current held
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from pickmixbias.model import device, mixer, tones
from pickmixbias.model.params import ModelParams

COMPRESSION_DB = 1.0
A_L_V = 0.3
A_R_REFERENCE_V = 2e-3     # G_c is compressed relative to its value here

RF_PHASES = 32             # RF samples a period on the two-tone torus
HOLD_TOLERANCE = 1e-7      # relative error of the held DC current
HOLD_ITERATIONS_MAX = 30
A_R_SCAN_V = np.arange(4e-3, 0.2401, 4e-3)
FINE_POINTS = 17
DRIVE_TOLERANCE_V = 1e-10  # the static drive's V_be against the sample's
DRIVE_ITERATIONS_MAX = 20


# ==============================================================================
# The 1 dB point of a gain curve
# ==============================================================================

def crossing(a_r_v, gain_db, level_db: float) -> float:
    """The A_R at which the gain first falls to level_db, read linearly in A_R^2 between the steps around it.

    A_R must rise from step to step and the first gain must lie above the level. A curve that
    never reaches the level fails: it is no IP1dB, however large.
    """
    a_r, gain = np.asarray(a_r_v, dtype=float), np.asarray(gain_db, dtype=float)
    if a_r.ndim != 1 or a_r.shape != gain.shape or a_r.size < 2:
        raise device.ModelError(f"a compression curve needs two or more steps of A_R and gain, got {a_r.size} and {gain.size}")
    if not (np.all(np.isfinite(a_r)) and np.all(np.isfinite(gain))):
        raise device.ModelError("a step's A_R or gain is not a finite number")
    if np.any(np.diff(a_r) <= 0) or a_r[0] <= 0:
        raise device.ModelError(f"A_R does not rise from step to step: {np.round(a_r * 1e3, 3).tolist()} mV")
    if gain[0] <= level_db:
        raise device.ModelError(f"the first step is already {gain[0]:.3f} dB, at or under {level_db:g} dB")
    under = np.nonzero(gain <= level_db)[0]
    if not under.size:
        raise device.ModelError(f"the steps never reach {-level_db:g} dB of compression: the last is {gain[-1]:.3f} dB "
                         f"at A_R = {a_r[-1] * 1e3:.2f} mV")
    k = int(under[0])
    low, high = a_r[k - 1] ** 2, a_r[k] ** 2
    return float(math.sqrt(low + (gain[k - 1] - level_db) * (high - low) / (gain[k - 1] - gain[k])))


# ==============================================================================
# The model: G_c against A_R with the LO-on DC current held
# ==============================================================================

@dataclass(frozen=True)
class StaticDrive:
    """Each sample of the periodic solution as a DC point: the external V_be' that gives its internal
    V_be with the external collector held at the solution's level, and the nodes there."""

    v_be_v: np.ndarray
    v_ce_v: np.ndarray
    nodes: tuple[np.ndarray, np.ndarray, np.ndarray]


def static_drive(gp: device.GpParams, solution: device.LoSolution) -> StaticDrive:
    """Newton on V_be' until the static solve returns each sample's internal V_be."""
    per_point = device.column(gp)
    u = solution.v_be_v
    v_ce = np.broadcast_to(np.asarray(solution.vce_v, dtype=float)[..., None], u.shape)
    k = device.intrinsic(per_point, u, solution.v_ce_v)
    i_b, i_c = k.i_be + k.i_bc, k.i_t - k.i_bc
    drive = u + per_point.re_ohm * (i_b + i_c) + per_point.rb_ohm * i_b
    guess = (u, solution.v_ce_v, solution.v_cx_v)
    for _ in range(DRIVE_ITERATIONS_MAX):
        nodes = device.static_point(per_point, drive, v_ce, guess)
        miss = u - nodes.u
        if np.max(np.abs(miss)) < DRIVE_TOLERANCE_V:
            return StaticDrive(drive, v_ce, (nodes.u, nodes.w, nodes.x))
        slope, _ = device.quasi_static(per_point, nodes)
        drive = drive + miss / slope
        guess = (nodes.u, nodes.w, nodes.x)
    raise device.ModelError(f"the static drive of the periodic solution did not settle in {DRIVE_ITERATIONS_MAX} steps")


@dataclass(frozen=True)
class TwoTone:
    """The LO-on DC current and IF current with an RF tone on, and the DC current's slope in V_b."""

    i_dc_a: np.ndarray
    i_if_a: np.ndarray
    slope_s: np.ndarray


def with_rf(gp: device.GpParams, solution: device.LoSolution, a_r_v, phases: int = RF_PHASES) -> TwoTone:
    """A_R cos(theta_RF) added to the LO's static drive, quasi-statically, averaged over both phases.

    The IF is the e^(j(theta_RF - theta_LO)) term. For a small A_R, i_if / A_R is the quasi-static
    g1/2 of the static drive, the charges left out.
    """
    static = static_drive(gp, solution)
    drive = static.v_be_v
    a_r = np.broadcast_to(np.asarray(a_r_v, dtype=float), drive.shape[:-1])
    if not np.all(np.isfinite(a_r)) or np.any(a_r < 0):
        raise device.ModelError("A_R must be finite and >= 0")
    steps = drive.shape[-1]
    theta_lo = 2 * math.pi * np.arange(steps) / steps
    theta_rf = 2 * math.pi * np.arange(phases) / phases
    full = drive[..., :, None] + a_r[..., None, None] * np.cos(theta_rf)
    spread = lambda x: np.broadcast_to(x[..., :, None], full.shape).ravel()  # noqa: E731

    # a stack of fits: each point's parameters over its samples, flat
    flat = device.spread(gp, steps * phases)
    nodes = device.static_point(flat, full.ravel(), spread(static.v_ce_v), tuple(spread(n) for n in static.nodes))
    _, g = device.quasi_static(flat, nodes)
    ic = nodes.e.i.reshape(full.shape)
    phasor = np.exp(-1j * (theta_rf[None, :] - theta_lo[:, None]))
    return TwoTone(
        i_dc_a=ic.mean(axis=(-2, -1)),
        i_if_a=2 * np.abs(np.mean(ic * phasor, axis=(-2, -1))),
        slope_s=g.reshape(full.shape).mean(axis=(-2, -1)),
    )


@dataclass(frozen=True)
class Compression:
    """gm_c against A_R, V_b re-solved at each A_R so that the LO-on DC current stays at i_dc_a."""

    a_r_v: np.ndarray
    v_b_v: np.ndarray
    gmc_s: np.ndarray
    i_dc_a: np.ndarray

    def db(self, reference_s: float) -> np.ndarray:
        return 20 * np.log10(self.gmc_s / reference_s)


def lo_only_vb(params: ModelParams, i_dc_a: float, v_c_v: float, a_l_v: float = A_L_V) -> float:
    """The V_b at which the LO-on DC current with no RF is i_dc_a, the collector at v_c_v."""
    return float(held(params, 0.0, i_dc_a, v_c_v, a_l_v).v_b_v[0])


def held(params: ModelParams, a_r_v, i_dc_a: float, v_c_v: float, a_l_v: float = A_L_V,
         start_v=None) -> Compression:
    """gm_c at each A_R with V_b moved so that the LO-on DC current, RF on, is i_dc_a, as the bias loop holds it.

    Newton on the log of the DC current, from the V_b at which DC alone carries i_dc_a (above
    the root, where the steps come down to it monotonically) unless a start is given. The LO's
    periodic solution is solved again at each step; the slope is the mean small-signal gain.
    """
    gp = params.gp
    a_r = np.atleast_1d(np.asarray(a_r_v, dtype=float))
    if not (math.isfinite(i_dc_a) and i_dc_a > 0):
        raise device.ModelError(f"the held DC current must be finite and > 0, got {i_dc_a}")
    if start_v is None:
        start_v = device.external_for_current(gp, np.full(a_r.shape, i_dc_a), np.broadcast_to(v_c_v, a_r.shape))
    v_b = np.broadcast_to(np.asarray(start_v, dtype=float), a_r.shape).copy()
    for _ in range(HOLD_ITERATIONS_MAX):
        solution = device.lo_periodic(gp, v_b, a_l_v, tones.F_LO_HZ, vce_v=v_c_v)
        two = with_rf(gp, solution, a_r)
        ratio = np.log(two.i_dc_a / i_dc_a)
        if np.max(np.abs(ratio)) < HOLD_TOLERANCE:
            with np.errstate(divide="ignore", invalid="ignore"):
                gmc = np.where(a_r > 0, two.i_if_a / np.where(a_r > 0, a_r, 1.0), np.nan)
            return Compression(a_r, v_b, gmc, two.i_dc_a)
        v_b = v_b - ratio * two.i_dc_a / two.slope_s
    raise device.ModelError(f"V_b holding {i_dc_a * 1e3:.4g} mA did not settle in {HOLD_ITERATIONS_MAX} steps")


def fixed(params: ModelParams, a_r_v, v_b_v: float, v_c_v: float, a_l_v: float = A_L_V) -> Compression:
    """gm_c at each A_R with V_b held, as the paper's IP1dB takes it."""
    gp = params.gp
    a_r = np.atleast_1d(np.asarray(a_r_v, dtype=float))
    solution = device.lo_periodic(gp, np.full(a_r.shape, v_b_v), a_l_v, tones.F_LO_HZ, vce_v=v_c_v)
    two = with_rf(gp, solution, a_r)
    return Compression(a_r, np.full(a_r.shape, v_b_v), two.i_if_a / a_r, two.i_dc_a)


@dataclass(frozen=True)
class ModelIp1db:
    """The refined IP1dB (DC held) and the paper's (V_b held), with the bias they start from."""

    refined_v: float
    paper_v: float
    v_b_v: float           # LO on, no RF, carrying i_dc_a
    v_c_v: float
    reference_s: float     # the refined gm_c at A_R_REFERENCE_V
    i_dc_a: float


def ip1db(params: ModelParams, load: mixer.IfLoad, i_dc_a: float, a_l_v: float = A_L_V,
          scan_v: np.ndarray = A_R_SCAN_V) -> ModelIp1db:
    """Both models' IP1dB at the DC current the loop holds; the collector sits at vdd - i_dc_a R_IF."""
    v_c = float(load.level_v(i_dc_a))
    v_b0 = lo_only_vb(params, i_dc_a, v_c, a_l_v)
    coarse = held(params, np.concatenate([[A_R_REFERENCE_V], scan_v]), i_dc_a, v_c, a_l_v, v_b0)
    reference = float(coarse.gmc_s[0])
    under = np.nonzero(coarse.db(reference)[1:] <= -COMPRESSION_DB)[0]
    if not under.size:
        raise device.ModelError(f"the model's G_c is never {COMPRESSION_DB:g} dB under its value at "
                                f"{A_R_REFERENCE_V * 1e3:g} mV up to A_R = {scan_v[-1] * 1e3:.0f} mV")

    # the bracketing cell again on a fine grid, read linearly in A_R^2
    k = int(under[0]) + 1
    fine_v = np.linspace(coarse.a_r_v[k - 1], coarse.a_r_v[k], FINE_POINTS)
    fine = held(params, fine_v, i_dc_a, v_c, a_l_v, np.interp(fine_v, coarse.a_r_v, coarse.v_b_v))
    refined_v = crossing(fine.a_r_v, fine.db(reference), -COMPRESSION_DB)
    paper_v = float(mixer.predict(params, a_l_v, v_b0, load).ip1db_v)
    return ModelIp1db(refined_v, paper_v, v_b0, v_c, reference, i_dc_a)
