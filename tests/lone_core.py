# ------------------------------------------------------------------------------
# lone_core.py
# Lone core with the IF load in ngspice: runs and stored set
# ------------------------------------------------------------------------------

# Nothing here may import the model, so that the set stays a reference for it.

from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pickmixbias.benches.spice import SpiceError, read_log

ROOT = Path(__file__).resolve().parents[1]
SET_DIR = ROOT / "tests" / "cases" / "lone_core"
GENERATOR = "tests/cases/lone_core_set.py"

# Core and load
UNITS              = 8
NX                 = 1
VDD_V              = 1.08
C_IF_F             = 20e-15
CORNERS            = ("typ", "bcs", "wcs")
TEMPS_C            = (-40.0, 27.0, 85.0)

# Drive and window
A_L_V              = 0.3
A_R_V              = 2e-3
F_LO_HZ            = 21e9
F_RF_HZ            = 26e9
F_IF_HZ            = 5e9
WINDOW_S           = 1e-9
STEP_S             = 0.5e-12
SETTLE_S           = 3e-9

# Limits of a run
# linearize interpolates between ngspice's own steps, which reads A_R about 0.07 % and A_L
# about 0.04 % under the sources at 0.5 ps; the amplitude limit holds that with room.
DRIFT_LIMIT        = 0.005   # DC current between the last two windows
AMPLITUDE_LIMIT    = 1e-3    # A_L and A_R at the base against the sources
TIMEOUT_S          = 300

# Span of a set
HEADROOM_V         = 0.4     # low point against V_b + A_L
GRID_MV            = 5
COARSE_MV          = 10
UNDER_PEAK_DB      = 10.0
PAST_EDGE_MV       = 80
UNIT_PEAK_A_PER_NX = 3e-3

SPICEINIT = "set num_threads=1\nset noinit\nset rndseed=17\n"
KIT_FILES = ("cornerHBT.lib", "sg13g2_hbt_mod.lib", "cornerRES.lib", "resistors_mod.lib",
             "cornerCAP.lib", "capacitors_mod.lib")

COLUMNS = {
    "v_b_v":       "base DC level (V)",
    "gc_db":       "20 log10(|V_c(5 GHz)| / A_R), A_R read at the base",
    "idc_a":       "DC current through R_IF, the mean of the supply's current (A)",
    "v_c_v":       "mean of v(c) (V)",
    "v_c_lo_v":    "|V_c(21 GHz)| (V)",
    "v_c_if_v":    "|V_c(5 GHz)| (V)",
    "low_v":       "v_c_v - v_c_lo_v - v_c_if_v, the collector's low point (V)",
    "margin_v":    "low_v - (v_b_v + A_L - 0.4 V), negative past the headroom edge (V)",
    "i_pk_unit_a": "peak collector terminal current of one unit, the core's over eight (A)",
    "drift":       "relative move of idc_a from the window before",
    "a_l_v":       "|V_b(21 GHz)| at the base (V)",
    "a_r_v":       "|V_b(26 GHz)| at the base (V)",
}
TEXT_FIGURES = ("corner", "kit_sha256")
NUMBER_FIGURES = ("temp_c", "dtemp_k", "units", "nx", "vdd_v", "a_l_v", "a_r_v", "c_if_f",
                  "r_if_w_m", "r_if_l_m", "c_lo_w_m", "c_lo_l_m", "edge_v_b_v", "peak_v_b_v", "peak_gc_db", "runs")
FIGURE_LINE = re.compile(r"#\s*(\w+)\s*=\s*(\S+)\s*")


class SetError(RuntimeError):
    """A run, a measurement or a stored set that cannot be used."""


def temp_tag(temp_c: float) -> str:
    text = f"{temp_c:g}".replace("-", "m").replace(".", "p")
    return f"{text}c"


def set_path(corner: str, temp_c: float, folder: Path = SET_DIR) -> Path:
    return folder / f"npn13g2_nx{NX}x{UNITS}_{corner}_{temp_tag(temp_c)}.csv"


def fit_path(corner: str, temp_c: float) -> Path:
    return ROOT / "data" / "fits" / f"npn13g2_nx{NX}x{UNITS}_{corner}_{temp_tag(temp_c)}.toml"


# ==============================================================================
# Kit and deck
# ==============================================================================

def kit_dir() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def kit_digest() -> str:
    """First 16 hex digits of the SHA-256 over the kit's model files that the deck loads."""
    digest = hashlib.sha256()
    for name in KIT_FILES:
        path = kit_dir() / "models" / name
        if not path.is_file():
            raise SetError(f"the kit has no {path}")
        digest.update(name.encode() + b"\0" + path.read_bytes())
    osdi = kit_dir() / "osdi" / "r3_cmc.osdi"
    if not osdi.is_file():
        raise SetError(f"the kit has no {osdi}")
    digest.update(b"r3_cmc.osdi\0" + osdi.read_bytes())
    return digest.hexdigest()[:16]


@dataclass(frozen=True)
class Core:
    """One corner and temperature of the lone core with the block's IF load."""

    corner: str
    temp_c: float
    dtemp_k: float
    r_if_w_m: float
    r_if_l_m: float
    c_lo_w_m: float
    c_lo_l_m: float

    def deck(self, v_b_v: float) -> str:
        models = kit_dir() / "models"
        units = [f"xq{i} cq b 0 0 npn13G2 Nx={NX} selft=0 dtemp={self.dtemp_k:.6g}" for i in range(UNITS)]
        stop = SETTLE_S + 2 * WINDOW_S

        # The LO starts at V_b (sine, no phase): a start at its peak puts the collector in
        # saturation at the operating point, and ngspice's first step then fails.
        # vic reads the units' collector current and is a short.
        return "\n".join([
            f"lone core at {self.corner}, {self.temp_c:g} C, V_b = {v_b_v:.6g} V, A_L = {A_L_V} V",
            f".lib {models}/cornerHBT.lib hbt_{self.corner}",
            f".lib {models}/cornerRES.lib res_{self.corner}",
            f".lib {models}/cornerCAP.lib cap_{self.corner}",
            f".temp {self.temp_c:g}",
            *units,
            "vic c cq dc 0",
            f"xrif vdd c 0 rppd w={self.r_if_w_m:.6g} l={self.r_if_l_m:.6g}",
            f"xclo c 0 cap_cmim w={self.c_lo_w_m:.6g} l={self.c_lo_l_m:.6g}",
            f"cif c 0 {C_IF_F:.6g}",
            f"vdd vdd 0 dc {VDD_V}",
            f"vlo b rf dc {v_b_v:.6g} sin({v_b_v:.6g} {A_L_V} {F_LO_HZ:.6g} 0 0 0)",
            f"vrf rf 0 dc 0 sin(0 {A_R_V} {F_RF_HZ:.6g} 0 0 0)",
            ".save v(b) v(c) i(vdd) i(vic)",
            ".control",
            f"tran {STEP_S:.6g} {stop + STEP_S:.9g} {SETTLE_S - STEP_S:.9g} {STEP_S:.6g}",
            "linearize v(b) v(c) i(vdd) i(vic)",
            "wrdata tran.txt v(b) v(c) i(vdd) i(vic)",
            ".endc",
            ".end",
            "",
        ])


def run(deck: str, folder: Path) -> Path:
    """One deck in an emptied folder, one thread; the path of its tran.txt."""
    if shutil.which("ngspice") is None:
        raise SetError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    osdi = kit_dir() / "osdi" / "r3_cmc.osdi"
    (folder / ".spiceinit").write_text(SPICEINIT + f"osdi '{osdi}'\n")
    (folder / "run.sp").write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S, env={**os.environ, "OMP_NUM_THREADS": "1", "HOME": str(folder)})
    except subprocess.TimeoutExpired as exc:
        raise SetError(f"{folder}: ngspice ran past {TIMEOUT_S} s and was stopped") from exc
    log = proc.stdout + proc.stderr
    (folder / "ngspice.txt").write_text(log)
    if proc.returncode != 0:
        raise SetError(f"{folder}: ngspice exit {proc.returncode}: {log.strip()[-600:]}")
    try:
        read_log(log, str(folder))
    except SpiceError as exc:
        raise SetError(str(exc)) from exc
    out = folder / "tran.txt"
    if not out.is_file():
        raise SetError(f"{folder}: ngspice wrote no tran.txt")
    return out


# ==============================================================================
# Figures of one run
# ==============================================================================

def samples_per_window() -> int:
    return round(WINDOW_S / STEP_S)


def magnitude(x: np.ndarray, f_hz: float) -> float:
    return float(abs(2.0 * np.fft.rfft(x)[round(f_hz * WINDOW_S)] / x.size))


def measure(path: Path, v_b_v: float) -> dict[str, float]:
    """The figures of one run (the COLUMNS) from its tran.txt: time and value pairs of
    v(b), v(c), i(vdd) and i(vic), two windows or more at STEP_S."""
    if not path.is_file():
        raise SetError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SetError(f"{path}: not a table of numbers ({exc})") from exc
    n = samples_per_window()
    if data.ndim != 2 or data.shape[1] != 8 or data.shape[0] < 2 * n + 1:
        raise SetError(f"{path}: holds {data.shape}, not two windows of four vectors")
    if not np.all(np.isfinite(data)):
        raise SetError(f"{path}: holds a value that is not finite")
    newest, prior = slice(-n - 1, -1), slice(-2 * n - 1, -n - 1)
    if not np.allclose(np.diff(data[prior.start:, 0]), STEP_S, rtol=1e-3, atol=0):
        raise SetError(f"{path}: samples are not uniform at {STEP_S} s")
    v_b, v_c, i_supply, i_core = data[:, 1], data[:, 3], -data[:, 5], data[:, 7]

    # DC current through R_IF, settled
    idc, idc_prior = float(i_supply[newest].mean()), float(i_supply[prior].mean())
    if not idc > 0:
        raise SetError(f"{path}: the supply carries {idc} A")
    drift = abs(idc / idc_prior - 1)
    if drift > DRIFT_LIMIT:
        raise SetError(f"{path}: DC current moved {drift * 100:.3f} % between the last two windows")

    # Drive at the base
    a_l, a_r = magnitude(v_b[newest], F_LO_HZ), magnitude(v_b[newest], F_RF_HZ)
    if abs(a_l / A_L_V - 1) > AMPLITUDE_LIMIT or abs(a_r / A_R_V - 1) > AMPLITUDE_LIMIT:
        raise SetError(f"{path}: the base carries A_L = {a_l:.6g} V and A_R = {a_r:.6g} V, not the deck's")

    # Collector
    v_c_mean = float(v_c[newest].mean())
    v_c_lo, v_c_if = magnitude(v_c[newest], F_LO_HZ), magnitude(v_c[newest], F_IF_HZ)
    low = v_c_mean - v_c_lo - v_c_if
    return {
        "v_b_v": v_b_v,
        "gc_db": 20 * math.log10(v_c_if / a_r) if v_c_if > 0 else -math.inf,
        "idc_a": idc,
        "v_c_v": v_c_mean,
        "v_c_lo_v": v_c_lo,
        "v_c_if_v": v_c_if,
        "low_v": low,
        "margin_v": low - (v_b_v + A_L_V - HEADROOM_V),
        "i_pk_unit_a": float(i_core[newest].max()) / UNITS,
        "drift": drift,
        "a_l_v": a_l,
        "a_r_v": a_r,
    }


# ==============================================================================
# Peak, headroom edge and span
# ==============================================================================

def peak(v_b_v, gc_db) -> tuple[float, float]:
    """V_b and G_c at the vertex of the parabola through the highest point and its two neighbours."""
    v, g = np.asarray(v_b_v, dtype=float), np.asarray(gc_db, dtype=float)
    if v.ndim != 1 or v.shape != g.shape or v.size < 3:
        raise SetError(f"a peak needs three points or more, got {v.shape} and {g.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(g))):
        raise SetError("a peak needs finite V_b and G_c at every point")
    if np.any(np.diff(v) <= 0):
        raise SetError("a peak needs V_b rising")
    k = int(np.argmax(g))
    if k == 0 or k == v.size - 1:
        raise SetError(f"G_c is highest at the end of the points (V_b = {v[k]:.4f} V)")
    x, y = v[k - 1:k + 2], g[k - 1:k + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if not a < 0:
        raise SetError(f"no vertex near V_b = {v[k]:.4f} V")
    shift = -b / (2 * a)
    return float(x[1] + shift), float(c - b * b / (4 * a))


def edge(v_b_v, margin_v) -> float:
    """V_b where the margin first falls under zero, linear between points; exactly one crossing."""
    v, m = np.asarray(v_b_v, dtype=float), np.asarray(margin_v, dtype=float)
    if v.ndim != 1 or v.shape != m.shape or v.size < 2:
        raise SetError(f"an edge needs two points or more, got {v.shape} and {m.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(m))):
        raise SetError("an edge needs a finite margin at every point")
    if np.any(np.diff(v) <= 0):
        raise SetError("an edge needs V_b rising")
    if not m[0] >= 0:
        raise SetError(f"the collector is past the headroom edge already at V_b = {v[0]:.4f} V")
    crossings = np.flatnonzero((m[:-1] >= 0) & (m[1:] < 0))
    if crossings.size != 1 or np.any((m[:-1] < 0) & (m[1:] >= 0)):
        raise SetError(f"the margin crosses zero {crossings.size} times downward, not once")
    k = int(crossings[0])
    return float(v[k] + (v[k + 1] - v[k]) * m[k] / (m[k] - m[k + 1]))


def span(points: dict[int, dict[str, float]]) -> list[int]:
    """The set's V_b (mV) from the points run so far, keyed by mV.

    Every GRID_MV from the highest point under the peak whose G_c is UNDER_PEAK_DB or more
    below it, to PAST_EDGE_MV past the headroom edge, ended before the first point whose unit
    peaks over the card's current.
    """
    if any(mv % GRID_MV for mv in points):
        raise SetError(f"a point off the {GRID_MV} mV grid: {sorted(points)}")
    mvs = sorted(points)
    v = np.array(mvs) * 1e-3
    gc = np.array([points[mv]["gc_db"] for mv in mvs])
    v_peak, gc_peak = peak(v, gc)
    v_edge = edge(v, [points[mv]["margin_v"] for mv in mvs])
    under = [mv for mv, g in zip(mvs, gc) if mv * 1e-3 < v_peak and g <= gc_peak - UNDER_PEAK_DB]
    if not under:
        raise SetError(f"no point lies {UNDER_PEAK_DB} dB under the peak ({gc_peak:.2f} dB at {v_peak:.4f} V)")
    start = max(under)
    end = GRID_MV * math.ceil((round(v_edge * 1e3, 6) + PAST_EDGE_MV) / GRID_MV)
    grid = list(range(start, end + 1, GRID_MV))
    for mv in grid:
        if mv in points and points[mv]["i_pk_unit_a"] > UNIT_PEAK_A_PER_NX * NX:
            return grid[:grid.index(mv)]
    return grid


# ==============================================================================
# Stored set
# ==============================================================================

@dataclass(frozen=True)
class CoreSet:
    path: Path
    figures: dict[str, float | str]
    columns: dict[str, np.ndarray]


def write(path: Path, header: list[str], figures: dict[str, float | str], rows: list[dict[str, float]]) -> None:
    formats = {"v_b_v": "{:.3f}", "gc_db": "{:.4f}", "drift": "{:.3e}", "idc_a": "{:.6e}", "i_pk_unit_a": "{:.6e}",
               "v_c_if_v": "{:.6e}", "a_r_v": "{:.6e}"}
    lines = [f"# {line}".rstrip() for line in header]
    for name, value in figures.items():
        text = value if isinstance(value, str) else f"{value:.10g}"
        lines.append(f"# {name} = {text}")
    lines.append(",".join(COLUMNS))
    for row in rows:
        lines.append(",".join(formats.get(name, "{:.6f}").format(row[name]) for name in COLUMNS))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read(path: Path) -> CoreSet:
    """A stored set; fails on a missing file, figure or column, a garbled or non-finite number,
    or V_b not rising."""
    path = Path(path)
    if not path.is_file():
        raise SetError(f"{path}: no such file")
    figures: dict[str, float | str] = {}
    header: list[str] | None = None
    rows: list[list[float]] = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            found = FIGURE_LINE.fullmatch(line)
            if found and header is None:
                name, text = found.groups()
                if name in figures:
                    raise SetError(f"{path}:{number}: {name} is given twice")
                figures[name] = text
            elif header is not None:
                raise SetError(f"{path}:{number}: a comment among the points")
            continue
        if header is None:
            header = [name.strip() for name in line.split(",")]
            if header != list(COLUMNS):
                raise SetError(f"{path}:{number}: columns {header}, not {list(COLUMNS)}")
            continue
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise SetError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as exc:
            raise SetError(f"{path}:{number}: {exc}") from exc
        if not all(math.isfinite(value) for value in values):
            raise SetError(f"{path}:{number}: a number that is not finite")
        rows.append(values)
    if header is None:
        raise SetError(f"{path}: no column line")
    if len(rows) < 3:
        raise SetError(f"{path}: {len(rows)} points, not three or more")

    for name in TEXT_FIGURES + NUMBER_FIGURES:
        if name not in figures:
            raise SetError(f"{path}: no line '# {name} = ...'")
    for name in NUMBER_FIGURES:
        try:
            figures[name] = float(figures[name])
        except ValueError as exc:
            raise SetError(f"{path}: {name} = {figures[name]} is not a number") from exc
        if not math.isfinite(figures[name]):
            raise SetError(f"{path}: {name} is not finite")
    if figures["corner"] not in CORNERS:
        raise SetError(f"{path}: corner {figures['corner']!r} is not one of {CORNERS}")

    table = np.array(rows)
    columns = {name: table[:, i] for i, name in enumerate(COLUMNS)}
    if np.any(np.diff(columns["v_b_v"]) <= 0):
        raise SetError(f"{path}: V_b does not rise from point to point")
    return CoreSet(path, figures, columns)
