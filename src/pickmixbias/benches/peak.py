# ------------------------------------------------------------------------------
# peak.py
# Peak conversion gain, model against ngspice
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pickmixbias.model import device, mixer
from pickmixbias.fitter import fitfile
from pickmixbias.model import tones
from pickmixbias.benches.benchpost import A_L_TOLERANCE, BenchError, read_wrdata, tone_phasor, unit_currents
from pickmixbias.model.params import ModelParams

A_L_V = 0.3
A_R_V = 2e-3
GRID_POINTS = 12
UNDER_EDGE_V = 0.10       # the grid starts this far under the headroom edge
PAST_EDGE_V = 0.05        # and ends this far past it, or at the DC cap
DC_CAP_A = 3e-3
SATURATION_MARGIN_V = 0.4  # edge: the collector's low point reaches V_b + A_L less this
SCAN_POINTS = 81
POINT_NETS = ("v(rfin)", "v(ifout)")


# ==============================================================================
# The model side
# ==============================================================================

@dataclass(frozen=True)
class Corners:
    """The kit corners of one run: HBT, RES and CAP, and its temperature."""

    hbt: str
    res: str
    cap: str
    temp_c: float


def model_load(cell, fit: ModelParams, corners: Corners, vdd_v: float = 1.08) -> mixer.IfLoad:
    """The block's IF load at the run's corners: R_IF at RES, C_LO at CAP, the fit's CJC."""
    load = mixer.IfLoad.of_cell(cell, corners.cap, fit=fit, hbt_corner=corners.hbt, vdd_v=vdd_v)
    return dataclasses.replace(load, r_ohm=cell.r_if.r_ohm(corners.res))


def fit_of(cell, corners: Corners, folder: Path = fitfile.FITS_FOLDER) -> ModelParams:
    """The sizing's fit of the core at the run's HBT corner and temperature; none is an error."""
    return fitfile.load(fitfile.lookup(corners.hbt, corners.temp_c, cell.core.nx, cell.core.units, folder))


@dataclass(frozen=True)
class Curve:
    """The refined model along V_b, the collector at the IF load's level."""

    v_b_v: np.ndarray
    gc_db: np.ndarray
    gc_paper_db: np.ndarray
    i_dc_a: np.ndarray
    low_v: np.ndarray      # the collector's low point: its DC level less the LO and IF swing


def lo_swing_v(solution) -> np.ndarray:
    """The LO fundamental's amplitude at the external collector over the periodic solution."""
    v_c = solution.v_c_v
    steps = v_c.shape[-1]
    return 2 * np.abs(np.mean(v_c * np.exp(-2j * math.pi * np.arange(steps) / steps), axis=-1))


def curve(fit: ModelParams, load: mixer.IfLoad, v_b_v: np.ndarray, a_l_v: float = A_L_V) -> Curve:
    v_b = np.asarray(v_b_v, dtype=float)
    collector = mixer.collector_level(fit, a_l_v, v_b, load)
    p = mixer.predict(fit, a_l_v, v_b, load, collector=collector)

    # LO and IF swing at the collector
    swing = lo_swing_v(collector.solution) + 10.0 ** (np.asarray(p.refined.gc_db) / 20.0) * A_R_V
    return Curve(v_b, np.asarray(p.refined.gc_db), np.asarray(p.paper.gc_db), np.asarray(p.refined.idc_a),
                 collector.v_c_v - swing)


def headroom_edge_v(c: Curve, a_l_v: float = A_L_V) -> float | None:
    """The V_b where the collector's low point meets V_b + A_L - 0.4 V; None inside the scan."""
    slack = c.low_v - (c.v_b_v + a_l_v - SATURATION_MARGIN_V)
    cross = np.nonzero((slack[:-1] > 0) & (slack[1:] <= 0))[0]
    if not cross.size:
        return None
    k = int(cross[0])
    return float(c.v_b_v[k] + slack[k] * (c.v_b_v[k + 1] - c.v_b_v[k]) / (slack[k] - slack[k + 1]))


@dataclass(frozen=True)
class Grid:
    v_b_v: np.ndarray
    edge_v: float | None
    cap_v: float


def grid(fit: ModelParams, load: mixer.IfLoad, points: int = GRID_POINTS, a_l_v: float = A_L_V) -> Grid:
    """The fixed grid of a run: from UNDER_EDGE_V under the model's headroom edge to PAST_EDGE_V past
    it, or to the DC cap. It is set by the collector's DC level and swing, not by the model's G_c,
    so that it does not move with the gain under test (design review R14, R15)."""
    if not 8 <= points <= 12:
        raise BenchError(f"the peak grid holds 8 to 12 points, not {points}")
    gp = fit.gp
    low = float(device.external_for_current(gp, np.array([1e-6]))[0]) - a_l_v
    high = float(device.external_for_current(gp, np.array([DC_CAP_A]))[0])
    c = _carried(fit, load, np.linspace(low, high, SCAN_POINTS), a_l_v)
    over = np.nonzero(c.i_dc_a >= DC_CAP_A)[0]
    if over.size and over[0] > 0:
        k = int(over[0]) - 1
        cap_v = float(np.interp(np.log(DC_CAP_A), np.log(c.i_dc_a[k:k + 2]), c.v_b_v[k:k + 2]))
    else:
        cap_v = float(c.v_b_v[-1])
    edge = headroom_edge_v(c, a_l_v)
    if edge is None or edge >= cap_v:
        raise BenchError(f"the model's collector reaches no headroom edge under the DC cap ({cap_v * 1e3:.1f} mV)")
    end = min(cap_v, edge + PAST_EDGE_V)
    return Grid(np.round(np.linspace(edge - UNDER_EDGE_V, end, points), 6), edge, cap_v)


def _carried(fit: ModelParams, load: mixer.IfLoad, scan: np.ndarray, a_l_v: float = A_L_V) -> Curve:
    """The curve over the part of the scan whose DC current R_IF can carry from the supply."""
    for count in range(len(scan), 1, -8):
        try:
            return curve(fit, load, scan[:count], a_l_v)
        except device.ModelError:
            continue
    raise BenchError("the model has no collector level anywhere on the scan")


# ==============================================================================
# The ngspice side
# ==============================================================================

def point_figures(t_s: np.ndarray, w: dict[str, np.ndarray]) -> dict[str, float]:
    """G_c, A_L, A_R, V_b and the DC current of one grid point's last window."""
    n = tones.samples_per_window()
    if t_s.size < n + 1 or not np.allclose(np.diff(t_s[-(n + 1):]), tones.STEP_S, rtol=1e-3, atol=0):
        raise BenchError(f"a grid point needs its last {n + 1} samples at {tones.STEP_S} s")
    for name in POINT_NETS:
        if name not in w:
            raise BenchError(f"vector {name} missing from a grid point")
    window = slice(t_s.size - 1 - n, t_s.size - 1)
    ic, _ = unit_currents(w)
    a_r = abs(tone_phasor(w["v(rfin)"][window], tones.F_RF_HZ))
    if a_r <= 0:
        raise BenchError("no RF tone at rfin")
    v_if = abs(tone_phasor(w["v(ifout)"][window], tones.F_IF_HZ))
    return {
        "gc_db": 20 * math.log10(v_if / a_r) if v_if > 0 else -math.inf,
        "a_l_v": abs(tone_phasor(w["v(rfin)"][window], tones.F_LO_HZ)),
        "a_r_v": a_r,
        "v_b_v": float(np.mean(w["v(rfin)"][window])),
        "i_dc_a": float(np.mean(ic[window])),
    }


def point_files(run_dir: Path, v_b_v: np.ndarray, prefix: str = "peak_") -> list[Path]:
    """Each grid point's file, PREFIXVB.txt with VB as ngspice prints it; one file a point, no other."""
    found: dict[float, Path] = {}
    for path in run_dir.glob(f"{prefix}*.txt"):
        if path.name == GRID_TABLE:
            continue
        try:
            found[float(path.stem[len(prefix):])] = path
        except ValueError as exc:
            raise BenchError(f"{path}: a point file whose name is no V_b") from exc
    files = []
    for v in v_b_v:
        near = [path for value, path in found.items() if abs(value - v) < 1e-7]
        if len(near) != 1:
            raise BenchError(f"{len(near)} files for the grid point at V_b = {v:.6f} V in {run_dir}")
        files.append(near[0])
    if len(found) != len(v_b_v):
        raise BenchError(f"{len(found)} point files for a grid of {len(v_b_v)} in {run_dir}")
    return files


def read_point(path: Path, names: tuple[str, ...]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """One grid point's wrdata file, the time and each vector."""
    return read_wrdata(path, names, min_rows=tones.samples_per_window() + 1)


# ==============================================================================
# Figures
# ==============================================================================

def peak_of(v_b_v: np.ndarray, gc_db: np.ndarray) -> tuple[float, float, bool]:
    """The peak of G_c on the grid: V_b and G_c of the parabola through the three highest points,
    and whether the largest point sits at either end (then that point, as it is)."""
    v, g = np.asarray(v_b_v, dtype=float), np.asarray(gc_db, dtype=float)
    if g.size < 3 or g.shape != v.shape or not np.all(np.isfinite(g)):
        raise BenchError("a G_c of the grid is not a finite number, or the grid has under 3 points")
    if np.any(np.diff(v) <= 0):
        raise BenchError("the grid's V_b does not rise")
    k = int(np.argmax(g))
    if k in (0, g.size - 1):
        return float(v[k]), float(g[k]), True
    x, y = v[k - 1:k + 2], g[k - 1:k + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(v[k]), float(g[k]), False
    offset = -b / (2 * a)
    return float(x[1] + offset), float(c - b * b / (4 * a)), False


def figures(v_b_v: np.ndarray, sim_db: np.ndarray, model_db: np.ndarray, paper_db: np.ndarray,
            edge_v: float | None) -> dict[str, float]:
    """The peak figures of one run; gc_error_db is the size of model less ngspice at their peaks."""
    v_sim, g_sim, sim_end = peak_of(v_b_v, sim_db)
    v_model, g_model, model_end = peak_of(v_b_v, model_db)
    _, g_paper, _ = peak_of(v_b_v, paper_db)
    delta = g_model - g_sim
    return {
        "gc_peak_sim_db": g_sim,
        "gc_peak_model_db": g_model,
        "gc_error_db": abs(delta),
        "gc_delta_db": delta,
        "paper_error_db": abs(g_paper - g_sim),
        "vb_peak_sim_mv": v_sim * 1e3,
        "vb_peak_model_mv": v_model * 1e3,
        "vb_peak_error_mv": abs(v_model - v_sim) * 1e3,
        "vb_edge_mv": float("nan") if edge_v is None else edge_v * 1e3,
        "peak_sim_at_end": 1.0 if sim_end else 0.0,
        "peak_model_at_end": 1.0 if model_end else 0.0,
    }


# ==============================================================================
# The run
# ==============================================================================

GRID_FILE = "peak_grid.spice"
GRID_TABLE = "peak_grid.txt"


def run_corners() -> Corners:
    """The kit corners and temperature that signoff gives the run."""
    import os

    told = {name: os.environ.get(name) for name in ("SIGNOFF_HBT", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP")}
    missing = [name for name, value in told.items() if not value]
    if missing:
        raise BenchError(f"{', '.join(missing)} (the run's corners and temperature) must be set")
    try:
        temp_c = float(told["SIGNOFF_TEMP"])
    except ValueError as exc:
        raise BenchError(f"SIGNOFF_TEMP is not a temperature: {told['SIGNOFF_TEMP']!r}") from exc
    return Corners(told["SIGNOFF_HBT"], told["SIGNOFF_RES"], told["SIGNOFF_CAP"], temp_c)


def vector_names(probes: str) -> list[str]:
    """The probe vectors of a .save line as wrdata and the post script name them."""
    names = [w for line in probes.splitlines() if line.startswith(".save") for w in line.split()[1:]]
    if not names:
        raise BenchError("no probe vectors to keep")
    return names


def prepare(run_dir: Path, probes: str, corners: Corners | None = None) -> Grid:
    """Write the grid and the vectors for benches/peak.sp into the run folder."""
    from pickmixbias.design import load
    from pickmixbias.benches.benchpost import DESIGN_FILE

    corners = corners or run_corners()
    cell = load(DESIGN_FILE)
    fit = fit_of(cell, corners)
    g = grid(fit, model_load(cell, fit, corners))
    values = " ".join(f"{v:.6f}" for v in g.v_b_v)
    (run_dir / GRID_FILE).write_text(
        "* Written by pickmixbias.benches.benchrun: the peak grid of this run, from the model.\n"
        f".control\nset peak_grid = ( {values} )\nset peak_vectors = ( {' '.join(vector_names(probes))} )\n.endc\n")
    (run_dir / GRID_TABLE).write_text(grid_table(g))
    return g


def grid_table(g: Grid) -> str:
    """The grid as read_grid reads it: the V_b values, the headroom edge and the DC cap."""
    edge = "none" if g.edge_v is None else f"{g.edge_v:.6f}"
    return f"{' '.join(f'{v:.6f}' for v in g.v_b_v)}\nedge {edge}\ncap {g.cap_v:.6f}\n"


def read_grid(run_dir: Path, name: str = GRID_TABLE) -> Grid:
    path = run_dir / name
    if not path.is_file():
        raise BenchError(f"{path}: the run's grid is missing")
    lines = path.read_text().splitlines()
    try:
        v_b = np.array([float(x) for x in lines[0].split()])
        edge_word, edge = lines[1].split()
        cap_word, cap = lines[2].split()
        if (edge_word, cap_word) != ("edge", "cap"):
            raise ValueError("labels")
        return Grid(v_b, None if edge == "none" else float(edge), float(cap))
    except (ValueError, IndexError) as exc:
        raise BenchError(f"{path}: garbled grid file") from exc


def measure(run_dir: Path, corners: Corners, netlist_text: str) -> dict[str, float]:
    """The peak figures of one run folder."""
    from pickmixbias.emit import wiring
    from pickmixbias.benches.benchpost import DESIGN_FILE
    from pickmixbias.design import load

    g = read_grid(run_dir)
    probes = vector_names((run_dir / "peak_probes.spice").read_text())
    names = ("v(rfin)", "v(ifout)") + tuple(f"i({p})" for p in probes)
    points = [point_figures(*read_point(path, names)) for path in point_files(run_dir, g.v_b_v)]
    for v, p in zip(g.v_b_v, points):
        if abs(p["v_b_v"] - v) > 1e-4 or abs(p["a_l_v"] / A_L_V - 1) > A_L_TOLERANCE:
            raise BenchError(f"the point at V_b = {v * 1e3:.2f} mV ran at V_b {p['v_b_v'] * 1e3:.2f} mV, "
                             f"A_L {p['a_l_v'] * 1e3:.1f} mV")
    cell = load(DESIGN_FILE)
    fit = fit_of(cell, corners)
    load_model = model_load(cell, fit, corners)
    c = curve(fit, load_model, g.v_b_v)
    sim = np.array([p["gc_db"] for p in points])
    out = figures(g.v_b_v, sim, c.gc_db, c.gc_paper_db, g.edge_v)
    k = int(np.argmax(sim))
    try:
        netlist_f = wiring.netlist_capacitance(netlist_text, "ifout")
    except wiring.WiringError as exc:
        raise BenchError(f"the netlist's capacitance at ifout: {exc}") from exc
    collector = mixer.collector_level(fit, A_L_V, g.v_b_v[k:k + 1], load_model)
    out["c_ifout_model_ff"] = float(load_model.capacitance_f(collector.v_c_v, g.v_b_v[k:k + 1])[0]) * 1e15
    out["c_wiring_model_ff"] = dict(load_model.parts_f)["wiring"] * 1e15
    out["c_wiring_netlist_ff"] = netlist_f * 1e15
    out["idc_peak_sim_ma"] = points[k]["i_dc_a"] * 1e3
    return out


def run_peak(run_dir: Path) -> dict[str, float]:
    import os

    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise BenchError("SIGNOFF_NETLIST (the netlist under test) must be set")
    return measure(run_dir, run_corners(), Path(netlist).read_text())


# ==============================================================================
# The designer's figure
# ==============================================================================

HEADER_CORNER = re.compile(r"^\.lib\s+\S*corner(HBT|RES|CAP)\.lib\s+(?:hbt|res|cap)_(\w+)\s*$", re.M | re.I)
HEADER_TEMP = re.compile(r"^\.temp\s+([-+\d.eE]+)\s*$", re.M)


def header_corners(text: str) -> Corners:
    """The HBT, RES and CAP corners and the temperature of a run's header."""
    found = {kind.upper(): name for kind, name in HEADER_CORNER.findall(text)}
    temp = HEADER_TEMP.findall(text)
    if set(found) != {"HBT", "RES", "CAP"} or len(temp) != 1:
        raise BenchError("the run's header names no HBT, RES and CAP corner and one .temp")
    return Corners(found["HBT"], found["RES"], found["CAP"], float(temp[0]))


def panels(spec_dir: Path) -> list[tuple[str, Path]]:
    """The peak runs of a signoff spec folder at each corner's own temperature, in name order."""
    runs = sorted(p for p in (spec_dir / "peak").glob("*/") if "_temp_" not in p.name and "_sample_" not in p.name)
    if not runs:
        raise BenchError(f"no peak runs under {spec_dir / 'peak'}")
    return [(p.name, p) for p in runs]


def figure(spec_dir: Path, out: Path, made_by: str) -> Path:
    """G_c against V_b at A_L = 0.3 V, ngspice and both models, one panel a corner, as SVG."""
    import matplotlib

    matplotlib.use("svg")
    import matplotlib.pyplot as plt
    from pickmixbias.benches.benchpost import DESIGN_FILE
    from pickmixbias.design import load

    cell = load(DESIGN_FILE)
    runs = panels(spec_dir)
    plt.rcParams["svg.hashsalt"] = "pickmixbias"
    plt.rcParams["svg.fonttype"] = "none"
    fig, axes = plt.subplots(1, len(runs), figsize=(3.2 * len(runs), 3.4), sharey=True, squeeze=False)
    for ax, (name, run) in zip(axes[0], runs):
        corners = header_corners((run / "header.spice").read_text())
        g = read_grid(run)
        probes = vector_names((run / "peak_probes.spice").read_text())
        names = ("v(rfin)", "v(ifout)") + tuple(f"i({p})" for p in probes)
        sim = [point_figures(*read_point(path, names))["gc_db"] for path in point_files(run, g.v_b_v)]
        fit = fit_of(cell, corners)
        fine = np.linspace(g.v_b_v[0], g.v_b_v[-1], 41)
        c = curve(fit, model_load(cell, fit, corners), fine)
        ax.plot(g.v_b_v * 1e3, sim, "o-", color="black", label="ngspice")
        ax.plot(fine * 1e3, c.gc_db, "-", color="tab:blue", label="refined model")
        ax.plot(fine * 1e3, c.gc_paper_db, "--", color="tab:orange", label="paper's model")
        if g.edge_v is not None:
            ax.axvline(g.edge_v * 1e3, color="grey", linestyle=":", label="headroom edge")
        ax.set_title(f"{name}, {corners.temp_c:g} C")
        ax.set_xlabel("V_b (mV)")
        ax.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("G_c (dB), A_L = 0.3 V")
    axes[0][0].legend(fontsize=7, loc="lower right")
    fig.text(0.01, 0.005, made_by, fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, format="svg", metadata={"Date": None, "Description": made_by})
    plt.close(fig)
    return out


def main(argv: list[str] | None = None) -> int:
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m pickmixbias.benches.peak",
                                     description="draw the peak bench's G_c against V_b, ngspice and both models")
    parser.add_argument("spec", type=Path, help="signoff's spec folder of a run (build/signoff/mixer/spec)")
    parser.add_argument("--out", type=Path, default=Path("docs/figures/peak_gc.svg"))
    parser.add_argument("--run", required=True, help="the run the folder holds, named in the figure")
    args = parser.parse_args(argv)
    made_by = f"Written by python3 -m pickmixbias.benches.peak {args.spec} --out {args.out}, from {args.run}"
    try:
        print(f"wrote {figure(args.spec, args.out, made_by)}")
    except (BenchError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
