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

# Periodic solution
STEPS_PER_PERIOD = 64
PERIODS_MAX = 12
PERIODIC_TOLERANCE_V = 1e-7

# Bracketed Newton
NEWTON_TOLERANCE_V = 1e-9
NEWTON_ITERATIONS_MAX = 80
BRACKET_V = 1.0


class ModelError(ValueError):
    """A model input out of range, or a solution that did not converge."""


# ==============================================================================
# Parameters
# ==============================================================================

POSITIVE = ("is_a", "nf", "nr", "var_v", "vaf_v", "ikf_a", "ikr_a", "bf", "vje_v", "vjc_v", "vtf_v", "itf_a", "vce_v")
NON_NEGATIVE = ("cje_f", "cjc_f", "tf_s", "xtf", "tr_s", "rb_ohm", "re_ohm", "rc_ohm")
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
    rc_ohm: float       # collector resistance (lumped into vce_v by the model)
    temp_c: float       # device temperature
    vce_v: float        # collector held this far above the internal emitter, where no level is given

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


def junction(p: GpParams, v_be_v: np.ndarray, vce_v=None) -> Junction:
    """The junction at internal V_be, the collector vce_v (broadcast with V_be) above the internal emitter."""
    u = np.asarray(v_be_v, dtype=float)
    vt = p.vt_v
    v_bc = u - _level(p, vce_v)

    # transport currents
    e_f = _exp(u / (p.nf * vt))
    e_r = _exp(v_bc / (p.nr * vt))
    i_f = p.is_a * (e_f - 1.0)
    g_f = p.is_a * e_f / (p.nf * vt)
    i_r = p.is_a * (e_r - 1.0)
    g_r = p.is_a * e_r / (p.nr * vt)

    # base charge, Eqs. 2-4
    early = 1.0 - u / p.var_v - v_bc / p.vaf_v
    if np.any(early <= 0):
        raise ModelError("V_be is past the Early voltages (q1s is not defined)")
    q1 = 1.0 / early
    dq1 = q1 * q1 * (1.0 / p.var_v + 1.0 / p.vaf_v)
    q2 = i_f / p.ikf_a + i_r / p.ikr_a
    dq2 = g_f / p.ikf_a + g_r / p.ikr_a
    root = np.sqrt(1.0 + 4.0 * q2)
    nqb = q1 * (1.0 + root) / 2.0
    dnqb = dq1 * (1.0 + root) / 2.0 + q1 * dq2 / root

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
class LoSolution:
    """One LO period of the periodic solution, sampled at t = n Tp / steps from the LO peak."""

    tp_s: float
    v_be_v: np.ndarray   # internal V_be, shape (..., steps)
    ic_a: np.ndarray     # collector transport current
    ib_a: np.ndarray     # ideal forward base current
    g_s: np.ndarray      # d ic / d V_be' along the solution
    periods: int         # periods run to reach the periodic state
    vce_v: np.ndarray    # collector level of each point, above the internal emitter

    @property
    def i_dc_a(self) -> np.ndarray:
        return self.ic_a.mean(axis=-1)

    @property
    def i_pk_a(self) -> np.ndarray:
        return periodic_peak(self.ic_a)

    @property
    def ib_dc_a(self) -> np.ndarray:
        """LO-on base DC current, the junction's part (the charge currents average to zero)."""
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


def lo_periodic(p: GpParams, v_b_v, a_l_v, f_lo_hz: float, steps: int = STEPS_PER_PERIOD,
                vce_v=None) -> LoSolution:
    """Drive V_be' = V_b + A_L cos(w t) at the external base, from the DC state at the LO peak, until periodic.

    BDF2 in the base charge; at each step the internal V_be solves
    V_be' = V_be + RE (ic + ib + dq_be/dt) + RB (ib + dq_be/dt + dq_bc/dt).
    The collector stays at vce_v (broadcast with V_b and A_L) over the period, at the fit's V_CE
    where none is given.
    """
    level = p.vce_v if vce_v is None else _level(p, vce_v)
    v_b, a_l, vce = np.broadcast_arrays(np.asarray(v_b_v, dtype=float), np.asarray(a_l_v, dtype=float),
                                        np.asarray(level, dtype=float))
    if np.any(a_l < 0) or not np.all(np.isfinite(a_l)) or not np.all(np.isfinite(v_b)):
        raise ModelError("A_L must be finite and >= 0, V_b finite")
    if steps < 16:
        raise ModelError(f"{steps} steps a period are too few")
    shape = v_b.shape
    v_b, a_l, vce = v_b.ravel(), a_l.ravel(), vce.ravel()
    tp = 1.0 / f_lo_hz
    h = tp / steps
    drive = v_b[:, None] + a_l[:, None] * np.cos(2 * math.pi * np.arange(steps) / steps)

    u = u_old = u_older = dc_internal(p, drive[:, 0], vce)
    j = junction(p, u, vce)
    q_be_old, q_be = j.q_be_c, j.q_be_c.copy()
    q_b_old, q_b = j.q_be_c + j.q_bc_c, j.q_be_c + j.q_bc_c
    record = np.empty((v_b.size, steps))
    for period in range(1, PERIODS_MAX + 1):
        u_start = u
        for n in range(1, steps + 1):
            v_s = drive[:, n % steps]
            hist_be = -2.0 * q_be + 0.5 * q_be_old
            hist_b = -2.0 * q_b + 0.5 * q_b_old
            q_be_new, q_b_new = np.empty_like(q_be), np.empty_like(q_b)

            def residual(x: np.ndarray, index: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
                q = _take(p, index)
                k = junction(q, x, vce[index])
                q_be_new[index] = k.q_be_c
                q_b_new[index] = k.q_be_c + k.q_bc_c
                i_be = (1.5 * k.q_be_c + hist_be[index]) / h
                i_b = (1.5 * q_b_new[index] + hist_b[index]) / h
                f = v_s[index] - x - q.re_ohm * (k.ic_a + k.ib_a + i_be) - q.rb_ohm * (k.ib_a + i_b)
                df = (-1.0 - q.re_ohm * (k.gm_s + k.gb_s + 1.5 * k.c_be_f / h)
                      - q.rb_ohm * (k.gb_s + 1.5 * (k.c_be_f + k.c_bc_f) / h))
                return f, df

            guess = 3.0 * (u - u_old) + u_older
            u_older, u_old = u_old, u
            u = solve_decreasing(residual, guess, u - BRACKET_V, u + BRACKET_V)
            q_be_old, q_be = q_be, q_be_new
            q_b_old, q_b = q_b, q_b_new
            record[:, n % steps] = u
        if period >= 2 and np.max(np.abs(u - u_start)) < PERIODIC_TOLERANCE_V:
            break
    else:
        raise ModelError(f"no periodic LO solution within {PERIODS_MAX} periods")

    per_point = column(p)
    j = junction(per_point, record, vce[:, None])
    full = shape + (steps,)
    return LoSolution(
        tp_s=tp,
        v_be_v=record.reshape(full),
        ic_a=j.ic_a.reshape(full),
        ib_a=j.ib_a.reshape(full),
        g_s=small_signal_gain(per_point, j).reshape(full),
        periods=period,
        vce_v=vce.reshape(shape).copy(),
    )
