# ------------------------------------------------------------------------------
# size.py
# Sizing of the block from the model at every fit
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from . import bias, device, fitfile, kit, mixer, tomlfile
from .fitfile import ModelParams

CORNERS = ("typ", "bcs", "wcs")
TEMPS_C = (-40.0, 27.0, 85.0)
INPUTS_FILE = Path("designs/mixer.size.toml")
DESIGN_FILE = Path("designs/mixer.toml")
COMMAND = "pickmixbias size"

# Inverse: a scan, then two finer scans of the cell it found, then a straight line
CAP_POINTS = 41
SCAN_POINTS = 121
FINE_POINTS = 17
FINE_PASSES = 2

# Sections of the inputs file that the sizing copies into the design as they are
KEPT = {
    "replica": ("nx", "units"),
    "r_z": ("w_m", "l_m", "i_design_a"),
    "c_int": ("w_m", "l_m", "count"),
    "m_in": ("w_m", "l_m", "fingers"),
    "m_diode": ("w_m", "l_m", "fingers"),
    "m_up": ("w_m", "l_m", "fingers"),
    "m_down": ("w_m", "l_m", "fingers"),
    "r_b": ("w_m", "l_m", "i_design_a"),
    "r_if": ("w_m", "l_m", "i_design_a"),
    "c_lo": ("w_m", "l_m"),
}
INTEGER_KEYS = ("nx", "units", "count", "fingers")
SECTIONS = {
    "targets": ("a_l_v", "gmc_s", "margin_typ", "margin_worst", "supply_v", "idc_design_max_a"),
    "yield": ("z", "sigma_rel"),
    "core": ("nx", "units_min"),
    "model_excess_db": tuple(f"{c}_{t}" for c in CORNERS for t in ("m40c", "27c", "85c")),
    **KEPT,
}
TOP_KEYS = ("name", "about", "iref_law", "yield_source", "excess_source")


class SizeError(ValueError):
    """A sizing that can't be made: a target out of reach, a limit passed, a bad input."""


# ==============================================================================
# Inputs
# ==============================================================================

def fit_key(corner: str, temp_c: float) -> str:
    """typ_27c, bcs_m40c, wcs_85c: the name of a (corner, temperature) in the inputs."""
    t = round(temp_c)
    return f"{corner}_{'m' if t < 0 else ''}{abs(t)}c"


@dataclass(frozen=True)
class Inputs:
    """What the sizing is given: targets, margins, the model's measured excess and the kept sizes."""

    a_l_v: float
    gmc_s: float               # the specification's gmc row
    margin_typ: float          # over gmc_s at typ and 27 C
    margin_worst: float        # over gmc_s at every other fit
    supply_v: float
    idc_design_max_a: float
    yield_z: float             # gm_c at typ and 27 C at least gmc_s + z sigma
    yield_sigma_rel: float     # sigma of gm_c over mismatch, a fraction of its mean
    yield_source: str
    excess_db: dict[str, float]  # refined model over the extracted conv at equal DC, by fit_key
    excess_source: str
    core_nx: int
    units_min: int
    kept: dict[str, dict[str, float | int]]
    header: dict[str, str] = field(default_factory=dict)

    def target_bench_s(self, corner: str, temp_c: float) -> float:
        """gm_c the extracted conv must read at this fit."""
        worst = self.gmc_s * (1 + self.margin_worst)
        if corner == "typ" and round(temp_c) == 27:
            spread = self.gmc_s / (1 - self.yield_z * self.yield_sigma_rel)
            return max(worst, self.gmc_s * (1 + self.margin_typ), spread)
        return worst

    def target_model_s(self, corner: str, temp_c: float) -> float:
        """The bench's target in the refined model's terms: raised by the model's excess."""
        key = fit_key(corner, temp_c)
        if key not in self.excess_db:
            raise SizeError(f"no model excess for {key} in the inputs")
        return self.target_bench_s(corner, temp_c) * 10 ** (self.excess_db[key] / 20)


def read_inputs(path: Path = INPUTS_FILE) -> Inputs:
    data, t = tomlfile.read(path, "sizing inputs file", SECTIONS, TOP_KEYS, SizeError)
    for name, keys in KEPT.items():
        for key in keys:
            if key in INTEGER_KEYS and not isinstance(t[name][key], int):
                raise SizeError(f"{path}: [{name}] {key} must be a whole number, got {t[name][key]!r}")
    for key in ("yield_source", "excess_source"):
        if not isinstance(data.get(key), str) or not data[key].strip():
            raise SizeError(f"{path}: {key} must name where the figures come from")
    targets, spread = t["targets"], t["yield"]
    inputs = Inputs(
        a_l_v=float(targets["a_l_v"]), gmc_s=float(targets["gmc_s"]), margin_typ=float(targets["margin_typ"]),
        margin_worst=float(targets["margin_worst"]), supply_v=float(targets["supply_v"]),
        idc_design_max_a=float(targets["idc_design_max_a"]),
        yield_z=float(spread["z"]), yield_sigma_rel=float(spread["sigma_rel"]), yield_source=data["yield_source"],
        excess_db={k: float(v) for k, v in t["model_excess_db"].items()}, excess_source=data["excess_source"],
        core_nx=int(t["core"]["nx"]), units_min=int(t["core"]["units_min"]),
        kept={name: dict(t[name]) for name in KEPT},
        header={k: str(data[k]) for k in ("name", "about", "iref_law") if k in data},
    )
    for name in ("a_l_v", "gmc_s", "supply_v", "idc_design_max_a", "yield_z"):
        if not getattr(inputs, name) > 0:
            raise SizeError(f"{path}: {name} must be > 0, got {getattr(inputs, name)}")
    for name in ("margin_typ", "margin_worst"):
        if not 0 <= getattr(inputs, name) < 1:
            raise SizeError(f"{path}: {name} must lie in [0, 1), got {getattr(inputs, name)}")
    if not 0 <= inputs.yield_sigma_rel * inputs.yield_z < 1:
        raise SizeError(f"{path}: z x sigma_rel must lie in [0, 1), got {inputs.yield_z * inputs.yield_sigma_rel}")
    return inputs


@dataclass(frozen=True)
class FitCase:
    """One fit of the operating range: an HBT corner at a temperature."""

    corner: str
    temp_c: float
    params: ModelParams
    path: str = ""

    @property
    def key(self) -> str:
        return fit_key(self.corner, self.temp_c)


def load_fits(folder: Path, nx: int, units: int) -> list[FitCase]:
    """The nine fits of the core, typ, bcs and wcs at -40, 27 and 85 C; a missing one is an error."""
    cases = []
    for corner in CORNERS:
        for temp in TEMPS_C:
            path = fitfile.lookup(corner, temp, nx, units, folder)
            cases.append(FitCase(corner, temp, fitfile.load(path), str(path)))
    return cases


# ==============================================================================
# Inverse of the refined model
# ==============================================================================

Evaluate = Callable[[np.ndarray], np.ndarray]


def crossing(evaluate: Evaluate, grid: np.ndarray, values: np.ndarray, target: float) -> float | None:
    """V_b of the first upward crossing of target, refined by finer scans of its cell; None if none."""
    cell = bias.first_upward_crossing(values, target)
    if cell is None:
        return None
    lo, hi, v_lo, v_hi = grid[cell], grid[cell + 1], values[cell], values[cell + 1]
    for _ in range(FINE_PASSES):
        fine = np.linspace(lo, hi, FINE_POINTS)
        v = evaluate(fine)
        v[0], v[-1] = v_lo, v_hi
        inner = bias.first_upward_crossing(v, target)
        if inner is None:
            raise device.ModelError(f"the cell [{lo:.6f}, {hi:.6f}] V no longer brackets {target:.6g}")
        lo, hi, v_lo, v_hi = fine[inner], fine[inner + 1], v[inner], v[inner + 1]
    return float(lo + (target - v_lo) * (hi - lo) / (v_hi - v_lo))


@dataclass(frozen=True)
class Scan:
    """The refined model of one fit on its V_b grid, from cut-off to the DC cap."""

    grid: np.ndarray
    gmc_s: np.ndarray
    idc_a: np.ndarray


def scan(params: ModelParams, a_l_v: float, idc_cap_a: float = bias.IDC_CAP_A) -> Scan:
    gp = params.gp
    both = lambda v: mixer.refined(params, a_l_v, v)  # noqa: E731
    v_cut = float(device.external_for_current(gp, np.array([bias.CUTOFF_CURRENT_A]))[0]) - a_l_v
    v_top = float(device.external_for_current(gp, np.array([10.0 * idc_cap_a]))[0])
    coarse = np.linspace(v_cut, v_top, CAP_POINTS)
    v_cap = crossing(lambda v: both(v)[1], coarse, both(coarse)[1], idc_cap_a)
    if v_cap is None:
        raise SizeError(f"{params.source}: the LO-on DC current does not reach {idc_cap_a * 1e3:.3g} mA "
                        f"by V_b = {v_top:.3f} V")
    grid = np.linspace(v_cut, v_cap, SCAN_POINTS)
    gmc, idc = both(grid)
    return Scan(grid, gmc, idc)


# ==============================================================================
# Sizing
# ==============================================================================

@dataclass(frozen=True)
class Row:
    """One fit's line of the sizing table; model names in the field names."""

    corner: str
    temp_c: float
    target_bench_s: float
    target_model_s: float
    v_b_target_v: float        # refined: V_b where gm_c meets the model's target
    idc_target_a: float        # refined: LO-on DC current there
    v_b_settled_v: float       # refined: V_b where the LO-on DC current is the design's
    gmc_refined_s: float       # at the settled V_b
    gc_refined_db: float
    i_pk_unit_a: float         # refined: peak collector current of one unit
    ip1db_paper_v: float
    iip3_paper_v: float
    binding: bool = False


@dataclass(frozen=True)
class Sizing:
    inputs: Inputs
    units: int
    i_dc_a: float
    rows: tuple[Row, ...]
    seconds: float

    @property
    def iref_a(self) -> float:
        return self.i_dc_a / self.units

    @property
    def binding(self) -> Row:
        return next(r for r in self.rows if r.binding)


def size(inputs: Inputs, fits: Sequence[FitCase], if_loads: dict[str, mixer.IfLoad]) -> Sizing:
    """The design's DC current: the largest that any fit needs for its target. Raises SizeError."""
    start = time.perf_counter()
    if not fits:
        raise SizeError("no fits to size from")
    low, high = min(fit_ranges()), max(fit_ranges())
    if not low <= inputs.a_l_v <= high:
        raise SizeError(f"A_L = {inputs.a_l_v * 1e3:.4g} mV is outside the fitted range of k, "
                        f"{low * 1e3:.4g} to {high * 1e3:.4g} mV")
    units = {f.params.device.get("units") if f.params.device else None for f in fits}
    if len(units) != 1 or None in units:
        raise SizeError(f"the fits must all be of one core, got units {sorted(map(str, units))}")
    n_units = int(units.pop())
    if n_units < inputs.units_min:
        raise SizeError(f"the fits' core has {n_units} units, under the {inputs.units_min} of the inputs")

    # DC current each fit needs
    scans = [scan(f.params, inputs.a_l_v) for f in fits]
    needs = []
    for f, s in zip(fits, scans):
        target = inputs.target_model_s(f.corner, f.temp_c)
        both = lambda v, p=f.params: mixer.refined(p, inputs.a_l_v, v)  # noqa: E731
        v_b = crossing(lambda v: both(v)[0], s.grid, s.gmc_s, target)
        if v_b is None:
            best = int(np.argmax(s.gmc_s))
            raise SizeError(f"fit {f.key} ({f.path or f.params.source}): gm_c = {target * 1e3:.4g} mS (model) is out of "
                            f"reach at A_L = {inputs.a_l_v * 1e3:.4g} mV; the largest is {s.gmc_s[best] * 1e3:.4g} mS "
                            f"at V_b = {s.grid[best] * 1e3:.2f} mV, under {bias.IDC_CAP_A * 1e3:.3g} mA of DC current")
        needs.append((v_b, float(both(np.array([v_b]))[1][0])))
    first = int(np.argmax([idc for _, idc in needs]))
    i_dc = needs[first][1]
    if i_dc > inputs.idc_design_max_a:
        raise SizeError(f"fit {fits[first].key} needs {i_dc * 1e3:.4g} mA of DC current, over the design target of "
                        f"{inputs.idc_design_max_a * 1e3:.4g} mA")

    # every fit at the design's DC current
    rated = kit.hbt_range().ic_max_a_per_nx * inputs.core_nx
    rows = []
    for k, (f, s, (v_b, idc)) in enumerate(zip(fits, scans, needs)):
        both = lambda v, p=f.params: mixer.refined(p, inputs.a_l_v, v)  # noqa: E731
        settled = crossing(lambda v: both(v)[1], s.grid, s.idc_a, i_dc)
        if settled is None:
            raise SizeError(f"fit {f.key}: the LO-on DC current does not reach {i_dc * 1e3:.4g} mA under the cap")
        p = mixer.predict(f.params, inputs.a_l_v, settled, if_loads[f.corner])
        i_pk_unit = float(p.wave.i_pk_a) / n_units
        if i_pk_unit > rated:
            raise SizeError(f"fit {f.key}: the peak collector current of one unit is {i_pk_unit * 1e3:.3g} mA, over the "
                            f"card's 3 mA x Nx = {rated * 1e3:.3g} mA")
        rows.append(Row(
            corner=f.corner, temp_c=f.temp_c,
            target_bench_s=inputs.target_bench_s(f.corner, f.temp_c), target_model_s=inputs.target_model_s(f.corner, f.temp_c),
            v_b_target_v=v_b, idc_target_a=idc, v_b_settled_v=settled,
            gmc_refined_s=float(p.refined.gmc_s), gc_refined_db=float(p.refined.gc_db), i_pk_unit_a=i_pk_unit,
            ip1db_paper_v=float(p.ip1db_v), iip3_paper_v=float(p.iip3_v), binding=k == first,
        ))
    return Sizing(inputs, n_units, i_dc, tuple(rows), time.perf_counter() - start)


def if_loads(inputs: Inputs) -> dict[str, mixer.IfLoad]:
    """The IF load at each corner, from the kept R_IF and C_LO."""
    from .cell import CapCmim, Rppd

    r_if, c_lo = Rppd(**inputs.kept["r_if"]), CapCmim(**inputs.kept["c_lo"])
    return {c: mixer.IfLoad(r_ohm=r_if.r_ohm(c), c_farad=c_lo.c_farad(c) + mixer.BENCH_IF_LOAD_F) for c in CORNERS}


def fit_ranges() -> tuple[float, ...]:
    """The LO amplitudes the fits' k was fitted over."""
    from .fit import TRAN_AL_V

    return TRAN_AL_V


# ==============================================================================
# Output
# ==============================================================================

def table(sizing: Sizing) -> str:
    """The sizing table, one row a fit; the fit that sets the DC current is marked."""
    head = ("| Fit | gm_c target, bench (mS) | gm_c target, refined (mS) | V_b at target, refined (mV) "
            "| DC at target, refined (mA) | settled V_b, refined (mV) | gm_c, refined (mS) | G_c, refined (dB) "
            "| peak I_C of one unit, refined (mA) | IP1dB, paper (mV) | IIP3, paper (mV) |")
    lines = [head, "|---" * head.count(" | ") + "|---|"]
    for r in sizing.rows:
        name = fit_key(r.corner, r.temp_c) + (" (sets DC)" if r.binding else "")
        lines.append(
            f"| {name} | {r.target_bench_s * 1e3:.3f} | {r.target_model_s * 1e3:.3f} | {r.v_b_target_v * 1e3:.1f} "
            f"| {r.idc_target_a * 1e3:.4f} | {r.v_b_settled_v * 1e3:.1f} | {r.gmc_refined_s * 1e3:.2f} "
            f"| {r.gc_refined_db:.2f} | {r.i_pk_unit_a * 1e3:.3f} | {r.ip1db_paper_v * 1e3:.1f} "
            f"| {r.iip3_paper_v * 1e3:.1f} |")
    return "\n".join(lines) + "\n"


def _number(value: float | int) -> str:
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def design_text(sizing: Sizing, inputs_path: Path = INPUTS_FILE) -> str:
    """designs/mixer.toml: the kept sizes of the inputs, the core, the bias and the operating point."""
    s, i = sizing, sizing.inputs
    top = max(sizing.rows, key=lambda r: r.v_b_settled_v)
    peak = max(sizing.rows, key=lambda r: r.i_pk_unit_a)
    binding = s.binding
    lines = [
        f"# Generated by {COMMAND} (src/pickmixbias/size.py) from {inputs_path} and the fits in data/fits/; "
        "do not edit. Regenerate with: make size",
        f"# The core's LO-on DC current is the largest that a fit needs for its gm_c target: "
        f"{fit_key(binding.corner, binding.temp_c)}.",
        f"# Target in the bench's terms {binding.target_bench_s * 1e3:.4g} mS there, raised by the model's excess over "
        f"the extracted conv ({i.excess_db[fit_key(binding.corner, binding.temp_c)]:+.3f} dB; {i.excess_source}).",
        f"# Yield margin at typ and 27 C: {i.gmc_s * 1e3:.4g} mS + {i.yield_z:g} sigma, sigma {i.yield_sigma_rel * 100:.3g} % "
        f"of the mean ({i.yield_source}).",
        f'name = "{i.header.get("name", "mixer")}"',
        f'about = "{i.header.get("about", "")}"',
        f'iref_law = "{i.header.get("iref_law", "constant")}"',
        "",
        "[core]",
        f"nx    = {i.core_nx}",
        f"units = {s.units}",
    ]
    for name, values in i.kept.items():
        lines += ["", f"[{name}]"]
        width = max(len(k) for k in values)
        lines += [f"{k:<{width}} = {_number(v)}" for k, v in values.items()]
    lines += [
        "",
        "[bias]",
        f"i_dc_a = {s.i_dc_a:.6g}",
        f"iref_a = {s.iref_a:.6g}",
        "",
        "[operating]",
        f"a_l_v  = {i.a_l_v:.6g}",
        f"v_b_v  = {top.v_b_settled_v:.6g}",
        f"i_pk_a = {peak.i_pk_unit_a * s.units:.6g}",
        f"i_dc_a = {s.i_dc_a:.6g}",
    ]
    return "\n".join(lines) + "\n"


def summary(sizing: Sizing) -> list[str]:
    """`name = number` lines of the sizing."""
    b = sizing.binding
    return [
        f"units = {sizing.units}",
        f"i_dc_ma = {sizing.i_dc_a * 1e3:.4f}",
        f"iref_ua = {sizing.iref_a * 1e6:.3f}",
        f"set_by = {fit_key(b.corner, b.temp_c)}",
        f"v_b_settled_max_mv = {max(r.v_b_settled_v for r in sizing.rows) * 1e3:.1f}",
        f"i_pk_unit_max_ma = {max(r.i_pk_unit_a for r in sizing.rows) * 1e3:.3f}",
        f"size_s = {sizing.seconds:.3f}",
    ]


if __name__ == "__main__":
    # make bench-size: the whole sizing beside one V_b inverse, in one process
    given = read_inputs()
    cases = load_fits(Path("data/fits"), given.core_nx, given.units_min)
    start = time.perf_counter()
    bias.solve_vb(cases[0].params, given.a_l_v, given.target_model_s(cases[0].corner, cases[0].temp_c))
    one_vb = time.perf_counter() - start
    sizing = size(given, cases, if_loads(given))
    print(f"vb_one_fit_s = {one_vb:.3f}")
    print(f"size_fits = {len(cases)}")
    print(f"size_s = {sizing.seconds:.3f}")
