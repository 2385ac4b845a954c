# ------------------------------------------------------------------------------
# iip3.py
# Two-tone third-order intercept through the bias loop
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pickmixbias.benches import p1db
from pickmixbias.benches.benchpost import (A_L_TARGET_V, TAU_ROW, BenchError, Window, input_tones, read_wrdata,
                                          spec_max, tone_phasor)
from pickmixbias.model import tones

F_RF2_HZ      = 27e9
F_IF2_HZ      = F_RF2_HZ - tones.F_LO_HZ                        # 6 GHz
F_IM3_LOW_HZ  = (2 * tones.F_RF_HZ - F_RF2_HZ) - tones.F_LO_HZ  # 25 GHz to 4 GHz
F_IM3_HIGH_HZ = (2 * F_RF2_HZ - tones.F_RF_HZ) - tones.F_LO_HZ  # 28 GHz to 7 GHz

# Bench: the source's amplitude of each tone at each step, the first from the start, then one every HOLD_S
STEP_SOURCE_V = (0.0081, 0.0112, 0.0152)
FIRST_END_S = 40e-9
HOLD_S = 20e-9
EDGE_S = 0.5e-9
STEP_NETS = ("v(rfin)", "v(ifout)", "v(xdut.vbias)", "icore")

# Extrapolation: the steps are read only where the fundamental rises as A_R and IM3 as A_R^3
FUNDAMENTAL_SLOPE_TOLERANCE = 0.05
IM3_SLOPE_TOLERANCE         = 0.15
EQUAL_TONES_TOLERANCE       = 0.01   # the two tones' A_R at the base, against each other
STEPS_MIN                   = 3

SCHEDULE = p1db.Schedule("iip3", FIRST_END_S, HOLD_S, EDGE_S, least=STEPS_MIN)
STEPS_FILE = SCHEDULE.spice_file
STEPS_TABLE = SCHEDULE.table_file


def check_window() -> None:
    for f_hz in (tones.F_LO_HZ, tones.F_RF_HZ, F_RF2_HZ, tones.F_IF_HZ, F_IF2_HZ, F_IM3_LOW_HZ, F_IM3_HIGH_HZ):
        tones.bin_of(f_hz)
    if (F_IM3_LOW_HZ, F_IM3_HIGH_HZ) != (4e9, 7e9):
        raise ValueError("the IM3 products do not fall at 4 and 7 GHz")


check_window()


# ==============================================================================
# One step
# ==============================================================================

def detrended(x: np.ndarray, newest: Window, prior: Window) -> np.ndarray:
    """The newest window less the straight line that the two windows' means give.

    The loop still settles by microvolts in the window, and that ramp puts nanoamperes into every
    bin, as much as the IM3 product holds at a few mV of A_R.
    """
    per_sample = (np.mean(x[newest.index]) - np.mean(x[prior.index])) / newest.samples
    y = x[newest.index]
    return y - per_sample * (np.arange(y.size) - (y.size - 1) / 2)


@dataclass(frozen=True)
class Tones:
    """The four IF products of one step as complex amplitudes, and the two RF tones at the base."""

    a_r1_v: float
    a_r2_v: float
    fundamental_low: complex     # 26 GHz to 5 GHz
    fundamental_high: complex    # 27 GHz to 6 GHz
    im3_low: complex             # 4 GHz
    im3_high: complex            # 7 GHz


def products(y: np.ndarray, a_r1_v: float, a_r2_v: float) -> Tones:
    return Tones(a_r1_v, a_r2_v, tone_phasor(y, tones.F_IF_HZ), tone_phasor(y, F_IF2_HZ),
                 tone_phasor(y, F_IM3_LOW_HZ), tone_phasor(y, F_IM3_HIGH_HZ))


def step_figures(t_s: np.ndarray, w: dict[str, np.ndarray], end_s: float, tau_s: float) -> dict:
    """The tones of one step at the collector and at ifout, over its last window; the step must have settled."""
    for name in STEP_NETS:
        if name not in w:
            raise BenchError(f"vector {name} missing from a step")
    wins, residual_v = p1db.step_windows(t_s, w, end_s, tau_s)
    vb = [float(np.mean(w["v(rfin)"][x.index])) for x in wins]
    idc = [float(np.mean(w["icore"][x.index])) for x in wins]

    newest, prior = wins[0], wins[1]
    v_rfin = w["v(rfin)"][newest.index]
    a_l, a_r1 = input_tones(v_rfin)
    a_r2 = abs(tone_phasor(v_rfin, F_RF2_HZ))
    if abs(a_r2 / a_r1 - 1) > EQUAL_TONES_TOLERANCE:
        raise BenchError(f"the tones at the base are {a_r1 * 1e3:.3f} and {a_r2 * 1e3:.3f} mV, "
                         f"not equal within {EQUAL_TONES_TOLERANCE * 100:g} %")
    return {
        "collector": products(detrended(w["icore"], newest, prior), a_r1, a_r2),
        "ifout": products(detrended(w["v(ifout)"], newest, prior), a_r1, a_r2),
        "a_l_v": a_l,
        "i_dc_a": idc[0],
        "v_b_v": vb[0],
        "residual_v": residual_v,
    }


# ==============================================================================
# The extrapolation
# ==============================================================================

@dataclass(frozen=True)
class Intercept:
    iip3_v: float
    each_v: np.ndarray            # each step's intercept, fundamental and IM3 on slopes of 1 and 3
    fundamental_slope: float
    im3_slope: float


def slope(a_v: np.ndarray, level: np.ndarray) -> float:
    """Least-squares slope of log(level) against log(A)."""
    return float(np.polyfit(np.log(a_v), np.log(level), 1)[0])


def intercept(a_own_v, a_other_v, fundamental, im3, side: str = "") -> Intercept:
    """The IIP3 of one IM3 side: the A_R where the fundamental and IM3, on slopes of 1 and 3 through
    the steps, meet. At each step IIP3^2 = |fundamental| A_own A_other / |IM3|, which holds for tones
    a little unequal because this side's IM3 goes as A_own^2 A_other; the steps' geometric mean is the
    fit of both lines in dB. A slope of the steps off 1 or 3 by more than its tolerance fails."""
    a_own, a_other = np.asarray(a_own_v, dtype=float), np.asarray(a_other_v, dtype=float)
    f, d = np.abs(np.asarray(fundamental)), np.abs(np.asarray(im3))
    name = f"the {side} side's " if side else ""
    if not (a_own.size == a_other.size == f.size == d.size):
        raise BenchError(f"{name}steps hold unequal counts of amplitudes and tones")
    if a_own.size < STEPS_MIN:
        raise BenchError(f"{a_own.size} steps, need {STEPS_MIN} to read the slopes")
    values = np.concatenate([a_own, a_other, f, d])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError(f"{name}amplitudes are not all finite and above zero")
    a = np.sqrt(a_own * a_other)
    if np.any(np.diff(a) <= 0):
        raise BenchError(f"A_R does not rise from step to step: {np.round(a * 1e3, 3).tolist()} mV")
    s1, s3 = slope(a, f), slope(a, d)
    if abs(s1 - 1) > FUNDAMENTAL_SLOPE_TOLERANCE:
        raise BenchError(f"{name}fundamental rises with slope {s1:.3f}, not 1 within {FUNDAMENTAL_SLOPE_TOLERANCE}; "
                         f"the steps are not small enough")
    if abs(s3 - 3) > IM3_SLOPE_TOLERANCE:
        raise BenchError(f"{name}IM3 rises with slope {s3:.3f}, not 3 within {IM3_SLOPE_TOLERANCE}")
    each = np.sqrt(f * a_own * a_other / d)
    return Intercept(float(np.exp(np.mean(np.log(each)))), each, s1, s3)


def sides(steps: list[Tones]) -> dict[str, Intercept]:
    """The intercepts of both IM3 sides: 4 GHz with the 26 GHz tone, 7 GHz with the 27 GHz tone."""
    a1 = [s.a_r1_v for s in steps]
    a2 = [s.a_r2_v for s in steps]
    return {
        "low": intercept(a1, a2, [s.fundamental_low for s in steps], [s.im3_low for s in steps], "4 GHz"),
        "high": intercept(a2, a1, [s.fundamental_high for s in steps], [s.im3_high for s in steps], "7 GHz"),
    }


def im3_slopes(steps: list[Tones]) -> dict[str, float]:
    """Each side's IM3 slope against A_R, unchecked."""
    a = np.array([math.sqrt(s.a_r1_v * s.a_r2_v) for s in steps])
    out = {}
    for side in ("low", "high"):
        level = np.abs([getattr(s, f"im3_{side}") for s in steps])
        if not (np.all(np.isfinite(a)) and np.all(a > 0) and np.all(np.isfinite(level)) and np.all(level > 0)):
            raise BenchError("amplitudes are not all finite and above zero")
        out[side] = slope(a, level)
    return out


def figures(steps: list[dict], paper_v: float | None = None, v_b_model_v: float | None = None) -> dict[str, float]:
    """iip3_mv is the lesser of the two sides' intercepts from the core's collector current. The IF
    port's IM3 is printed beside it, its slope and its level at each step, but no intercept: its load
    falls from 4 to 7 GHz, and where its 7 GHz product rises faster than A_R^3 (wcs and loop_worst)
    no extrapolation holds."""
    if len(steps) < STEPS_MIN:
        raise BenchError(f"{len(steps)} steps, need {STEPS_MIN}")
    collector = sides([s["collector"] for s in steps])
    port = im3_slopes([s["ifout"] for s in steps])
    out = {"iip3_mv": min(c.iip3_v for c in collector.values()) * 1e3}
    for side in ("low", "high"):
        c = collector[side]
        out[f"iip3_{side}_mv"] = c.iip3_v * 1e3
        out[f"fundamental_slope_{side}"] = c.fundamental_slope
        out[f"im3_slope_{side}"] = c.im3_slope
        out[f"im3_slope_ifout_{side}"] = port[side]
    for k, s in enumerate(steps):
        t, p = s["collector"], s["ifout"]
        out[f"ar_mv_{k}"] = math.sqrt(t.a_r1_v * t.a_r2_v) * 1e3
        out[f"im3_low_dbc_{k}"] = 20 * math.log10(abs(t.im3_low) / abs(t.fundamental_low))
        out[f"im3_high_dbc_{k}"] = 20 * math.log10(abs(t.im3_high) / abs(t.fundamental_high))
        out[f"im3_low_ifout_dbc_{k}"] = 20 * math.log10(abs(p.im3_low) / abs(p.fundamental_low))
        out[f"im3_high_ifout_dbc_{k}"] = 20 * math.log10(abs(p.im3_high) / abs(p.fundamental_high))
        out[f"iip3_low_mv_{k}"] = collector["low"].each_v[k] * 1e3
        out[f"iip3_high_mv_{k}"] = collector["high"].each_v[k] * 1e3
        out[f"icc_ma_{k}"] = s["i_dc_a"] * 1e3
        out[f"vb_mv_{k}"] = s["v_b_v"] * 1e3
    out["vb_residual_mv"] = max(s["residual_v"] for s in steps) * 1e3
    if paper_v is not None:
        out["iip3_paper_mv"] = paper_v * 1e3
        out["iip3_paper_error_db"] = 20 * math.log10(paper_v * 1e3 / out["iip3_mv"])
    if v_b_model_v is not None:
        out["vb_model_mv"] = v_b_model_v * 1e3
    return out


# ==============================================================================
# The run folder
# ==============================================================================

def step_ends_s(count: int = len(STEP_SOURCE_V)) -> list[float]:
    return SCHEDULE.ends_s(count)


def source_pwl(amplitudes_v=STEP_SOURCE_V) -> str:
    return SCHEDULE.pwl(amplitudes_v)


def prepare(run_dir: Path, probes: str, amplitudes_v=STEP_SOURCE_V) -> list[str]:
    """Write the steps and the core's current for benches/iip3.sp into the run folder."""
    return SCHEDULE.write(run_dir, "each tone's amplitude at each step", probes, amplitudes_v)


def read_steps(run_dir: Path) -> list[str]:
    """The ends of the run's steps, in ps as the step files are named."""
    return [end for end, _ in SCHEDULE.read(run_dir)]


def step_file(run_dir: Path, end: str) -> Path:
    return run_dir / f"iip3_{end}.txt"


def model_iip3(corners) -> tuple[float, float]:
    """The paper's IIP3 (derived forms) at the model's settled V_b for the run's corners, and that V_b."""
    from pickmixbias.benches.benchpost import DESIGN_FILE
    from pickmixbias.benches.peak import fit_of, model_load
    from pickmixbias.design import load
    from pickmixbias.model import bias, device, mixer

    cell = load(DESIGN_FILE)
    fit = fit_of(cell, corners)
    load_model = model_load(cell, fit, corners)
    try:
        v_b = bias.settled_vb(fit, load_model, cell.loop.i_dc_a)
        iip3_v = float(np.asarray(mixer.predict(fit, A_L_TARGET_V, v_b, load_model).iip3_v))
    except device.ModelError as exc:
        raise BenchError(f"the paper's IIP3: {exc}") from exc
    if not (math.isfinite(iip3_v) and iip3_v > 0):
        raise BenchError(f"the paper's IIP3 is {iip3_v}")
    return iip3_v, v_b


def measure(run_dir: Path, corners, tau_s: float | None = None) -> dict[str, float]:
    """The iip3 figures of one run folder, with the paper's at the run's corners."""
    tau_s = spec_max(TAU_ROW) * 1e-9 if tau_s is None else tau_s
    steps = []
    for end in read_steps(run_dir):
        t_s, w = read_wrdata(step_file(run_dir, end), STEP_NETS, min_rows=2)
        steps.append(step_figures(t_s, w, float(end) * 1e-12, tau_s))
    paper_v, v_b = model_iip3(corners)
    return figures(steps, paper_v, v_b)


def run_iip3(run_dir: Path) -> dict[str, float]:
    from pickmixbias.benches.peak import run_corners

    return measure(run_dir, run_corners())
