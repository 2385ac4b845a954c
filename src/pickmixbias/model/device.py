# ------------------------------------------------------------------------------
# device.py
# Gummel-Poon npn: currents, charges and the LO-driven periodic solution
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, fields
from typing import Callable

import numpy as np

BOLTZMANN_J_PER_K = 1.380649e-23
ELECTRON_CHARGE_C = 1.602176634e-19
ZERO_CELSIUS_K = 273.15

# Exponents are clamped here; e^100 times Is is far past any bias of interest.
EXP_LIMIT = 100.0

# Periodic solution. The load's node relaxes over R_IF C, about two LO periods, which the secant
# step on its level shortens.
STEPS_PER_PERIOD = 64
PERIODS_MAX = 40
PERIODIC_TOLERANCE_V = 1e-6
STEP_LIMIT_V = 0.05       # largest Newton step of a node voltage
LEVEL_FLOOR_V = 1e-3      # the start's collector level stays above this
LEVEL_SAMPLES = 16        # LO samples of the start's quasi-static DC current
LEVEL_BISECTIONS = 24
SLOW_MODE_NOISE_V = 1e-6
SLOW_MODE_DECAY_MAX = 0.9

# Conversion matrix: sidebands f_IF + n f_LO for n = -SIDEBANDS .. SIDEBANDS
SIDEBANDS = 8

# Bracketed Newton
NEWTON_TOLERANCE_V = 1e-9
NEWTON_ITERATIONS_MAX = 80
BRACKET_V = 1.0


class ModelError(ValueError):
    """A model input out of range, or a solution that did not converge."""


# ==============================================================================
# Parameters
# ==============================================================================

POSITIVE = ("is_a", "nf", "nr", "var_v", "vaf_v", "ikf_a", "ikr_a", "bf", "br", "vje_v", "vjc_v", "vtf_v", "itf_a",
            "rci_ohm", "vo_v", "hrcf", "vce_v")
NON_NEGATIVE = ("cje_f", "cjc_f", "tf_s", "xtf", "tr_s", "rb_ohm", "re_ohm", "rc_ohm", "gamm")
BELOW_ONE = ("mje", "mjc", "fc")


@dataclass(frozen=True)
class GpParams:
    """Gummel-Poon-style parameters of one device (the whole Nx), at one temperature."""

    is_a: float         # transport saturation current
    nf: float           # forward emission coefficient
    nr: float           # reverse emission coefficient
    var_v: float        # reverse Early voltage
    vaf_v: float        # forward Early voltage
    ikf_a: float        # forward high-injection knee
    ikr_a: float        # reverse high-injection knee
    bf: float           # forward current gain (ideal base current Is/BF)
    br: float           # reverse current gain (ideal B-C base current Is/BR)
    cje_f: float        # B-E zero-bias depletion capacitance
    vje_v: float        # B-E built-in potential
    mje: float          # B-E grading
    cjc_f: float        # B-C zero-bias depletion capacitance
    vjc_v: float        # B-C built-in potential
    mjc: float          # B-C grading
    fc: float           # forward-bias depletion linearisation point, fraction of V_J
    tf_s: float         # ideal forward transit time
    xtf: float          # transit-time bias coefficient
    vtf_v: float        # transit-time V_bc dependence
    itf_a: float        # transit-time high-current parameter
    tr_s: float         # ideal reverse transit time
    rb_ohm: float       # base resistance
    re_ohm: float       # emitter resistance
    rc_ohm: float       # extrinsic collector resistance, linear (VBIC's RCX)
    rci_ohm: float      # epi under the emitter, Kull's quasi-saturation (VBIC's RCI)
    gamm: float         # epi doping term of Kull's model
    vo_v: float         # epi drift saturation voltage
    hrcf: float         # high-current factor of the epi
    temp_c: float       # device temperature
    vce_v: float        # collector held here, where no load is given (the fit's V_CE)

    def __post_init__(self) -> None:
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{item.name} must be a finite number, got {value!r}")
        for name in POSITIVE:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be > 0, got {getattr(self, name)}")
        for name in NON_NEGATIVE:
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must be >= 0, got {getattr(self, name)}")
        for name in BELOW_ONE:
            if not 0 <= getattr(self, name) < 1:
                raise ModelError(f"{name} must lie in [0, 1), got {getattr(self, name)}")
        if self.temp_c <= -ZERO_CELSIUS_K:
            raise ModelError(f"temp_c must be above absolute zero, got {self.temp_c}")

    @property
    def vt_v(self) -> float:
        """kT/q at the device temperature."""
        return BOLTZMANN_J_PER_K * (self.temp_c + ZERO_CELSIUS_K) / ELECTRON_CHARGE_C


def stack(devices: list[GpParams], counts: list[int]) -> GpParams:
    """One GpParams whose fields hold a value a point: counts[k] points of devices[k], in order.

    The model's functions take it with that many points, flat, so that several fits solve in one
    vectorised call. Each device was checked when it was made.
    """
    if not devices or len(devices) != len(counts) or min(counts) < 1:
        raise ModelError("a stack needs one point count of at least 1 for each device")
    stacked = object.__new__(GpParams)
    for item in fields(GpParams):
        values = np.repeat([float(getattr(d, item.name)) for d in devices], counts)
        object.__setattr__(stacked, item.name, values)
    return stacked


def _stacked(p: GpParams) -> bool:
    return isinstance(p.is_a, np.ndarray)


def _take(p: GpParams, index: np.ndarray) -> GpParams:
    """The points `index` of a stack; a single device as it is."""
    if not _stacked(p):
        return p
    taken = object.__new__(GpParams)
    for item in fields(GpParams):
        object.__setattr__(taken, item.name, getattr(p, item.name)[index])
    return taken


def spread(p: GpParams, samples: int) -> GpParams:
    """A stack with each point repeated `samples` times, to meet values of shape (points, ...) made flat."""
    if not _stacked(p):
        return p
    spread_out = object.__new__(GpParams)
    for item in fields(GpParams):
        object.__setattr__(spread_out, item.name, np.repeat(getattr(p, item.name), samples))
    return spread_out


def column(p: GpParams) -> GpParams:
    """A stack shaped (points, 1), to meet values of shape (points, samples)."""
    if not _stacked(p):
        return p
    column = object.__new__(GpParams)
    for item in fields(GpParams):
        object.__setattr__(column, item.name, getattr(p, item.name)[:, None])
    return column


# ==============================================================================
# Junction: Eqs. 1-7
# ==============================================================================

def _exp(x: np.ndarray) -> np.ndarray:
    return np.exp(np.clip(x, -EXP_LIMIT, EXP_LIMIT))


def depletion(v: np.ndarray, cj_f: float, vj_v: float, m: float, fc: float) -> tuple[np.ndarray, np.ndarray]:
    """Depletion charge and capacitance, CJ/(1 - V/VJ)^M, extended linearly in C above FC*VJ."""
    v = np.asarray(v, dtype=float)
    if np.all(np.asarray(cj_f) == 0):
        return np.zeros_like(v), np.zeros_like(v)
    v_fc = fc * vj_v
    x = 1.0 - np.minimum(v, v_fc) / vj_v
    power = np.exp(-m * np.log(x))
    q = cj_f * vj_v * (1.0 - x * power) / (1.0 - m)
    c = cj_f * power

    # above FC*VJ: C rises linearly from its value there
    over = np.maximum(v - v_fc, 0.0)
    slope = cj_f / (1.0 - fc) ** (1.0 + m) * m / vj_v
    return q + c * over + 0.5 * slope * over * over, c + slope * over


@dataclass(frozen=True)
class Junction:
    """Currents, charges and their derivatives at an internal V_be and a collector level."""

    ic_a: np.ndarray     # collector transport current, Eq. 1
    ib_a: np.ndarray     # ideal forward base current, Is/BF (e^(V_be/NF V_T) - 1)
    gm_s: np.ndarray     # d ic / d V_be
    gb_s: np.ndarray     # d ib / d V_be
    nqb: np.ndarray      # Eq. 2
    tff_s: np.ndarray    # Eq. 7
    q_be_c: np.ndarray   # B-E depletion charge plus TFF ic
    c_be_f: np.ndarray   # d q_be / d V_be
    q_bc_c: np.ndarray   # B-C depletion charge plus TR i_r / NqB
    c_bc_f: np.ndarray   # d q_bc / d V_be


def _level(p: GpParams, vce_v) -> np.ndarray | float:
    """The collector level above the internal emitter: the fit's own where none is given."""
    if vce_v is None:
        return p.vce_v
    vce = np.asarray(vce_v, dtype=float)
    if not np.all(np.isfinite(vce)) or np.any(vce <= 0):
        raise ModelError("a collector level must be finite and > 0 V")
    return vce


@dataclass(frozen=True)
class _Transport:
    """Transport currents and the normalised base charge, Eqs. 2-4, at internal (V_be, V_bc); partials
    at a fixed collector level: _u in V_be (V_bc moving with it), _w in V_ce."""

    i_f: np.ndarray
    g_f: np.ndarray
    i_r: np.ndarray
    g_r: np.ndarray
    qb: np.ndarray
    qb_u: np.ndarray
    qb_w: np.ndarray


def _transport(p: GpParams, u: np.ndarray, v_bc: np.ndarray) -> _Transport:
    vt = p.vt_v
    e_f = _exp(u / (p.nf * vt))
    e_r = _exp(v_bc / (p.nr * vt))
    i_f = p.is_a * (e_f - 1.0)
    g_f = p.is_a * e_f / (p.nf * vt)
    i_r = p.is_a * (e_r - 1.0)
    g_r = p.is_a * e_r / (p.nr * vt)

    early = 1.0 - u / p.var_v - v_bc / p.vaf_v
    if np.any(early <= 0):
        raise ModelError("V_be is past the Early voltages (q1s is not defined)")
    q1 = 1.0 / early
    q1_u = q1 * q1 * (1.0 / p.var_v + 1.0 / p.vaf_v)
    q1_w = -q1 * q1 / p.vaf_v
    q2 = i_f / p.ikf_a + i_r / p.ikr_a
    q2_u = g_f / p.ikf_a + g_r / p.ikr_a
    q2_w = -g_r / p.ikr_a
    root = np.sqrt(1.0 + 4.0 * q2)
    half = (1.0 + root) / 2.0
    return _Transport(i_f, g_f, i_r, g_r, q1 * half, q1_u * half + q1 * q2_u / root, q1_w * half + q1 * q2_w / root)


def junction(p: GpParams, v_be_v: np.ndarray, vce_v=None) -> Junction:
    """The junction at internal V_be, the collector vce_v (broadcast with V_be) above the internal emitter."""
    u = np.asarray(v_be_v, dtype=float)
    v_bc = u - _level(p, vce_v)
    t = _transport(p, u, v_bc)
    i_f, g_f, i_r, g_r, nqb, dnqb = t.i_f, t.g_f, t.i_r, t.g_r, t.qb, t.qb_u

    ic = i_f / nqb
    gm = (g_f - ic * dnqb) / nqb

    # transit time, Eq. 7
    ratio = ic / (ic + p.itf_a)
    d_ratio = p.itf_a * gm / (ic + p.itf_a) ** 2
    e_vtf = np.exp(v_bc / (1.44 * p.vtf_v))
    tff = p.tf_s * (1.0 + p.xtf * ratio * ratio * e_vtf)
    d_tff = p.tf_s * p.xtf * e_vtf * (2.0 * ratio * d_ratio + ratio * ratio / (1.44 * p.vtf_v))

    # charges: Eqs. 5 and 6 are their derivatives at constant TFF and NqB
    q_je, c_je = depletion(u, p.cje_f, p.vje_v, p.mje, p.fc)
    q_jc, c_jc = depletion(v_bc, p.cjc_f, p.vjc_v, p.mjc, p.fc)
    return Junction(
        ic_a=ic,
        ib_a=i_f / p.bf,
        gm_s=gm,
        gb_s=g_f / p.bf,
        nqb=nqb,
        tff_s=tff,
        q_be_c=q_je + tff * ic,
        c_be_f=c_je + d_tff * ic + tff * gm,
        q_bc_c=q_jc + p.tr_s * i_r / nqb,
        c_bc_f=c_jc + p.tr_s * (g_r - i_r * dnqb / nqb) / nqb,
    )


def c_be_eq5(p: GpParams, v_be_v: np.ndarray) -> np.ndarray:
    """Eq. 5 as printed (no linearisation above FC*VJE)."""
    u = np.asarray(v_be_v, dtype=float)
    j = junction(p, u)
    diffusion = j.tff_s * p.is_a / (p.nf * p.vt_v * j.nqb) * _exp(u / (p.nf * p.vt_v))
    return p.cje_f / (1.0 - u / p.vje_v) ** p.mje + diffusion


# ==============================================================================
# Intrinsic device with a free collector, and the epi
# ==============================================================================

@dataclass(frozen=True)
class Intrinsic:
    """Currents and charges at internal (V_be, V_ce), each with its partials in V_be (_u) and V_ce (_w).

    i_t flows from the internal collector to the internal emitter, i_be and i_bc out of the
    internal base into the emitter and collector. The B-C base current depends on V_bc = V_be - V_ce
    alone, so its V_ce partial is the V_be one negated.
    """

    i_t: np.ndarray
    i_t_u: np.ndarray
    i_t_w: np.ndarray
    i_be: np.ndarray
    i_be_u: np.ndarray
    i_bc: np.ndarray
    i_bc_u: np.ndarray
    q_be: np.ndarray
    q_be_u: np.ndarray
    q_be_w: np.ndarray
    q_bc: np.ndarray
    q_bc_u: np.ndarray
    q_bc_w: np.ndarray


def intrinsic(p: GpParams, u, w) -> Intrinsic:
    """Gummel-Poon transport, both base currents and both charges at internal V_be = u, V_ce = w."""
    u = np.asarray(u, dtype=float)
    v_bc = u - np.asarray(w, dtype=float)
    t = _transport(p, u, v_bc)
    i_f, g_f, i_r, g_r, qb, qb_u, qb_w = t.i_f, t.g_f, t.i_r, t.g_r, t.qb, t.qb_u, t.qb_w

    i_t = (i_f - i_r) / qb
    forward = i_f / qb
    forward_u = (g_f - forward * qb_u) / qb
    forward_w = -forward * qb_w / qb

    # transit time, Eq. 7, on the forward part
    ratio = forward / (forward + p.itf_a)
    scale = p.itf_a / (forward + p.itf_a) ** 2
    e_vtf = np.exp(v_bc / (1.44 * p.vtf_v))
    tff = p.tf_s * (1.0 + p.xtf * ratio * ratio * e_vtf)
    along = p.tf_s * p.xtf * ratio * ratio * e_vtf / (1.44 * p.vtf_v)
    tff_u = p.tf_s * p.xtf * 2.0 * ratio * scale * forward_u * e_vtf + along
    tff_w = p.tf_s * p.xtf * 2.0 * ratio * scale * forward_w * e_vtf - along

    # charges: depletion plus diffusion
    q_je, c_je = depletion(u, p.cje_f, p.vje_v, p.mje, p.fc)
    q_jc, c_jc = depletion(v_bc, p.cjc_f, p.vjc_v, p.mjc, p.fc)
    reverse = i_r / qb
    return Intrinsic(
        i_t=i_t,
        i_t_u=(g_f - g_r - i_t * qb_u) / qb,
        i_t_w=(g_r - i_t * qb_w) / qb,
        i_be=i_f / p.bf,
        i_be_u=g_f / p.bf,
        i_bc=i_r / p.br,
        i_bc_u=g_r / p.br,
        q_be=q_je + tff * forward,
        q_be_u=c_je + tff_u * forward + tff * forward_u,
        q_be_w=tff_w * forward + tff * forward_w,
        q_bc=q_jc + p.tr_s * reverse,
        q_bc_u=c_jc + p.tr_s * (g_r - reverse * qb_u) / qb,
        q_bc_w=-c_jc - p.tr_s * (g_r + reverse * qb_w) / qb,
    )


@dataclass(frozen=True)
class Epi:
    """Current through the epi from the extrinsic to the internal collector, with its partials in the
    voltage across it (_r), the internal B-C voltage (_i) and the extrinsic one (_x)."""

    i: np.ndarray
    i_r: np.ndarray
    i_i: np.ndarray
    i_x: np.ndarray


def epi(p: GpParams, v_rci, v_bci, v_bcx) -> Epi:
    """Kull's quasi-saturation as VBIC writes it: conductivity modulation by the carriers that a
    forward-biased B-C junction injects (GAMM), then drift velocity saturation (VO, HRCF)."""
    v_rci = np.asarray(v_rci, dtype=float)
    vt = p.vt_v
    e_i = _exp(np.asarray(v_bci, dtype=float) / vt)
    e_x = _exp(np.asarray(v_bcx, dtype=float) / vt)
    k_i = np.sqrt(1.0 + p.gamm * e_i)
    k_x = np.sqrt(1.0 + p.gamm * e_x)
    ohmic = (v_rci + vt * (k_i - k_x - np.log((k_i + 1.0) / (k_x + 1.0)))) / p.rci_ohm
    ohmic_i = p.gamm * e_i / (2.0 * p.rci_ohm * (k_i + 1.0))
    ohmic_x = -p.gamm * e_x / (2.0 * p.rci_ohm * (k_x + 1.0))

    # velocity saturation
    smooth = np.sqrt(v_rci * v_rci + 0.01)
    denominator = 1.0 + 0.5 * smooth / (p.vo_v * p.hrcf)
    slope = p.rci_ohm / (p.vo_v * denominator)
    derf = slope * ohmic
    shape = (1.0 + derf * derf) ** -1.5
    current = ohmic / np.sqrt(1.0 + derf * derf)
    denominator_r = 0.5 * v_rci / (smooth * p.vo_v * p.hrcf)
    return Epi(
        i=current,
        i_r=shape / p.rci_ohm + ohmic * derf * derf / denominator * shape * denominator_r,
        i_i=shape * ohmic_i,
        i_x=shape * ohmic_x,
    )


# ==============================================================================
# External drive: V_be' through RB and RE
# ==============================================================================

# residual(x, index): value and slope at x for the points `index` of the whole set
Residual = Callable[[np.ndarray, np.ndarray], tuple[np.ndarray, np.ndarray]]


def solve_decreasing(residual: Residual, u0: np.ndarray, lo: np.ndarray, hi: np.ndarray) -> np.ndarray:
    """Root of a decreasing residual inside [lo, hi] by Newton, bisecting where a step leaves the bracket.

    Each point stops at the first evaluation whose Newton step is under NEWTON_TOLERANCE_V, and that
    point is returned, so the residual's last call for it was at the returned value.
    """
    lo = np.array(lo, dtype=float).ravel()
    hi = np.array(hi, dtype=float).ravel()
    u = np.clip(np.asarray(u0, dtype=float).ravel(), lo, hi)
    active = np.arange(u.size)
    for _ in range(NEWTON_ITERATIONS_MAX):
        x = u[active]
        f, df = residual(x, active)
        lo_x = np.where(f > 0, x, lo[active])
        hi_x = np.where(f > 0, hi[active], x)
        step = -f / df
        going = ~(np.abs(step) < NEWTON_TOLERANCE_V)
        new = x + step
        outside = ~((new >= lo_x) & (new <= hi_x))
        new = np.where(outside, 0.5 * (lo_x + hi_x), new)
        lo[active], hi[active] = lo_x, hi_x
        active = active[going]
        u[active] = new[going]
        if active.size == 0:
            return u.reshape(np.shape(u0))
    raise ModelError(f"Newton solve did not converge in {NEWTON_ITERATIONS_MAX} iterations")


def _levels(p: GpParams, vce_v, shape: tuple[int, ...]) -> np.ndarray | None:
    """A given collector level spread over the points, flat; None where the fit's own holds."""
    if vce_v is None:
        return None
    return np.broadcast_to(_level(p, vce_v), shape).ravel()


def _at(levels: np.ndarray | None, index: np.ndarray) -> np.ndarray | None:
    return None if levels is None else levels[index]


def dc_internal(p: GpParams, v_be_ext_v: np.ndarray, vce_v=None) -> np.ndarray:
    """Internal V_be for an external V_be' at DC: V_be' = V_be + RB ib + RE (ic + ib)."""
    v_ext = np.asarray(v_be_ext_v, dtype=float)
    flat = v_ext.ravel()
    levels = _levels(p, vce_v, v_ext.shape)

    def residual(u: np.ndarray, index: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        q = _take(p, index)
        j = junction(q, u, _at(levels, index))
        f = flat[index] - u - q.re_ohm * (j.ic_a + j.ib_a) - q.rb_ohm * j.ib_a
        return f, -1.0 - q.re_ohm * (j.gm_s + j.gb_s) - q.rb_ohm * j.gb_s

    return solve_decreasing(residual, v_ext, v_ext - BRACKET_V - 1.0, v_ext + 1e-3)


def dc_current(p: GpParams, v_be_ext_v: np.ndarray, vce_v=None) -> np.ndarray:
    """I_o(V_be') at DC: the collector current for an external base-emitter voltage."""
    v_ext = np.asarray(v_be_ext_v, dtype=float)
    vce = None if vce_v is None else np.broadcast_to(_level(p, vce_v), v_ext.shape)
    return junction(p, dc_internal(p, v_ext, vce), vce).ic_a


def external_for_current(p: GpParams, ic_a: np.ndarray, vce_v=None) -> np.ndarray:
    """The external V_be' at which the DC collector current is ic_a (> 0)."""
    target = np.asarray(ic_a, dtype=float)
    if np.any(target <= 0) or not np.all(np.isfinite(target)):
        raise ModelError("a collector current to invert must be finite and > 0")
    log_target = np.log(target).ravel()
    levels = _levels(p, vce_v, target.shape)

    def residual(u: np.ndarray, index: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        j = junction(_take(p, index), u, _at(levels, index))
        ic = np.maximum(j.ic_a, 1e-300)
        return log_target[index] - np.log(ic), -j.gm_s / ic

    u = solve_decreasing(residual, np.full_like(target, 0.7), np.full_like(target, 1e-3), np.full_like(target, 2.0))
    j = junction(p, u, None if levels is None else levels.reshape(target.shape))
    return u + p.re_ohm * (j.ic_a + j.ib_a) + p.rb_ohm * j.ib_a


def small_signal_gain(p: GpParams, j: Junction) -> np.ndarray:
    """d ic / d V_be' through RB and RE with the charges left out."""
    return j.gm_s / (1.0 + p.re_ohm * (j.gm_s + j.gb_s) + p.rb_ohm * j.gb_s)


# ==============================================================================
# LO drive: periodic solution of the Fig. 1b circuit
# ==============================================================================

@dataclass(frozen=True)
class CollectorLoad:
    """The external collector's load: r_ohm to vdd_v in parallel with c_farad to ground, and a
    junction to ground (cj_f, vj_v, m, fc) reverse-biased by the collector's DC level."""

    r_ohm: np.ndarray | float
    c_farad: np.ndarray | float
    vdd_v: float
    junction: tuple[float, float, float, float] | None = None

    def capacitance_f(self, level_v) -> np.ndarray:
        c = np.asarray(self.c_farad, dtype=float)
        if self.junction is None:
            return c + 0.0 * np.asarray(level_v, dtype=float)
        cj, vj, m, fc = self.junction
        return c + depletion(-np.asarray(level_v, dtype=float), cj, vj, m, fc)[1]


@dataclass(frozen=True)
class Linear:
    """Partials along the periodic solution, each shape (..., steps): the base and internal collector
    currents in the internal V_be (_u) and V_ce (_w), their charges, and the epi's current in
    V_be, V_ce and the extrinsic collector's V_ce (_x)."""

    g_b_u: np.ndarray
    g_b_w: np.ndarray
    g_c_u: np.ndarray
    g_c_w: np.ndarray
    q_b_u: np.ndarray
    q_b_w: np.ndarray
    q_c_u: np.ndarray
    q_c_w: np.ndarray
    e_u: np.ndarray
    e_w: np.ndarray
    e_x: np.ndarray
    re_ohm: np.ndarray   # the series resistances of each point, shape (...)
    rb_ohm: np.ndarray
    rc_ohm: np.ndarray


@dataclass(frozen=True)
class LoSolution:
    """One LO period of the periodic solution, sampled at t = n Tp / steps from the LO peak."""

    tp_s: float
    v_be_v: np.ndarray   # internal V_be, shape (..., steps)
    ic_a: np.ndarray     # collector transport current
    ib_a: np.ndarray     # base current of both junctions, the charge currents left out
    g_s: np.ndarray      # d ic / d V_be' along the solution, the external collector held
    periods: int         # periods run to reach the periodic state
    vce_v: np.ndarray    # the external collector's DC level of each point
    v_c_v: np.ndarray | None = None       # the external collector over the period
    i_c_a: np.ndarray | None = None       # the current into the external collector
    v_ce_v: np.ndarray | None = None      # internal V_ce over the period
    v_cx_v: np.ndarray | None = None      # the extrinsic collector (RC's inner end) over the period
    linear: Linear | None = None
    load: CollectorLoad | None = None

    @property
    def i_dc_a(self) -> np.ndarray:
        """The collector's DC current, what R_IF carries (the transport current less the B-C base current)."""
        return (self.ic_a if self.i_c_a is None else self.i_c_a).mean(axis=-1)

    @property
    def i_pk_a(self) -> np.ndarray:
        return periodic_peak(self.ic_a)

    @property
    def ib_dc_a(self) -> np.ndarray:
        """LO-on base DC current (the charge currents average to zero)."""
        return self.ib_a.mean(axis=-1)


def periodic_peak(samples: np.ndarray) -> np.ndarray:
    """Largest value of a sampled periodic waveform, refined by a parabola through the top three samples.

    A plateau (a neighbour equal to the top sample) is taken as it is.
    """
    y = np.asarray(samples, dtype=float)
    top = np.argmax(y, axis=-1)[..., None]
    n = y.shape[-1]
    y0 = np.take_along_axis(y, (top - 1) % n, axis=-1)[..., 0]
    y1 = np.take_along_axis(y, top, axis=-1)[..., 0]
    y2 = np.take_along_axis(y, (top + 1) % n, axis=-1)[..., 0]
    curvature = y0 - 2.0 * y1 + y2
    flat = (curvature >= 0) | (y0 == y1) | (y2 == y1)
    offset = np.where(flat, 0.0, 0.5 * (y0 - y2) / np.where(flat, -1.0, curvature))
    return y1 - 0.25 * (y0 - y2) * np.clip(offset, -0.5, 0.5)


# ------------------------------------------------------------------------------
# One node solve: base, internal and extrinsic collector
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class _Nodes:
    u: np.ndarray        # internal V_be
    w: np.ndarray        # internal V_ce
    x: np.ndarray        # extrinsic collector (RC's inner end) to internal emitter
    k: Intrinsic
    e: Epi


def _currents(k: Intrinsic, rate, history_b, history_c):
    """Base current and internal collector current with the charges' BDF2 terms, and their partials."""
    i_b = k.i_be + k.i_bc + rate * (k.q_be + k.q_bc) + history_b
    i_c = k.i_t - k.i_bc - rate * k.q_bc - history_c
    b_u = k.i_be_u + k.i_bc_u + rate * (k.q_be_u + k.q_bc_u)
    b_w = -k.i_bc_u + rate * (k.q_be_w + k.q_bc_w)
    c_u = k.i_t_u - k.i_bc_u - rate * k.q_bc_u
    c_w = k.i_t_w + k.i_bc_u - rate * k.q_bc_w
    return i_b, i_c, b_u, b_w, c_u, c_w


def _solve_nodes(p: GpParams, v_s, source, series, guess, rate=0.0, history_b=0.0, history_c=0.0) -> _Nodes:
    """The internal nodes where V_be' = v_s and the external collector sits at source - series * I.

    Newton on (V_be, V_ce, V_cx) with every step held to STEP_LIMIT_V. rate and the histories are
    the BDF2 terms of the charges (1.5/h and the past charges over h), zero for a static solve.
    """
    u, w, x = (np.array(g, dtype=float) for g in guess)
    rc, re, rb = p.rc_ohm, p.re_ohm, p.rb_ohm
    outer = series + rc
    for _ in range(NEWTON_ITERATIONS_MAX):
        k = intrinsic(p, u, w)
        e = epi(p, x - w, u - w, u - x)
        i_b, i_c, b_u, b_w, c_u, c_w = _currents(k, rate, history_b, history_c)
        e_u, e_w, e_x = e.i_i + e.i_x, -e.i_r - e.i_i, e.i_r - e.i_x
        i_e = i_b + i_c

        f1 = v_s - u - re * i_e - rb * i_b
        f2 = e.i - i_c
        f3 = source - outer * e.i - x - re * i_e
        a11 = -1.0 - re * (b_u + c_u) - rb * b_u
        a12 = -re * (b_w + c_w) - rb * b_w
        a21, a22, a23 = e_u - c_u, e_w - c_w, e_x
        a31 = -outer * e_u - re * (b_u + c_u)
        a32 = -outer * e_w - re * (b_w + c_w)
        a33 = -outer * e_x - 1.0

        # Cramer's rule, a13 = 0
        m11, m12, m13 = a22 * a33 - a23 * a32, a21 * a33 - a23 * a31, a21 * a32 - a22 * a31
        det = a11 * m11 - a12 * m12
        du = -(f1 * m11 - a12 * (f2 * a33 - a23 * f3)) / det
        dw = -(a11 * (f2 * a33 - a23 * f3) - f1 * m12) / det
        dx = -(a11 * (a22 * f3 - f2 * a32) - a12 * (a21 * f3 - f2 * a31) + f1 * m13) / det
        largest = np.maximum(np.maximum(np.abs(du), np.abs(dw)), np.abs(dx))
        if not np.all(np.isfinite(largest)):
            raise ModelError("the node solve met a singular or non-finite step")
        scale = np.minimum(1.0, STEP_LIMIT_V / np.maximum(largest, 1e-300))
        u, w, x = u + scale * du, w + scale * dw, x + scale * dx
        if np.max(largest) < NEWTON_TOLERANCE_V:
            k = intrinsic(p, u, w)
            return _Nodes(u, w, x, k, epi(p, x - w, u - w, u - x))
    raise ModelError(f"Newton solve did not converge in {NEWTON_ITERATIONS_MAX} iterations")


def static_point(p: GpParams, v_be_ext_v, v_ce_ext_v, guess=None) -> _Nodes:
    """The DC operating point with V_BE' and V_CE' forced at the terminals, both junctions free.

    guess is (V_be, V_ce, V_cx) inside; the default starts forward-active, which suits a sweep
    taken from high V_CE downwards.
    """
    v_be, v_ce = np.broadcast_arrays(np.asarray(v_be_ext_v, dtype=float), np.asarray(v_ce_ext_v, dtype=float))
    if guess is None:
        # forward-active start: V_be from the bracketed DC solve, the collector's drop at that current,
        # so that Newton need not walk V_be down a thermal voltage a step from far above
        level = np.maximum(v_ce, LEVEL_FLOOR_V)
        u = dc_internal(p, v_be, level)
        j = junction(p, u, level)
        x = np.maximum(v_ce - p.rc_ohm * j.ic_a - p.re_ohm * (j.ic_a + j.ib_a), 0.0)
        guess = (u, np.maximum(x - p.rci_ohm * j.ic_a, 0.0), x)
    return _solve_nodes(p, v_be, v_ce, 0.0, guess)


def static_currents(p: GpParams, v_be_ext_v, v_ce_ext_v, guess=None) -> tuple[np.ndarray, np.ndarray]:
    """Collector and base DC current at forced terminal voltages."""
    n = static_point(p, v_be_ext_v, v_ce_ext_v, guess)
    return n.e.i, n.k.i_be + n.k.i_bc


# ------------------------------------------------------------------------------
# The period
# ------------------------------------------------------------------------------

def _start_level(p: GpParams, drive: np.ndarray, load: CollectorLoad) -> np.ndarray:
    """The collector's DC level where R_IF carries the LO-on DC current of the DC curve, quasi-statically:
    a start for the period, not its answer."""
    samples = drive[:, :: max(1, drive.shape[1] // LEVEL_SAMPLES)]
    flat = spread(p, samples.shape[1])
    r = np.broadcast_to(np.asarray(load.r_ohm, dtype=float), drive.shape[:1])
    lo = np.full(drive.shape[0], LEVEL_FLOOR_V)
    hi = np.full(drive.shape[0], float(load.vdd_v))
    for _ in range(LEVEL_BISECTIONS):
        mid = 0.5 * (lo + hi)
        current = dc_current(flat, samples.ravel(), np.repeat(mid, samples.shape[1])).reshape(samples.shape)
        over = mid > load.vdd_v - r * current.mean(axis=1)
        hi, lo = np.where(over, mid, hi), np.where(over, lo, mid)
    return 0.5 * (lo + hi)


def lo_periodic(p: GpParams, v_b_v, a_l_v, f_lo_hz: float, steps: int = STEPS_PER_PERIOD,
                vce_v=None, load: CollectorLoad | None = None) -> LoSolution:
    """Drive V_be' = V_b + A_L cos(w t) at the external base, from the DC state at the LO peak, until periodic.

    The external collector either sits at vce_v (the fit's V_CE where none is given) or drives
    the load, R to vdd with C to ground, whose node is solved with the device at each BDF2 step.
    The collector reaches the intrinsic device through RC and the epi (Kull's quasi-saturation),
    so the device saturates when the LO peak pulls the collector down.
    """
    level = _level(p, vce_v) if load is None else 0.0
    v_b, a_l, level = np.broadcast_arrays(np.asarray(v_b_v, dtype=float), np.asarray(a_l_v, dtype=float),
                                          np.asarray(level, dtype=float))
    if np.any(a_l < 0) or not np.all(np.isfinite(a_l)) or not np.all(np.isfinite(v_b)):
        raise ModelError("A_L must be finite and >= 0, V_b finite")
    if steps < 16:
        raise ModelError(f"{steps} steps a period are too few")
    shape = v_b.shape
    v_b, a_l = v_b.ravel(), a_l.ravel()
    count = v_b.size
    tp = 1.0 / f_lo_hz
    h = tp / steps
    drive = v_b[:, None] + a_l[:, None] * np.cos(2 * math.pi * np.arange(steps) / steps)

    # collector: held, or the load's node
    if load is None:
        held = level.ravel().copy()
        v_c = held
        r = c = None
    else:
        r = np.broadcast_to(np.asarray(load.r_ohm, dtype=float), shape).ravel()
        load = CollectorLoad(r, np.broadcast_to(np.asarray(load.c_farad, dtype=float), shape).ravel(), load.vdd_v,
                             load.junction)
        v_c = _start_level(p, drive, load)
        c = load.capacitance_f(v_c)
    rate = 1.5 / h

    # DC state at the LO peak
    nodes = static_point(p, drive[:, 0], v_c)
    u, w, x = nodes.u, nodes.w, nodes.x
    u_old, w_old, x_old = u, w, x
    q_b = q_b_old = nodes.k.q_be + nodes.k.q_bc
    q_c = q_c_old = nodes.k.q_bc
    v_c_old = v_c
    record = {name: np.empty((count, steps)) for name in ("u", "w", "x", "v_c", "i_c")}
    last = None
    decay = np.zeros(count)
    before = None
    for period in range(1, PERIODS_MAX + 1):
        start = (u, w, x, v_c)
        kept = (u, w, x, v_c, u_old, w_old, x_old, v_c_old, q_b, q_b_old, q_c, q_c_old)
        if period > 1:
            before = {name: record[name].copy() for name in ("u", "w", "x")}
        for n in range(1, steps + 1):
            history_b = (-2.0 * q_b + 0.5 * q_b_old) / h
            history_c = (-2.0 * q_c + 0.5 * q_c_old) / h
            if load is None:
                source, series = held, 0.0
            else:
                # load node, BDF2: C (1.5 v + history) / h = (vdd - v) / R - I
                series = 1.0 / (1.0 / r + rate * c)
                source = (load.vdd_v / r - c * (-2.0 * v_c + 0.5 * v_c_old) / h) * series
            if before is None:
                guess = (2.0 * u - u_old, 2.0 * w - w_old, 2.0 * x - x_old)
            else:
                # the last period's path, moved to where this one stands
                m, back = n % steps, (n - 1) % steps
                guess = tuple(before[name][:, m] + now - before[name][:, back]
                              for name, now in (("u", u), ("w", w), ("x", x)))
            nodes = _solve_nodes(p, drive[:, n % steps], source, series, guess, rate, history_b, history_c)
            u_old, w_old, x_old = u, w, x
            u, w, x = nodes.u, nodes.w, nodes.x
            q_b_old, q_b = q_b, nodes.k.q_be + nodes.k.q_bc
            q_c_old, q_c = q_c, nodes.k.q_bc
            v_c_old, v_c = v_c, source - series * nodes.e.i
            m = n % steps
            record["u"][:, m], record["w"][:, m], record["x"][:, m] = u, w, x
            record["v_c"][:, m], record["i_c"][:, m] = v_c, nodes.e.i

        change = max(float(np.max(np.abs(a - b))) for a, b in zip((u, w, x, v_c), start))
        if period >= 2 and change < PERIODIC_TOLERANCE_V:
            break
        if load is not None:
            # The load node's slow mode: each period multiplies its error by a, about e^(-Tp / R C) in
            # the forward region and near zero in saturation. a comes from the last two periods
            # where they differ by more than noise. The whole state is carried along the mode, so
            # that no node starts the next period out of step. Where the mode has settled into the
            # noise, nothing is carried: a stale a would multiply the faster nodes' error by
            # -a / (1 - a) each period, which decays slowly or not at all (design review P27).
            begun, ended = start[3], v_c
            if last is not None:
                moved = begun - last[0]
                known = np.abs(moved) > SLOW_MODE_NOISE_V
                estimate = 1.0 + ((ended - begun) - (last[1] - last[0])) / np.where(known, moved, 1.0)
                decay = np.where(known, np.clip(estimate, 0.0, SLOW_MODE_DECAY_MAX), 0.0)
                factor = decay / (1.0 - decay)
                step = np.abs(ended - begun) * factor
                factor = np.where(step > STEP_LIMIT_V, STEP_LIMIT_V / np.maximum(step, 1e-300) * factor, factor)
                now = (u, w, x, v_c, u_old, w_old, x_old, v_c_old, q_b, q_b_old, q_c, q_c_old)
                (u, w, x, v_c, u_old, w_old, x_old, v_c_old, q_b, q_b_old, q_c, q_c_old) = (
                    a + factor * (a - b) for a, b in zip(now, kept))
            last = (begun, ended)
            c = load.capacitance_f(record["v_c"].mean(axis=1))
    else:
        raise ModelError(f"no periodic LO solution within {PERIODS_MAX} periods")

    level = held if load is None else record["v_c"].mean(axis=1)
    return _solution(p, tp, record, shape, period, load, r, c, level)


def quasi_static(p: GpParams, nodes: _Nodes) -> tuple[np.ndarray, np.ndarray]:
    """d V_be / d V_be' and d I_c / d V_be' at a node state with the charges left out and the
    external collector held."""
    i_b, i_c, b_u, b_w, c_u, c_w = _currents(nodes.k, 0.0, 0.0, 0.0)
    e = nodes.e
    e_u, e_w, e_x = e.i_i + e.i_x, -e.i_r - e.i_i, e.i_r - e.i_x
    re, rb, rc = p.re_ohm, p.rb_ohm, p.rc_ohm
    a11 = 1.0 + re * (b_u + c_u) + rb * b_u
    a12 = re * (b_w + c_w) + rb * b_w
    a21, a22, a23 = e_u - c_u, e_w - c_w, e_x
    a31 = rc * e_u + re * (b_u + c_u)
    a32 = rc * e_w + re * (b_w + c_w)
    a33 = rc * e_x + 1.0
    det = a11 * (a22 * a33 - a23 * a32) - a12 * (a21 * a33 - a23 * a31)
    du = (a22 * a33 - a23 * a32) / det
    dw = -(a21 * a33 - a23 * a31) / det
    dx = (a21 * a32 - a22 * a31) / det
    return du, e_u * du + e_w * dw + e_x * dx


def _solution(p: GpParams, tp: float, record: dict, shape: tuple, periods: int, load, r, c, level) -> LoSolution:
    """The recorded period with the device's currents and partials at every sample."""
    per_point = column(p)
    u, w, x = record["u"], record["w"], record["x"]
    k = intrinsic(per_point, u, w)
    e = epi(per_point, x - w, u - w, u - x)
    i_b, i_c, b_u, b_w, c_u, c_w = _currents(k, 0.0, 0.0, 0.0)
    e_u, e_w, e_x = e.i_i + e.i_x, -e.i_r - e.i_i, e.i_r - e.i_x
    re, rb, rc = per_point.re_ohm, per_point.rb_ohm, per_point.rc_ohm
    _, g = quasi_static(per_point, _Nodes(u, w, x, k, e))

    full = shape + (u.shape[-1],)
    sampled = dict(
        g_b_u=b_u, g_b_w=b_w, g_c_u=c_u, g_c_w=c_w,
        q_b_u=k.q_be_u + k.q_bc_u, q_b_w=k.q_be_w + k.q_bc_w, q_c_u=k.q_bc_u, q_c_w=k.q_bc_w,
        e_u=e_u, e_w=e_w, e_x=e_x,
    )
    series = {name: np.broadcast_to(np.asarray(value, dtype=float), (u.shape[0], 1))[:, 0].reshape(shape)
              for name, value in (("re_ohm", re), ("rb_ohm", rb), ("rc_ohm", rc))}
    linear = Linear(**{name: value.reshape(full) for name, value in sampled.items()}, **series)
    used = None if load is None else CollectorLoad(r.reshape(shape), c.reshape(shape), load.vdd_v)
    return LoSolution(
        tp_s=tp,
        v_be_v=u.reshape(full),
        ic_a=k.i_t.reshape(full),
        ib_a=(k.i_be + k.i_bc).reshape(full),
        g_s=g.reshape(full),
        periods=periods,
        vce_v=level.reshape(shape),
        v_c_v=record["v_c"].reshape(full),
        i_c_a=record["i_c"].reshape(full),
        v_ce_v=w.reshape(full),
        v_cx_v=x.reshape(full),
        linear=linear,
        load=used,
    )


# ==============================================================================
# Conversion: the small signal along the periodic solution
# ==============================================================================

@dataclass(frozen=True)
class Conversion:
    """The IF at the external collector for a unit RF phasor at the external base."""

    v_if: np.ndarray     # collector voltage at f_IF, V per V
    i_if: np.ndarray     # current into the external collector at f_IF, A per V
    i_if_static: np.ndarray   # the intrinsic collector's static current at f_IF (transport less the
                              # B-C base current, no charge current), as a device probe reads it


def conversion(solution: LoSolution, f_rf_hz: float, sidebands: int = SIDEBANDS) -> Conversion:
    """The conversion matrix of the periodic solution over f_IF + n f_LO, n = -sidebands .. sidebands.

    Each sideband carries the internal V_be, V_ce and extrinsic collector; every partial of the
    period acts on them as a Toeplitz matrix of its Fourier coefficients, the charges with j omega
    of the row's sideband. The load is R with C at each sideband (a short where the collector is
    held). f_RF = f_LO + f_IF is the n = 1 sideband.
    """
    if solution.linear is None:
        raise ModelError("a solution without its partials can't be linearised")
    lin = solution.linear
    sampled = [name for name in vars(lin) if not name.endswith("_ohm")]
    steps = lin.g_b_u.shape[-1]
    if not 0 < sidebands < steps // 2:
        raise ModelError(f"{sidebands} sidebands do not fit {steps} samples a period")
    f_lo_hz = 1.0 / solution.tp_s
    f_if = f_rf_hz - f_lo_hz
    order = np.arange(-sidebands, sidebands + 1)
    size = order.size
    points = lin.g_b_u.shape[:-1]
    coeff = {name: np.fft.fft(getattr(lin, name).reshape(-1, steps), axis=-1) / steps for name in sampled}
    count = coeff["g_b_u"].shape[0]
    re, rb, rc = (np.asarray(getattr(lin, name), dtype=float).reshape(-1, 1) for name in ("re_ohm", "rb_ohm", "rc_ohm"))

    # load at each sideband, conjugate for negative frequencies
    freq = f_if + order * f_lo_hz
    if solution.load is None:
        z = np.zeros((count, size), dtype=complex)
    else:
        r = np.broadcast_to(np.asarray(solution.load.r_ohm, dtype=float), points).reshape(-1, 1)
        c = np.broadcast_to(np.asarray(solution.load.c_farad, dtype=float), points).reshape(-1, 1)
        z = r / (1.0 + 2j * math.pi * np.abs(freq)[None, :] * r * c)
        z = np.where(freq[None, :] >= 0, z, np.conj(z))

    # Toeplitz blocks: rows n, columns m, coefficient n - m
    index = (order[:, None] - order[None, :]) % steps
    block = {name: value[:, index] for name, value in coeff.items()}
    jw = (2j * math.pi * freq)[None, :, None]
    b_u = block["g_b_u"] + jw * block["q_b_u"]
    b_w = block["g_b_w"] + jw * block["q_b_w"]
    c_u = block["g_c_u"] - jw * block["q_c_u"]
    c_w = block["g_c_w"] - jw * block["q_c_w"]
    eye = np.eye(size)[None]

    # unknowns (u, w, x) a sideband; rows: the base loop, KCL at the internal collector, the collector loop
    matrix = np.zeros((count, 3 * size, 3 * size), dtype=complex)
    outer = z[:, :, None] + rc[:, :, None]
    matrix[:, 0::3, 0::3] = eye + re[:, :, None] * (b_u + c_u) + rb[:, :, None] * b_u
    matrix[:, 0::3, 1::3] = re[:, :, None] * (b_w + c_w) + rb[:, :, None] * b_w
    matrix[:, 1::3, 0::3] = block["e_u"] - c_u
    matrix[:, 1::3, 1::3] = block["e_w"] - c_w
    matrix[:, 1::3, 2::3] = block["e_x"]
    matrix[:, 2::3, 0::3] = outer * block["e_u"] + re[:, :, None] * (b_u + c_u)
    matrix[:, 2::3, 1::3] = outer * block["e_w"] + re[:, :, None] * (b_w + c_w)
    matrix[:, 2::3, 2::3] = outer * block["e_x"] + eye
    source = np.zeros((count, 3 * size), dtype=complex)
    source[:, 3 * (sidebands + 1)] = 1.0
    solved = np.linalg.solve(matrix, source[..., None])[..., 0]

    i_if = (block["e_u"][:, sidebands, :] * solved[:, 0::3]).sum(axis=-1) \
        + (block["e_w"][:, sidebands, :] * solved[:, 1::3]).sum(axis=-1) \
        + (block["e_x"][:, sidebands, :] * solved[:, 2::3]).sum(axis=-1)
    static = (block["g_c_u"][:, sidebands, :] * solved[:, 0::3]).sum(axis=-1) \
        + (block["g_c_w"][:, sidebands, :] * solved[:, 1::3]).sum(axis=-1)
    v_if = -z[:, sidebands] * i_if
    return Conversion(v_if=v_if.reshape(points), i_if=i_if.reshape(points), i_if_static=static.reshape(points))


def split_points(solution: LoSolution, counts) -> list[LoSolution]:
    """A solution of flat points cut into consecutive parts of counts[k] points, as a stack was made."""
    edges = np.cumsum(counts)[:-1]

    def cut(value):
        if value is None or np.ndim(value) == 0:
            return [value] * len(counts)
        return np.split(np.asarray(value), edges)

    def cut_all(item):
        if item is None:
            return [None] * len(counts)
        parts = {name: cut(value) for name, value in vars(item).items() if name != "junction" and name != "vdd_v"}
        kept = {name: value for name, value in vars(item).items() if name in ("junction", "vdd_v")}
        return [type(item)(**{name: parts[name][k] for name in parts}, **kept) for k in range(len(counts))]

    arrays = ("v_be_v", "ic_a", "ib_a", "g_s", "vce_v", "v_c_v", "i_c_a", "v_ce_v", "v_cx_v")
    parts = {name: cut(getattr(solution, name)) for name in arrays}
    linear, load = cut_all(solution.linear), cut_all(solution.load)
    return [LoSolution(tp_s=solution.tp_s, periods=solution.periods, linear=linear[k], load=load[k],
                       **{name: parts[name][k] for name in arrays}) for k in range(len(counts))]
