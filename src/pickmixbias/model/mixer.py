# ------------------------------------------------------------------------------
# mixer.py
# Conversion transconductance, gain and linearity, paper and refined
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from pickmixbias.model import device, waveform
from pickmixbias import kit
from pickmixbias.model import tones
from pickmixbias.model.params import ModelParams

PAPER = "paper"
REFINED = "refined"

# fundamental 1 dB under its small-signal value
COMPRESSION_1DB = 1.0 - 10.0 ** (-1.0 / 20.0)
# the bench's own load at ifout, beside the block's C_LO
BENCH_IF_LOAD_F = 20e-15
# the specification's low supply, which binds the collector's headroom
SUPPLY_V = 1.08

# Parts of an IF load that the device's B-C charge already holds
OWN_CHARGE = ("collector_base", "collector_base_overlap")


# ==============================================================================
# IF load
# ==============================================================================

@dataclass(frozen=True)
class IfLoad:
    """R_IF from vdd with every capacitance at ifout, seen by the collector at f_IF.

    c_farad is what does not move with bias (C_LO, the bench's load, the wiring), named part by
    part in parts_f where known. The core's collector-base junction is forward-biased by
    V_B - V_C, its collector-substrate junction by -V_C (the substrate at vss).
    """

    r_ohm: float
    c_farad: float
    collector_base: kit.JunctionTerms | None = None
    collector_substrate: kit.JunctionTerms | None = None
    vdd_v: float = SUPPLY_V
    parts_f: tuple[tuple[str, float], ...] = ()

    def __post_init__(self) -> None:
        if not (math.isfinite(self.r_ohm) and self.r_ohm > 0 and math.isfinite(self.c_farad) and self.c_farad >= 0):
            raise device.ModelError(f"IF load needs R > 0 and C >= 0, got {self.r_ohm} Ohm, {self.c_farad} F")
        if not (math.isfinite(self.vdd_v) and self.vdd_v > 0):
            raise device.ModelError(f"IF load needs a supply > 0, got {self.vdd_v} V")
        if self.parts_f:
            names = [name for name, _ in self.parts_f]
            values = [value for _, value in self.parts_f]
            if len(set(names)) != len(names) or not all(math.isfinite(v) and v >= 0 for v in values):
                raise device.ModelError(f"IF load parts must have names of their own and C >= 0: {self.parts_f}")
            if not math.isclose(sum(values), self.c_farad, rel_tol=1e-12, abs_tol=0):
                raise device.ModelError(f"IF load parts add up to {sum(values)} F, not its {self.c_farad} F")

    @property
    def junctions(self) -> bool:
        return self.collector_base is not None or self.collector_substrate is not None

    def terms_f(self, v_c_v=None, v_b_v=None) -> dict[str, np.ndarray]:
        """Each capacitance at ifout, the junctions at the collector and base DC levels."""
        out = {name: np.asarray(value, dtype=float) for name, value in (self.parts_f or (("fixed", self.c_farad),))}
        if not self.junctions:
            return out
        if v_c_v is None or v_b_v is None:
            raise device.ModelError("the IF load's junctions need the collector and base DC levels")
        v_c, v_b = np.broadcast_arrays(np.asarray(v_c_v, dtype=float), np.asarray(v_b_v, dtype=float))
        if not (np.all(np.isfinite(v_c)) and np.all(np.isfinite(v_b))):
            raise device.ModelError("the collector and base DC levels must be finite")
        for name, junction, forward in (("collector_base", self.collector_base, v_b - v_c),
                                        ("collector_substrate", self.collector_substrate, -v_c)):
            if junction is not None:
                out[name] = device.depletion(forward, junction.cj_f, junction.vj_v, junction.m, junction.fc)[1]
        return out

    def capacitance_f(self, v_c_v=None, v_b_v=None) -> np.ndarray:
        terms = list(self.terms_f(v_c_v, v_b_v).values())
        return np.sum(np.broadcast_arrays(*terms), axis=0) if terms else np.asarray(0.0)

    def impedance(self, f_hz: float, v_c_v=None, v_b_v=None) -> np.ndarray:
        return self.r_ohm / (1.0 + 2j * math.pi * f_hz * self.r_ohm * self.capacitance_f(v_c_v, v_b_v))

    def level_v(self, i_dc_a) -> np.ndarray:
        """The collector's DC level with the LO-on DC current through R_IF."""
        return self.vdd_v - np.asarray(i_dc_a, dtype=float) * self.r_ohm

    def collector_load(self) -> device.CollectorLoad:
        """What the device's external collector drives: R_IF, the fixed capacitances and the
        collector-substrate junction. The collector-base junction is the device's own charge."""
        fixed = math.fsum(value for name, value in (self.parts_f or (("fixed", self.c_farad),))
                          if name not in OWN_CHARGE)
        junction = None
        if self.collector_substrate is not None:
            j = self.collector_substrate
            junction = (j.cj_f, j.vj_v, j.m, j.fc)
        return device.CollectorLoad(self.r_ohm, fixed, self.vdd_v, junction)

    @classmethod
    def of_cell(cls, cell, corner: str = "typ", fit: ModelParams | None = None, hbt_corner: str | None = None,
                wiring_f: float | None = None, vdd_v: float = SUPPLY_V) -> "IfLoad":
        """The block's load at a RES and CAP corner with the bench's 20 fF and the core's junctions.

        The collector-base junction is the fit's CJC where a fit is given, else the card's; the
        collector-substrate junction is always the card's, at the fit's HBT corner, else at
        hbt_corner, else at corner. The wiring is the layout writer's estimate unless wiring_f
        gives it.
        """
        units, nx = cell.core.units, cell.core.nx
        hbt = hbt_corner or (fit.corner if fit is not None and fit.corner else corner)
        if wiring_f is None:
            wiring_f = _drawn_wiring_f(cell)
        fixed = [("c_lo", cell.c_lo.c_farad(corner)), ("bench", BENCH_IF_LOAD_F), ("wiring", wiring_f)]

        # Core's junctions, every unit in parallel
        if fit is not None:
            if fit.device is not None and int(fit.device["nx"]) * int(fit.device["units"]) != nx * units:
                raise device.ModelError(
                    f"{fit.source}: a fit of {int(fit.device['units'])} x Nx = {int(fit.device['nx'])}, "
                    f"not the core's Nx of {nx * units}")
            gp = fit.gp
            base = kit.JunctionTerms(gp.cjc_f, gp.vjc_v, gp.mjc, gp.fc)
        else:
            unit, overlap = kit.collector_base(nx, hbt)
            base = dataclasses.replace(unit, cj_f=unit.cj_f * units)
            fixed.append(("collector_base_overlap", overlap * units))
        unit = kit.collector_substrate(nx, hbt)
        substrate = dataclasses.replace(unit, cj_f=unit.cj_f * units)
        return cls(r_ohm=cell.r_if.r_ohm(corner), c_farad=math.fsum(c for _, c in fixed), collector_base=base,
                   collector_substrate=substrate, vdd_v=vdd_v, parts_f=tuple(fixed))


@lru_cache(maxsize=8)
def _drawn_wiring_f(cell) -> float:
    from pickmixbias.emit import wiring

    return wiring.if_node_capacitance(cell).total_f


def gc_db(gmc_s: np.ndarray, load: IfLoad, f_if_hz: float = tones.F_IF_HZ, v_c_v=None, v_b_v=None) -> np.ndarray:
    """Voltage conversion gain from the base to ifout."""
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.asarray(gmc_s) * np.abs(load.impedance(f_if_hz, v_c_v, v_b_v)))


# ==============================================================================
# Collector level
# ==============================================================================

@dataclass(frozen=True)
class Collector:
    """The core driving its IF load: the collector's DC level and the periodic solution there."""

    v_c_v: np.ndarray
    solution: device.LoSolution
    iterations: int


def stacked_load(loads, counts) -> device.CollectorLoad:
    """One device.CollectorLoad for a stack: counts[k] points on loads[k], which share one supply."""
    nodes = [load.collector_load() for load in loads]
    if len({node.vdd_v for node in nodes}) != 1:
        raise device.ModelError("the loads of one stack must share one supply")
    if len({node.junction is None for node in nodes}) != 1:
        raise device.ModelError("the loads of one stack must all have a collector-substrate junction, or none")
    each = lambda values: np.repeat(np.asarray(values, dtype=float), counts)  # noqa: E731
    junction = None
    if nodes[0].junction is not None:
        junction = tuple(each([node.junction[i] for node in nodes]) for i in range(4))
    return device.CollectorLoad(each([n.r_ohm for n in nodes]), each([n.c_farad for n in nodes]), nodes[0].vdd_v,
                                junction)


def collector_level(params: ModelParams, a_l_v, v_b_v, load, f_lo_hz: float = tones.F_LO_HZ) -> Collector:
    """The periodic solution with the collector on its load (an IfLoad or a device.CollectorLoad, which
    may hold a value a point); the DC level is the collector's mean over the period."""
    a_l, v_b = np.broadcast_arrays(np.asarray(a_l_v, dtype=float), np.asarray(v_b_v, dtype=float))
    node = load.collector_load() if isinstance(load, IfLoad) else load
    solution = device.lo_periodic(params.gp, v_b, a_l, f_lo_hz, load=node)
    return Collector(solution.vce_v, solution, solution.periods)


# ==============================================================================
# The paper's waveform at a bias point
# ==============================================================================

@dataclass(frozen=True)
class PaperWave:
    """The clipped cosine of Eqs. 9-11 at one (A_L, V_b)."""

    i_bm_a: np.ndarray    # DC current at V_b, LO off
    i_pk_a: np.ndarray    # peak collector current over the LO period
    v_tt_v: np.ndarray    # knee of Eq. 15
    t1_s: np.ndarray
    k: np.ndarray
    tp_s: float

    def c0k(self) -> np.ndarray:
        return waveform.c0k(self.i_bm_a, self.i_pk_a, self.t1_s, self.k, self.tp_s)

    def c1k(self) -> np.ndarray:
        return waveform.c1k(self.i_bm_a, self.i_pk_a, self.t1_s, self.k, self.tp_s)

    def c3k(self) -> np.ndarray:
        return waveform.c3k(self.i_bm_a, self.i_pk_a, self.t1_s, self.k, self.tp_s)


def paper_wave(params: ModelParams, a_l_v, v_b_v, solution: device.LoSolution) -> PaperWave:
    """I_bm at DC, I_pk from the periodic solution, V_tt from the knee fraction, then T1 and k,
    all with the collector at the solution's DC level."""
    a_l, v_b = np.broadcast_arrays(np.asarray(a_l_v, dtype=float), np.asarray(v_b_v, dtype=float))
    i_pk = solution.i_pk_a
    v_tt = device.external_for_current(params.gp, params.shape.knee_fraction * i_pk, solution.vce_v)
    return PaperWave(
        i_bm_a=device.static_currents(params.gp, v_b, solution.vce_v)[0],
        i_pk_a=i_pk,
        v_tt_v=v_tt,
        t1_s=waveform.t1_s(v_tt, v_b, a_l, solution.tp_s),
        k=params.shape.k(v_b),
        tp_s=solution.tp_s,
    )


def _driven(a_l_v) -> np.ndarray:
    a_l = np.asarray(a_l_v, dtype=float)
    if not np.all(np.isfinite(a_l)) or np.any(a_l <= 0):
        raise device.ModelError("A_L must be finite and > 0 for a transconductance")
    return a_l


def gm_lo_paper(wave: PaperWave, a_l_v) -> np.ndarray:
    """Eq. 18: gm_LO = C1k / A_L."""
    return waveform.c1k(wave.i_bm_a, wave.i_pk_a, wave.t1_s, wave.k, wave.tp_s) / _driven(a_l_v)


def gmc_paper(wave: PaperWave, a_l_v) -> np.ndarray:
    """Eqs. 19-22 with M_B = 1 (voltage-driven base); the collector's M_C is the IF load, applied in G_c."""
    return gm_lo_paper(wave, a_l_v) / 2.0


def gmc_refined(solution: device.LoSolution, f_rf_hz: float = tones.F_RF_HZ) -> np.ndarray:
    """|I_c(f_IF)| over the RF amplitude at the base, along the periodic solution (conversion matrix).

    I_c is the collector's static current, as the benches' device probes read it; the B-C charge
    current at f_IF flows in the load too, and G_c takes the collector's voltage itself. With the
    collector held and the charges and resistances left out this is g1/2, the LO fundamental of
    g(t) = d ic / d V_be' halved.
    """
    return np.abs(device.conversion(solution, f_rf_hz).i_if_static)


def gc_refined_db(solution: device.LoSolution, f_rf_hz: float = tones.F_RF_HZ) -> np.ndarray:
    """The voltage conversion gain from the base to the collector, the load's own IF voltage."""
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(device.conversion(solution, f_rf_hz).v_if))


def gm_ratio_paper(c1k_a, c3k_a, a_l_v) -> np.ndarray:
    """gm1/gm3 (V^2) from Eqs. 29 and 31-33 in their derived forms: A_L^2 C1k / (3 |C3k|).

    Infinite where C3k = 0 (no third-order term), nan where C1k <= 0 (no fundamental).
    """
    a_l = _driven(a_l_v)
    c1, c3 = np.asarray(c1k_a, dtype=float), np.abs(np.asarray(c3k_a, dtype=float))
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(c1 > 0, a_l * a_l * c1 / (3.0 * c3), np.nan)


def ip1db_from_ratio(gm_ratio_v2) -> np.ndarray:
    """Eq. 24, derived form: the input amplitude where the fundamental is 1 dB under gm1 A."""
    return np.sqrt(COMPRESSION_1DB * np.asarray(gm_ratio_v2, dtype=float))


def iip3_from_ratio(gm_ratio_v2) -> np.ndarray:
    """Eq. 25, derived form: the input amplitude where gm1 A and the IM3 term gm3 A^3 meet."""
    return np.sqrt(np.asarray(gm_ratio_v2, dtype=float))


def linearity_paper(wave: PaperWave, a_l_v) -> tuple[np.ndarray, np.ndarray]:
    """IP1dB and IIP3, V peak at the base."""
    ratio = gm_ratio_paper(wave.c1k(), wave.c3k(), a_l_v)
    return ip1db_from_ratio(ratio), iip3_from_ratio(ratio)


# ==============================================================================
# Prediction at a grid of points
# ==============================================================================

@dataclass(frozen=True)
class Figures:
    """Figures of one model: conversion transconductance, DC current with the LO on, gain."""

    model: str
    gmc_s: np.ndarray
    idc_a: np.ndarray
    gc_db: np.ndarray


@dataclass(frozen=True)
class Prediction:
    a_l_v: np.ndarray
    v_b_v: np.ndarray
    wave: PaperWave
    paper: Figures
    refined: Figures
    ip1db_v: np.ndarray   # paper
    iip3_v: np.ndarray    # paper
    ib_dc_a: np.ndarray   # refined: LO-on base DC current
    v_c_v: np.ndarray     # collector DC level, R_IF carrying the refined DC current
    c_if_f: np.ndarray    # every capacitance at ifout at that level
    linearity_model: str = PAPER


def predict(params: ModelParams, a_l_v, v_b_v, load: IfLoad,
            f_lo_hz: float = tones.F_LO_HZ, f_if_hz: float = tones.F_IF_HZ,
            collector: Collector | None = None) -> Prediction:
    """Both models at (A_L, V_b); collector, when given, is the collector level already solved there."""
    a_l, v_b = np.broadcast_arrays(_driven(a_l_v), np.asarray(v_b_v, dtype=float))
    if collector is None:
        collector = collector_level(params, a_l, v_b, load, f_lo_hz)
    elif np.shape(collector.v_c_v) != v_b.shape:
        raise device.ModelError(f"a collector level of shape {np.shape(collector.v_c_v)} for points of shape {v_b.shape}")
    solution, v_c = collector.solution, collector.v_c_v
    wave = paper_wave(params, a_l, v_b, solution)
    gmc_p = gmc_paper(wave, a_l)
    small = device.conversion(solution, f_lo_hz + f_if_hz)
    ip1db, iip3 = linearity_paper(wave, a_l)
    return Prediction(
        a_l_v=a_l,
        v_b_v=v_b,
        wave=wave,
        paper=Figures(PAPER, gmc_p, wave.c0k(), gc_db(gmc_p, load, f_if_hz, v_c, v_b)),
        refined=Figures(REFINED, np.abs(small.i_if_static), solution.i_dc_a, 20.0 * np.log10(np.abs(small.v_if))),
        ip1db_v=ip1db,
        iip3_v=iip3,
        ib_dc_a=solution.ib_dc_a,
        v_c_v=v_c,
        c_if_f=np.broadcast_to(load.capacitance_f(v_c, v_b), v_b.shape),
    )


def refined(params: ModelParams, a_l_v, v_b_v, f_lo_hz: float = tones.F_LO_HZ,
            load: IfLoad | None = None) -> tuple[np.ndarray, np.ndarray]:
    """The refined gm_c and LO-on DC current alone, for bias searches; the collector at the load's
    DC level where a load is given, else at the fit's V_CE."""
    a_l, v_b = np.broadcast_arrays(_driven(a_l_v), np.asarray(v_b_v, dtype=float))
    if load is None:
        solution = device.lo_periodic(params.gp, v_b, a_l, f_lo_hz)
    else:
        solution = collector_level(params, a_l, v_b, load, f_lo_hz).solution
    return gmc_refined(solution, f_lo_hz + tones.F_IF_HZ), solution.i_dc_a


def report(prediction: Prediction) -> list[str]:
    """`name = number` lines of one point, each naming its model."""
    scalar = lambda x: float(np.asarray(x).ravel()[0])
    p, w = prediction, prediction.wave
    lines = [
        f"a_l_mv = {scalar(p.a_l_v) * 1e3:.4g}",
        f"v_b_mv = {scalar(p.v_b_v) * 1e3:.4g}",
        f"i_bm_ma = {scalar(w.i_bm_a) * 1e3:.4g}",
        f"i_pk_ma = {scalar(w.i_pk_a) * 1e3:.4g}",
        f"v_tt_mv = {scalar(w.v_tt_v) * 1e3:.4g}",
        f"t1_over_tp = {scalar(w.t1_s) / w.tp_s:.4g}",
        f"k = {scalar(w.k):.4g}",
        f"v_c_mv = {scalar(p.v_c_v) * 1e3:.4g}",
        f"c_ifout_ff = {scalar(p.c_if_f) * 1e15:.4g}",
    ]
    for fig in (p.refined, p.paper):
        lines += [
            f"gmc_{fig.model}_ms = {scalar(fig.gmc_s) * 1e3:.4g}",
            f"idc_{fig.model}_ma = {scalar(fig.idc_a) * 1e3:.4g}",
            f"gc_{fig.model}_db = {scalar(fig.gc_db):.4g}",
        ]
    lines += [
        f"ib_{REFINED}_ua = {scalar(p.ib_dc_a) * 1e6:.4g}",
        f"ip1db_{p.linearity_model}_mv = {scalar(p.ip1db_v) * 1e3:.4g}",
        f"iip3_{p.linearity_model}_mv = {scalar(p.iip3_v) * 1e3:.4g}",
    ]
    return lines
