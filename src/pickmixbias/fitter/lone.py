# ------------------------------------------------------------------------------
# lone.py
# The model against a lone npn13G2 transient in ngspice
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from pickmixbias.model import device, mixer
from pickmixbias.fitter import fit
from pickmixbias.benches import spice
from pickmixbias.model import tones
from pickmixbias.model.params import ModelParams

A_L_V = 0.3
A_R_V = 1e-3
SETTLE_S = 0.5e-9          # the base is voltage-driven and self-heating is off: a few LO periods settle it
SETTLE_SELF_HEATING_S = 40e-9   # about eight times the card's rth x cth (5.2 ns at Nx = 4)
# Design review R1: the refined gm_c within 2 dB of the lone device.
GMC_LIMIT_DB = 2.0

# Default biases: the V_b at which the refined model's LO-on DC current at A_L_V is each of these
# times the fit's operating current (its --idc).
IDC_RATIOS = (0.5, 1.0, 2.0)
VB_TOLERANCE_V = 1e-7


class LoneError(RuntimeError):
    """A comparison that can't be made."""


def setup_of(params: ModelParams) -> fit.Setup:
    """The device a fit file was fitted on."""
    if params.corner is None or params.device is None:
        raise LoneError(f"{params.source}: not a fit of pickmixbias fit (no corner or [device])")
    d = params.device
    return fit.Setup(params.corner, int(d["nx"]), int(d["units"]), d["dtemp_k"], params.gp.vce_v,
                     temp_c=params.ambient_c, idc_a=d["idc_a"])


def model_idc_a(params: ModelParams, v_b_v: float) -> float:
    """The refined model's LO-on DC current at one V_b, A_L = A_L_V."""
    return float(device.lo_periodic(params.gp, np.array([v_b_v]), np.array([A_L_V]), tones.F_LO_HZ).i_dc_a[0])


def default_vb(params: ModelParams, ratios: tuple[float, ...] = IDC_RATIOS) -> tuple[float, ...]:
    """The V_b of each ratio times the fit's operating current, by brentq on the refined model."""
    setup = setup_of(params)
    if setup.idc_a <= 0:
        raise LoneError(f"{params.source}: the fit records no operating current (idc_a = {setup.idc_a:g} A)")
    found = []
    for ratio in ratios:
        target = ratio * setup.idc_a
        if not (math.isfinite(target) and target > 0):
            raise LoneError(f"a current ratio must be finite and > 0, got {ratio}")

        # At V_b = top the LO-off current is the target and the LO raises the mean; at top - A_L only
        # the drive's peak reaches it.
        top = float(device.external_for_current(params.gp, np.array([target]))[0])
        low, high = top - A_L_V, top
        error = lambda v: model_idc_a(params, v) - target
        if not error(low) < 0 < error(high):
            raise LoneError(f"{params.source}: {target * 1e3:.4g} mA is not bracketed by V_b = {low:.4f} to {high:.4f} V")
        found.append(float(optimize.brentq(error, low, high, xtol=VB_TOLERANCE_V)))
    return tuple(found)


def run(setup: fit.Setup, index: int, v_b_v: float, self_heating: bool = False) -> spice.Run:
    """LO and RF as cosines on the base, collector at V_CE; one 1 ns window after the settling."""
    step = tones.STEP_S
    settle = SETTLE_SELF_HEATING_S if self_heating else SETTLE_S
    stop = settle + tones.WINDOW_S
    return spice.Run(f"lone{index}", (
        f"lone: npn13G2 at V_b = {v_b_v:.6g} V, A_L = {A_L_V} V, A_R = {A_R_V} V\n"
        f"{setup.device_lines(self_heating)}\n"
        f"vlo b rf dc {v_b_v:.6g} sin({v_b_v:.6g} {A_L_V} {tones.F_LO_HZ:.6g} 0 0 90)\n"
        f"vrf rf 0 dc 0 sin(0 {A_R_V} {tones.F_RF_HZ:.6g} 0 0 90)\n"
        f"vc c 0 dc {setup.vce_v}\n"
        ".control\n"
        f"tran {step:.6g} {stop + step:.9g} {settle - step:.9g} {step:.6g}\n"
        "linearize v(b) i(vc)\n"
        "wrdata lone.txt v(b) i(vc)\n"
        ".endc\n.end\n"
    ), ("lone.txt",))


@dataclass(frozen=True)
class Figures:
    """One bias point: DC, peak and LO fundamental of the collector terminal current, and gm_c."""

    idc_a: float
    ipk_a: float
    c1_a: float
    gmc_s: float


def measure(folder: Path) -> Figures:
    """The figures of one ngspice run: the 1 ns window that ends the run."""
    data = fit.read_table(Path(folder) / "lone.txt", 4)
    n = tones.samples_per_window()
    if data.shape[0] < n + 1:
        raise LoneError(f"{folder}: {data.shape[0]} samples, need {n + 1}")
    window = data[-n - 1 : -1]
    if not np.allclose(np.diff(window[:, 0]), tones.STEP_S, rtol=1e-3, atol=0):
        raise LoneError(f"{folder}: samples are not uniform at {tones.STEP_S} s")
    v_b, i_c = window[:, 1], -window[:, 3]
    phasor = lambda x, f: complex(2.0 * np.fft.rfft(x)[tones.bin_of(f)] / x.size)
    a_r = abs(phasor(v_b, tones.F_RF_HZ))
    a_l = abs(phasor(v_b, tones.F_LO_HZ))
    if abs(a_l / A_L_V - 1) > 1e-3 or abs(a_r / A_R_V - 1) > 1e-3:
        raise LoneError(f"{folder}: the base carries A_L = {a_l:.4g} V and A_R = {a_r:.4g} V, not the deck's")
    return Figures(
        idc_a=float(np.mean(i_c)),
        ipk_a=float(np.max(i_c)),
        c1_a=abs(phasor(i_c, tones.F_LO_HZ)),
        gmc_s=abs(phasor(i_c, tones.F_IF_HZ)) / a_r,
    )


def model(params: ModelParams, v_b_v) -> tuple[list[Figures], list[Figures]]:
    """The refined and the paper's figures at each V_b, A_L = A_L_V.

    The refined model's terminal current is the current into its external collector along its own
    periodic solution (transport less the B-C charge current), as ngspice's collector current is.
    """
    v_b = np.asarray(v_b_v, dtype=float)
    a_l = np.full_like(v_b, A_L_V)
    solution = device.lo_periodic(params.gp, v_b, a_l, tones.F_LO_HZ)
    terminal = solution.i_c_a
    steps = terminal.shape[-1]
    c1 = 2.0 * np.abs(np.mean(terminal * np.exp(-2j * math.pi * np.arange(steps) / steps), axis=-1))
    gmc = mixer.gmc_refined(solution)
    wave = mixer.paper_wave(params, a_l, v_b, solution)
    gmc_paper = mixer.gmc_paper(wave, a_l)
    refined = [Figures(float(solution.i_dc_a[i]), float(device.periodic_peak(terminal[i])), float(c1[i]), float(gmc[i]))
               for i in range(v_b.size)]
    paper = [Figures(float(wave.c0k()[i]), float(wave.i_pk_a[i]), float(wave.c1k()[i]), float(gmc_paper[i]))
             for i in range(v_b.size)]
    return refined, paper


@dataclass(frozen=True)
class Row:
    v_b_v: float
    ngspice: Figures
    refined: Figures
    paper: Figures

    def error_db(self, name: str, which: str = "refined") -> float:
        ours = getattr(getattr(self, which), name)
        theirs = getattr(self.ngspice, name)
        if ours <= 0 or theirs <= 0:
            return math.inf
        return 20.0 * math.log10(ours / theirs)


def compare(params: ModelParams, workdir: Path, workers: int | None = None,
            v_b_v: tuple[float, ...] | None = None, self_heating: bool = False) -> list[Row]:
    """ngspice at the fit's temperature (or with the card's self-heating) against the model at each V_b
    (default_vb when none are given)."""
    setup = setup_of(params)
    v_b_v = default_vb(params) if v_b_v is None else tuple(v_b_v)
    results = spice.run_batch([run(setup, i, v, self_heating) for i, v in enumerate(v_b_v)], workdir, workers)
    measured = [measure(results[f"lone{i}"].folder) for i in range(len(v_b_v))]
    refined, paper = model(params, v_b_v)
    return [Row(v, m, r, p) for v, m, r, p in zip(v_b_v, measured, refined, paper)]


def report(rows: list[Row]) -> list[str]:
    """`name = number` lines, one group a bias point."""
    lines = []
    for row in rows:
        tag = f"vb{round(row.v_b_v * 1e3)}"
        lines.append(f"{tag}_v_b_mv = {row.v_b_v * 1e3:.6g}")
        for source in ("ngspice", "refined", "paper"):
            figures = getattr(row, source)
            lines += [f"{tag}_{source}_idc_ma = {figures.idc_a * 1e3:.4g}",
                      f"{tag}_{source}_ipk_ma = {figures.ipk_a * 1e3:.4g}",
                      f"{tag}_{source}_c1_ma = {figures.c1_a * 1e3:.4g}",
                      f"{tag}_{source}_gmc_ms = {figures.gmc_s * 1e3:.4g}"]
        lines += [f"{tag}_refined_gmc_error_db = {row.error_db('gmc_s'):.3f}",
                  f"{tag}_paper_gmc_error_db = {row.error_db('gmc_s', 'paper'):.3f}"]
    return lines
