# ------------------------------------------------------------------------------
# trade.py
# Peak conversion gain lost to 7 dB less LO
# ------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pickmixbias.benches import peak
from pickmixbias.benches.benchpost import A_L_TOLERANCE, BenchError
from pickmixbias.sizing import trade as model_trade

SIDES = {"high": model_trade.A_L_HIGH_V, "low": model_trade.A_L_LOW_V}
DC_CAP_A = model_trade.DC_CAP_A
VB_TOLERANCE_V = 1e-4     # a point's V_b at rfin against its grid value
GRID_FILE = "trade_grid.spice"


def table_name(side: str) -> str:
    return f"trade_grid_{side}.txt"


def point_prefix(side: str) -> str:
    return f"trade_{side}_"


# ==============================================================================
# Peaks under the DC cap
# ==============================================================================

@dataclass(frozen=True)
class SidePeak:
    """The peak of one LO amplitude on its grid, among the points under the DC cap."""

    v_b_v: float
    gc_db: float
    at_end: bool
    allowed: int          # grid points from the first up to the last under the cap


def under_cap(i_dc_a: np.ndarray, cap_a: float = DC_CAP_A) -> int:
    """How many grid points, from the first, carry at most cap_a; the grid ends at the first over it."""
    i_dc = np.asarray(i_dc_a, dtype=float)
    if i_dc.ndim != 1 or not np.all(np.isfinite(i_dc)):
        raise BenchError("a DC current of the grid is not a finite number")
    over = np.nonzero(i_dc > cap_a)[0]
    return int(over[0]) if over.size else int(i_dc.size)


def side_peak(v_b_v: np.ndarray, gc_db: np.ndarray, allowed: int) -> SidePeak:
    """peak.peak_of over the first `allowed` points; fewer than three is no peak."""
    if allowed < 3:
        raise BenchError(f"only {allowed} grid points carry at most {DC_CAP_A * 1e3:g} mA, need 3")
    v, g, end = peak.peak_of(np.asarray(v_b_v)[:allowed], np.asarray(gc_db)[:allowed])
    return SidePeak(v, g, end, allowed)


def figures(high: SidePeak, low: SidePeak, model_high: SidePeak, model_low: SidePeak) -> dict[str, float]:
    """gc_loss_db is the peak G_c at the high LO amplitude less at the low one, ngspice; the model's beside it."""
    loss = high.gc_db - low.gc_db
    loss_model = model_high.gc_db - model_low.gc_db
    return {
        "gc_loss_db": loss,
        "gc_loss_model_db": loss_model,
        "gc_loss_error_db": abs(loss_model - loss),
        "gc_peak_high_sim_db": high.gc_db,
        "gc_peak_low_sim_db": low.gc_db,
        "gc_peak_high_model_db": model_high.gc_db,
        "gc_peak_low_model_db": model_low.gc_db,
        "vb_peak_high_sim_mv": high.v_b_v * 1e3,
        "vb_peak_low_sim_mv": low.v_b_v * 1e3,
        "vb_peak_high_model_mv": model_high.v_b_v * 1e3,
        "vb_peak_low_model_mv": model_low.v_b_v * 1e3,
        "peak_high_sim_at_end": 1.0 if high.at_end else 0.0,
        "peak_low_sim_at_end": 1.0 if low.at_end else 0.0,
        "peak_high_model_at_end": 1.0 if model_high.at_end else 0.0,
        "peak_low_model_at_end": 1.0 if model_low.at_end else 0.0,
    }


# ==============================================================================
# The run folder
# ==============================================================================

def prepare(run_dir: Path, probes: str, corners: peak.Corners | None = None) -> dict[str, peak.Grid]:
    """Write both grids, their LO amplitudes and the vectors for benches/trade.sp into the run folder."""
    from pickmixbias.design import load
    from pickmixbias.benches.benchpost import DESIGN_FILE

    corners = corners or peak.run_corners()
    cell = load(DESIGN_FILE)
    fit = peak.fit_of(cell, corners)
    load_model = peak.model_load(cell, fit, corners)
    grids = {side: peak.grid(fit, load_model, a_l_v=a_l) for side, a_l in SIDES.items()}
    lines = [f"set trade_al_{side} = {SIDES[side]:.6f}\n"
             f"set trade_{side} = ( {' '.join(f'{v:.6f}' for v in g.v_b_v)} )\n" for side, g in grids.items()]
    (run_dir / GRID_FILE).write_text(
        "* Written by pickmixbias.benches.benchrun: the trade's grids and LO amplitudes of this run, from the model.\n"
        f".control\n{''.join(lines)}set trade_vectors = ( {' '.join(peak.vector_names(probes))} )\n.endc\n")
    for side, g in grids.items():
        (run_dir / table_name(side)).write_text(peak.grid_table(g))
    return grids


def read_side(run_dir: Path, side: str, names: tuple[str, ...]) -> tuple[peak.Grid, list[dict[str, float]]]:
    """One side's grid and the figures of each of its points, each held to its V_b and A_L."""
    g = peak.read_grid(run_dir, table_name(side))
    a_l = SIDES[side]
    points = [peak.point_figures(*peak.read_point(path, names))
              for path in peak.point_files(run_dir, g.v_b_v, point_prefix(side))]
    for v, p in zip(g.v_b_v, points):
        if abs(p["v_b_v"] - v) > VB_TOLERANCE_V or abs(p["a_l_v"] / a_l - 1) > A_L_TOLERANCE:
            raise BenchError(f"the {side} point at V_b = {v * 1e3:.2f} mV ran at V_b {p['v_b_v'] * 1e3:.2f} mV, "
                             f"A_L {p['a_l_v'] * 1e3:.1f} mV, not {a_l * 1e3:.1f} mV")
    return g, points


def measure(run_dir: Path, corners: peak.Corners) -> dict[str, float]:
    """The trade figures of one run folder, with the model's on the same grids and its own scan beside them."""
    from pickmixbias.benches.benchpost import DESIGN_FILE
    from pickmixbias.design import load
    from pickmixbias.model import device

    probes = peak.vector_names((run_dir / "trade_probes.spice").read_text())
    names = ("v(rfin)", "v(ifout)") + tuple(f"i({p})" for p in probes)
    runs = {side: read_side(run_dir, side, names) for side in SIDES}

    cell = load(DESIGN_FILE)
    fit = peak.fit_of(cell, corners)
    load_model = peak.model_load(cell, fit, corners)
    found: dict[str, tuple[SidePeak, SidePeak]] = {}
    out: dict[str, float] = {}
    for side, (g, points) in runs.items():
        sim_db = np.array([p["gc_db"] for p in points])
        i_dc = np.array([p["i_dc_a"] for p in points])
        allowed = under_cap(i_dc)
        c = peak.curve(fit, load_model, g.v_b_v, SIDES[side])
        found[side] = (side_peak(g.v_b_v, sim_db, allowed), side_peak(g.v_b_v, c.gc_db, allowed))
        k = int(np.argmax(sim_db[:allowed]))
        out[f"idc_peak_{side}_sim_ma"] = i_dc[k] * 1e3
        out[f"points_over_cap_{side}"] = float(g.v_b_v.size - allowed)
        out[f"vb_edge_{side}_mv"] = float("nan") if g.edge_v is None else g.edge_v * 1e3

    (high, model_high), (low, model_low) = found["high"], found["low"]
    out = figures(high, low, model_high, model_low) | out

    # the model's own peaks, scanned from cut-off to the DC cap
    try:
        scanned = {side: model_trade.peak(fit, load_model, a_l) for side, a_l in SIDES.items()}
    except (model_trade.TradeError, device.ModelError) as exc:
        raise BenchError(f"the model's peak: {exc}") from exc
    out["gc_loss_model_scan_db"] = scanned["high"].gc_db - scanned["low"].gc_db
    for side, found_peak in scanned.items():
        out[f"gc_peak_{side}_model_scan_db"] = found_peak.gc_db
        out[f"vb_peak_{side}_model_scan_mv"] = found_peak.v_b_v * 1e3
    return out


def run_trade(run_dir: Path) -> dict[str, float]:
    return measure(run_dir, peak.run_corners())
