# ------------------------------------------------------------------------------
# trade.py
# LO drive against bias: the map and the peak trade
# ------------------------------------------------------------------------------

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from pickmixbias.model import bias, device, mixer, ranges
from pickmixbias.model.params import ModelParams

A_L_HIGH_V = 0.3
TRADE_DB = 7.0
A_L_LOW_V = A_L_HIGH_V * 10 ** (-TRADE_DB / 20)
DC_CAP_A = bias.IDC_CAP_A
PEAK_SCAN_POINTS = 41
PEAK_FINE_POINTS = 9
MAP_COLUMNS = ("a_l_v", "v_b_v", "inside", "gc_db", "gmc_s", "idc_a")
MAP_SPAN_DB = 24.0         # the figure's colours span this far under the map's largest G_c


class TradeError(ValueError):
    """A map or trade that can't be made or read."""


# ==============================================================================
# The (A_L, V_b) map
# ==============================================================================

@dataclass(frozen=True)
class Map:
    """The refined model over a grid of A_L (rows) and V_b (columns), the collector on the IF load.

    Points outside the card's or the fit's range are flagged and hold nan.
    """

    a_l_v: np.ndarray
    v_b_v: np.ndarray
    inside: np.ndarray
    gc_db: np.ndarray
    gmc_s: np.ndarray
    idc_a: np.ndarray

    def target_v_b(self, gmc_s: float) -> np.ndarray:
        """Each row's V_b at the first upward crossing of gmc_s, linear between grid points, among
        the inside points; nan where the row never crosses it."""
        if not (math.isfinite(gmc_s) and gmc_s > 0):
            raise TradeError(f"a target gm_c must be finite and > 0, got {gmc_s}")
        out = np.full(self.a_l_v.size, np.nan)
        for row in range(self.a_l_v.size):
            keep = self.inside[row]
            v, g = self.v_b_v[keep], self.gmc_s[row, keep]
            cell = bias.first_upward_crossing(g, gmc_s)
            if cell is not None:
                out[row] = v[cell] + (gmc_s - g[cell]) * (v[cell + 1] - v[cell]) / (g[cell + 1] - g[cell])
        return out


def solve_map(params: ModelParams, load: mixer.IfLoad, a_l_v: Sequence[float], v_b_v: Sequence[float]) -> Map:
    """The map over every (A_L, V_b), then the points outside the ranges flagged and blanked."""
    a_l, v_b = np.asarray(a_l_v, dtype=float), np.asarray(v_b_v, dtype=float)
    if a_l.ndim != 1 or v_b.ndim != 1 or a_l.size < 2 or v_b.size < 2:
        raise TradeError("a map needs two or more values of A_L and of V_b")
    if np.any(np.diff(a_l) <= 0) or np.any(np.diff(v_b) <= 0) or a_l[0] <= 0:
        raise TradeError("A_L and V_b must rise along the map, A_L from above 0")
    grid_a, grid_v = np.meshgrid(a_l, v_b, indexing="ij")
    p = mixer.predict(params, grid_a, grid_v, load)
    inside = ~np.any(list(ranges.outside(params, grid_a, grid_v, p.wave.i_pk_a).values()), axis=0)
    if not np.any(inside):
        raise TradeError("no point of the map is inside the card's and the fit's range")
    blank = lambda values: np.where(inside, np.asarray(values, dtype=float), np.nan)  # noqa: E731
    return Map(a_l, v_b, inside, blank(p.refined.gc_db), blank(p.refined.gmc_s), blank(p.refined.idc_a))


def write_csv(m: Map, path: Path, made_by: str) -> Path:
    """One line a point; the first line names the command that wrote the file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Written by {made_by}\n")
        writer = csv.writer(handle)
        writer.writerow(MAP_COLUMNS)
        for i, j in np.ndindex(m.inside.shape):
            writer.writerow([f"{m.a_l_v[i]:.6g}", f"{m.v_b_v[j]:.6g}", int(m.inside[i, j]),
                             *(f"{getattr(m, name)[i, j]:.6g}" for name in MAP_COLUMNS[3:])])
    return path


def read_csv(path: Path) -> Map:
    """A map as write_csv wrote it; a missing column, a garbled number or a hole in the grid fails."""
    if not path.is_file():
        raise TradeError(f"{path}: no map file")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != MAP_COLUMNS:
        raise TradeError(f"{path}: the columns are not {', '.join(MAP_COLUMNS)}")
    if any(len(row) != len(MAP_COLUMNS) for row in rows[1:]) or len(rows) < 2:
        raise TradeError(f"{path}: a line does not hold {len(MAP_COLUMNS)} values")
    try:
        values = np.array([[float(x) for x in row] for row in rows[1:]], dtype=float)
    except ValueError as exc:
        raise TradeError(f"{path}: a value is no number") from exc
    a_l, v_b = np.unique(values[:, 0]), np.unique(values[:, 1])
    if values.shape[0] != a_l.size * v_b.size:
        raise TradeError(f"{path}: {values.shape[0]} points do not fill a grid of {a_l.size} x {v_b.size}")
    order = np.lexsort((values[:, 1], values[:, 0]))
    grid = values[order].reshape(a_l.size, v_b.size, len(MAP_COLUMNS))
    inside = grid[..., 2] == 1
    if np.any(~np.isfinite(grid[..., 3:][inside])):
        raise TradeError(f"{path}: an inside point holds no finite figure")
    return Map(a_l, v_b, inside, grid[..., 3], grid[..., 4], grid[..., 5])


def draw_map(m: Map, target_s: float, path: Path, made_by: str, title: str = "") -> Path:
    """G_c in colour over (A_L, V_b), contours of gm_c and of the DC current, and the V_b that holds
    the target gm_c, as SVG."""
    import matplotlib

    matplotlib.use("svg")
    import matplotlib.pyplot as plt

    plt.rcParams["svg.hashsalt"] = "pickmixbias"
    plt.rcParams["svg.fonttype"] = "none"
    fig, ax = plt.subplots(figsize=(6.4, 4.8))
    a_mv, v_mv = m.a_l_v * 1e3, m.v_b_v * 1e3
    top = float(np.nanmax(m.gc_db))
    shade = ax.contourf(a_mv, v_mv, m.gc_db.T, levels=np.linspace(top - MAP_SPAN_DB, top, 13), cmap="viridis",
                        extend="min")
    fig.colorbar(shade, ax=ax, label="G_c, refined (dB)")
    lines = ax.contour(a_mv, v_mv, m.gmc_s.T * 1e3, levels=[5, 10, 15, 20, 25, 30], colors="white", linewidths=0.8)
    ax.clabel(lines, fmt="%g mS", fontsize=7)
    current = ax.contour(a_mv, v_mv, m.idc_a.T * 1e3, levels=[0.25, 0.5, 1.0, 2.0, 3.0], colors="black",
                         linewidths=0.8, linestyles="dashed")
    ax.clabel(current, fmt="%g mA", fontsize=7)
    target = m.target_v_b(target_s)
    ax.plot(a_mv, target * 1e3, color="red", linewidth=1.6, label=f"V_b for gm_c = {target_s * 1e3:g} mS")
    ax.set_xlabel("A_L (mV)")
    ax.set_ylabel("V_b (mV)")
    ax.set_title(title or "LO drive against bias")
    ax.legend(fontsize=7, loc="upper right")
    fig.text(0.01, 0.005, made_by, fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, format="svg", metadata={"Date": None, "Description": made_by})
    plt.close(fig)
    return path


# ==============================================================================
# The peak and the trade
# ==============================================================================

@dataclass(frozen=True)
class Peak:
    a_l_v: float
    v_b_v: float
    gc_db: float
    idc_a: float
    at_cap: bool        # the DC cap, not the gain's own peak, ends the search
    outside: tuple[str, ...] = ()   # the card's or the fit's limits that the peak passes


def peak(params: ModelParams, load: mixer.IfLoad, a_l_v: float, cap_a: float = DC_CAP_A) -> Peak:
    """The largest refined G_c over V_b at a fixed A_L with the LO-on DC current at most cap_a.

    A scan from cut-off finds the best allowed point. Where the next point passes the cap, the cap
    binds and a finer scan finds the last V_b under it; otherwise a finer scan around the best
    point gives the peak through its top point and two neighbours.
    """
    if not (math.isfinite(a_l_v) and a_l_v > 0):
        raise TradeError(f"A_L must be finite and > 0, got {a_l_v}")
    gp = params.gp
    low = float(device.external_for_current(gp, np.array([bias.CUTOFF_CURRENT_A]))[0]) - a_l_v
    high = float(device.external_for_current(gp, np.array([cap_a]))[0])

    def figures(v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        p = mixer.predict(params, a_l_v, v, load)
        return np.asarray(p.refined.gc_db), np.asarray(p.refined.idc_a)

    v = np.linspace(low, high, PEAK_SCAN_POINTS)
    gc, dc = figures(v)
    allowed = dc <= cap_a
    if not np.any(allowed):
        raise TradeError(f"no V_b holds the LO-on DC current under {cap_a * 1e3:g} mA at A_L = {a_l_v * 1e3:.4g} mV")
    k = int(np.argmax(np.where(allowed, gc, -np.inf)))
    if k == 0:
        raise TradeError(f"the gain at A_L = {a_l_v * 1e3:.4g} mV is largest at cut-off")
    if k + 1 < v.size and not allowed[k + 1]:
        fine = np.linspace(v[k], v[k + 1], PEAK_FINE_POINTS)
        gc, dc = figures(fine)
        j = int(np.nonzero(dc <= cap_a)[0][-1])
        return _held_to_ranges(params, load, Peak(a_l_v, float(fine[j]), float(gc[j]), float(dc[j]), True))
    if k + 1 == v.size:
        raise TradeError(f"the gain at A_L = {a_l_v * 1e3:.4g} mV still rises at the scan's end")
    fine = np.linspace(v[k - 1], v[k + 1], PEAK_FINE_POINTS)
    gc, dc = figures(fine)
    j = int(np.argmax(gc))
    if j in (0, fine.size - 1):
        raise TradeError(f"the finer scan at A_L = {a_l_v * 1e3:.4g} mV has its best point at an end")
    x, y = fine[j - 1:j + 2] - fine[j], gc[j - 1:j + 2]
    a, b, c = np.polyfit(x, y, 2)
    offset = -b / (2 * a) if a < 0 else 0.0
    top = c - b * b / (4 * a) if a < 0 else float(gc[j])
    return _held_to_ranges(params, load, Peak(a_l_v, float(fine[j] + offset), float(top),
                                              float(np.interp(fine[j] + offset, fine, dc)), False))


def _held_to_ranges(params: ModelParams, load: mixer.IfLoad, found: Peak) -> Peak:
    """The peak with the card's or the fit's limits it passes; past the card's V_BE the model stands
    where ngspice stands on the same card, which the lone core set holds to 80 mV past the edge."""
    p = mixer.predict(params, found.a_l_v, found.v_b_v, load)
    broken = tuple(ranges.reasons(ranges.outside(params, found.a_l_v, found.v_b_v, p.wave.i_pk_a)))
    return Peak(found.a_l_v, found.v_b_v, found.gc_db, found.idc_a, found.at_cap, broken)


@dataclass(frozen=True)
class TradeRow:
    key: str
    high: Peak
    low: Peak

    @property
    def loss_db(self) -> float:
        return self.high.gc_db - self.low.gc_db


def trade(cases: Sequence, loads, a_l_high_v: float = A_L_HIGH_V, a_l_low_v: float = A_L_LOW_V,
          cap_a: float = DC_CAP_A) -> list[TradeRow]:
    """Each fit's peak G_c at both LO amplitudes and the G_c lost between them, under the DC cap;
    cases are the sizing's FitCases and loads gives each one's IF load."""
    return [TradeRow(f.key, peak(f.params, loads(f), a_l_high_v, cap_a), peak(f.params, loads(f), a_l_low_v, cap_a))
            for f in cases]


def worst(rows: Sequence[TradeRow]) -> TradeRow:
    """The fit that loses the most G_c."""
    if not rows:
        raise TradeError("no fits to trade")
    return max(rows, key=lambda r: r.loss_db)


def table(rows: Sequence[TradeRow]) -> str:
    head = ("| Fit | Peak G_c at 0.3 V (dB) | V_b (mV) | DC (mA) | Peak G_c at 7 dB less LO (dB) | V_b (mV) | DC (mA) "
            "| G_c lost (dB) |\n|---|---|---|---|---|---|---|---|")
    mark = lambda peak: (" (cap)" if peak.at_cap else "") + (" *" if peak.outside else "")  # noqa: E731
    body = [f"| {r.key} | {r.high.gc_db:.2f}{mark(r.high)} | {r.high.v_b_v * 1e3:.1f} | {r.high.idc_a * 1e3:.3f} | "
            f"{r.low.gc_db:.2f}{mark(r.low)} | {r.low.v_b_v * 1e3:.1f} | {r.low.idc_a * 1e3:.3f} | {r.loss_db:.2f} |"
            for r in rows]
    notes = sorted({reason for r in rows for peak in (r.high, r.low) for reason in peak.outside})
    lines = [head] + body
    if notes:
        lines += ["", "\\* past " + "; ".join(notes) + "."]
    return "\n".join(lines)
