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

from pickmixbias.model import bias, device, mixer
from pickmixbias.fitter import fitfile
from pickmixbias import kit, tomlfile
from pickmixbias.benches import peak
from pickmixbias.model import linearity, tones
from pickmixbias.design import SECTIONS as DESIGN_SECTIONS
from pickmixbias.model.params import ModelParams

CORNERS = ("typ", "bcs", "wcs")
TEMPS_C = (-40.0, 27.0, 85.0)
INPUTS_FILE = Path("designs/mixer.size.toml")
DESIGN_FILE = Path("designs/mixer.toml")
COMMAND = "pickmixbias size"

# Inverse: a scan, then a finer scan of the cell it found, then a straight line
CAP_POINTS = 41
SCAN_POINTS = 121
FINE_POINTS = 33
FINE_PASSES = 1

# Sections of the inputs file that the sizing copies into the design as they are
KEPT = {name: DESIGN_SECTIONS[name] for name in ("replica", "r_z", "c_int", "m_in", "m_diode", "m_up", "m_down",
                                                  "r_b", "r_if", "c_lo")}
INTEGER_KEYS = ("nx", "units", "count", "fingers")
SECTIONS = {
    "targets": ("a_l_v", "gmc_s", "margin_typ", "margin_worst", "supply_v", "idc_design_max_a", "ip1db_v"),
    "yield": ("z", "sigma_rel"),
    "wiring": ("db",),
    "core": ("nx", "units_min"),
    "model_excess_db": tuple(f"{c}_{t}" for c in CORNERS for t in ("m40c", "27c", "85c")),
    **KEPT,
}
TOP_KEYS = ("name", "about", "iref_law", "yield_source", "excess_source", "wiring_source", "block", "mismatch_source")
BLOCKS = ("mixer", "mixer_diff")  # the one-ended block, and the pair sized as its half circuit (pickmixbias.sizing.pair)
# The pair's inputs give the kit's unit mismatch, from which the sizing states the halves' (design review R21)
OPTIONAL = {"mismatch": ("unit_sigma_rel",)}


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
    ip1db_v: float             # the refined IP1dB (DC held) at every fit at least this
    yield_z: float             # gm_c at typ and 27 C at least gmc_s + z sigma
    yield_sigma_rel: float     # sigma of gm_c over mismatch, a fraction of its mean
    yield_source: str
    excess_db: dict[str, float]  # refined model over the extracted conv at equal DC, by fit_key
    excess_source: str
    wiring_db: float           # gm_c that the npn13G2 wiring takes, which the extraction leaves out
    wiring_source: str
    core_nx: int
    units_min: int
    kept: dict[str, dict[str, float | int]]
    header: dict[str, str] = field(default_factory=dict)
    block: str = "mixer"
    unit_sigma_rel: float = 0.0   # mixer_diff: sigma of one unit's DC current over mismatch, a fraction
    mismatch_source: str = ""

    def target_bench_s(self, corner: str, temp_c: float) -> float:
        """gm_c the extracted conv must read at this fit."""
        worst = self.gmc_s * (1 + self.margin_worst)
        if corner == "typ" and round(temp_c) == 27:
            spread = self.gmc_s / (1 - self.yield_z * self.yield_sigma_rel)
            return max(worst, self.gmc_s * (1 + self.margin_typ), spread)
        return worst

    def target_model_s(self, corner: str, temp_c: float) -> float:
        """The bench's target in the refined model's terms: raised by the model's excess over the extracted
        conv and by what the wiring estimate takes off the extracted conv."""
        key = fit_key(corner, temp_c)
        if key not in self.excess_db:
            raise SizeError(f"no model excess for {key} in the inputs")
        return self.target_bench_s(corner, temp_c) * 10 ** ((self.excess_db[key] + self.wiring_db) / 20)

    def check(self, where: str) -> Inputs:
        """The inputs themselves, or SizeError naming where they came from."""
        if not (math.isfinite(self.gmc_s) and self.gmc_s > 0):
            raise SizeError(f"{where}: the gm_c target must be a positive, finite number of siemens, got {self.gmc_s!r}")
        for name in ("a_l_v", "supply_v", "idc_design_max_a", "ip1db_v", "yield_z"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise SizeError(f"{where}: {name} must be > 0 and finite, got {value}")
        for name in ("margin_typ", "margin_worst"):
            if not 0 <= getattr(self, name) < 1:
                raise SizeError(f"{where}: {name} must lie in [0, 1), got {getattr(self, name)}")
        if not 0 <= self.wiring_db < math.inf:
            raise SizeError(f"{where}: the wiring's share must be >= 0 dB, got {self.wiring_db}")
        if not 0 <= self.yield_sigma_rel * self.yield_z < 1:
            raise SizeError(f"{where}: z x sigma_rel must lie in [0, 1), got {self.yield_z * self.yield_sigma_rel}")
        return self


def read_inputs(path: Path = INPUTS_FILE) -> Inputs:
    data, t = tomlfile.read(path, "sizing inputs file", SECTIONS, TOP_KEYS, SizeError, OPTIONAL)
    block = data.get("block", "mixer")
    if block not in BLOCKS:
        raise SizeError(f"{path}: block must be one of {list(BLOCKS)}, got {block!r}")
    if block == "mixer_diff":
        if "mismatch" not in t:
            raise SizeError(f"{path}: the pair's inputs need [mismatch] unit_sigma_rel, the kit's unit mismatch")
        if not isinstance(data.get("mismatch_source"), str) or not data["mismatch_source"].strip():
            raise SizeError(f"{path}: mismatch_source must name where the unit mismatch comes from")
        if not 0 < t["mismatch"]["unit_sigma_rel"] < 1:
            raise SizeError(f"{path}: [mismatch] unit_sigma_rel must lie in (0, 1), got {t['mismatch']['unit_sigma_rel']}")
    elif "mismatch" in t:
        raise SizeError(f"{path}: [mismatch] is the pair's (block = \"mixer_diff\"), not the mixer's")
    for name, keys in KEPT.items():
        for key in keys:
            if key in INTEGER_KEYS and not isinstance(t[name][key], int):
                raise SizeError(f"{path}: [{name}] {key} must be a whole number, got {t[name][key]!r}")
    for key in ("yield_source", "excess_source", "wiring_source"):
        if not isinstance(data.get(key), str) or not data[key].strip():
            raise SizeError(f"{path}: {key} must name where the figures come from")
    targets, spread = t["targets"], t["yield"]
    inputs = Inputs(
        a_l_v=float(targets["a_l_v"]), gmc_s=float(targets["gmc_s"]), margin_typ=float(targets["margin_typ"]),
        margin_worst=float(targets["margin_worst"]), supply_v=float(targets["supply_v"]),
        idc_design_max_a=float(targets["idc_design_max_a"]), ip1db_v=float(targets["ip1db_v"]),
        yield_z=float(spread["z"]), yield_sigma_rel=float(spread["sigma_rel"]), yield_source=data["yield_source"],
        excess_db={k: float(v) for k, v in t["model_excess_db"].items()}, excess_source=data["excess_source"],
        wiring_db=float(t["wiring"]["db"]), wiring_source=data["wiring_source"],
        core_nx=int(t["core"]["nx"]), units_min=int(t["core"]["units_min"]),
        kept={name: dict(t[name]) for name in KEPT},
        header={k: str(data[k]) for k in ("name", "about", "iref_law") if k in data},
        block=block,
        unit_sigma_rel=float(t["mismatch"]["unit_sigma_rel"]) if "mismatch" in t else 0.0,
        mismatch_source=str(data.get("mismatch_source", "")),
    )
    return inputs.check(str(path))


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
# The refined model of every fit at once
# ==============================================================================

class Stack:
    """The fits' refined model, solved for all of them in one vectorised call a step, each fit's
    collector on its own IF load (or held at the fit's V_CE where no loads are given)."""

    def __init__(self, fits: Sequence[FitCase], a_l_v: float, loads: Sequence[mixer.IfLoad] | None = None) -> None:
        self.fits = list(fits)
        self.a_l_v = a_l_v
        self.loads = None if loads is None else list(loads)
        if self.loads is not None and len(self.loads) != len(self.fits):
            raise SizeError(f"{len(self.loads)} IF loads for {len(self.fits)} fits")

    def solve(self, grids: Sequence[np.ndarray], index: Sequence[int]) -> device.LoSolution:
        counts = [g.size for g in grids]
        gp = device.stack([self.fits[k].params.gp for k in index], counts)
        node = None
        if self.loads is not None:
            try:
                node = mixer.stacked_load([self.loads[k] for k in index], counts)
            except device.ModelError as exc:
                raise SizeError(f"the IF loads of one sizing: {exc}") from exc
        return device.lo_periodic(gp, np.concatenate(grids), self.a_l_v, tones.F_LO_HZ, load=node)

    def levels(self, grids: Sequence[np.ndarray]) -> list[mixer.Collector]:
        """Every fit's collector on its IF load, solved together; one grid a fit."""
        whole = self.solve(grids, list(range(len(self.fits))))
        return [mixer.Collector(s.vce_v, s, s.periods) for s in device.split_points(whole, [g.size for g in grids])]

    def refined(self, grids: Sequence[np.ndarray], index: Sequence[int]) -> tuple[list[np.ndarray], list[np.ndarray]]:
        whole = self.solve(grids, index)
        edges = np.cumsum([g.size for g in grids])[:-1]
        gmc = mixer.gmc_refined(whole, tones.F_LO_HZ + tones.F_IF_HZ)
        return np.split(gmc, edges), np.split(whole.i_dc_a, edges)


def crossings(evaluate: Callable[[list[np.ndarray], list[int]], list[np.ndarray]], grids: Sequence[np.ndarray],
              values: Sequence[np.ndarray], targets: Sequence[float]) -> list[float | None]:
    """For each fit, the V_b of the first upward crossing of its target, refined by finer scans of the
    cell it lies in and a straight line there; None where the scan never crosses it."""
    found: dict[int, tuple[float, float, float, float]] = {}
    for k, (grid, v, target) in enumerate(zip(grids, values, targets)):
        cell = bias.first_upward_crossing(v, target)
        if cell is not None:
            found[k] = (grid[cell], grid[cell + 1], v[cell], v[cell + 1])
    for _ in range(FINE_PASSES):
        index = sorted(found)
        if not index:
            break
        fine = [np.linspace(found[k][0], found[k][1], FINE_POINTS) for k in index]
        for k, grid, v in zip(index, fine, evaluate(fine, index)):
            v = v.copy()
            v[0], v[-1] = found[k][2], found[k][3]
            inner = bias.first_upward_crossing(v, targets[k])
            if inner is None:
                raise device.ModelError(f"the cell [{grid[0]:.6f}, {grid[-1]:.6f}] V no longer brackets {targets[k]:.6g}")
            found[k] = (grid[inner], grid[inner + 1], v[inner], v[inner + 1])
    out: list[float | None] = []
    for k in range(len(grids)):
        if k not in found:
            out.append(None)
            continue
        lo, hi, v_lo, v_hi = found[k]
        out.append(float(lo + (targets[k] - v_lo) * (hi - lo) / (v_hi - v_lo)))
    return out


@dataclass(frozen=True)
class Scan:
    """The refined model of one fit on its V_b grid, from cut-off to the DC cap."""

    grid: np.ndarray
    gmc_s: np.ndarray
    idc_a: np.ndarray


def scans(stack: Stack, idc_cap_a: float = bias.IDC_CAP_A) -> list[Scan]:
    """Each fit's grid from cut-off to the V_b where its LO-on DC current reaches the cap."""
    a_l, every = stack.a_l_v, list(range(len(stack.fits)))
    ends = [device.external_for_current(f.params.gp, np.array([bias.CUTOFF_CURRENT_A, 10.0 * idc_cap_a]))
            for f in stack.fits]
    coarse = [np.linspace(lo - a_l, hi, CAP_POINTS) for lo, hi in ends]
    dc = lambda grids, index: stack.refined(grids, index)[1]  # noqa: E731
    gmc_coarse, dc_coarse = stack.refined(coarse, every)
    caps = crossings(dc, coarse, dc_coarse, [idc_cap_a] * len(every))

    # On its IF load a core saturates under the cap, and past the gain's peak no first upward crossing
    # of a target can lie: such a grid ends one coarse step past the peak.
    past_peak = [grid[min(int(np.argmax(g)) + 1, grid.size - 1)] for grid, g in zip(coarse, gmc_coarse)]
    caps = [top if v_cap is None else min(v_cap, top) for v_cap, top in zip(caps, past_peak)]
    grids = [np.linspace(lo - a_l, v_cap, SCAN_POINTS) for (lo, _), v_cap in zip(ends, caps)]
    gmc, idc = stack.refined(grids, every)
    return [Scan(g, m, i) for g, m, i in zip(grids, gmc, idc)]


def scan(params: ModelParams, a_l_v: float, idc_cap_a: float = bias.IDC_CAP_A,
         load: mixer.IfLoad | None = None) -> Scan:
    """One fit's scan, its collector on the load or held at the fit's V_CE."""
    return scans(Stack([FitCase("one", 27.0, params)], a_l_v, None if load is None else [load]), idc_cap_a)[0]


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
    gmc_refined_s: float       # at the settled V_b, the collector at the IF load's level
    gc_refined_db: float
    i_pk_unit_a: float         # refined: peak collector current of one unit
    ip1db_paper_v: float
    iip3_paper_v: float
    compression_db: float      # refined, DC held: G_c at the IP1dB target against 2 mV
    if_slack_v: float          # the collector's low point with the IP1dB target's IF swing, over V_b + A_L - 0.4 V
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


def size(inputs: Inputs, fits: Sequence[FitCase], loads: Callable[[FitCase], mixer.IfLoad] | None = None) -> Sizing:
    """The design's DC current: the largest that any fit needs for its target. Raises SizeError.

    loads gives each fit's IF load; by default the block's, drawn from the inputs' kept sizes.
    """
    start = time.perf_counter()
    inputs.check("the sizing's inputs")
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
    loads = loads or block_loads(inputs, n_units)
    every_load = [loads(f) for f in fits]

    # DC current each fit needs, each collector on its IF load
    stack = Stack(fits, inputs.a_l_v, every_load)
    every = list(range(len(fits)))
    found = scans(stack)
    grids = [s.grid for s in found]
    targets = [inputs.target_model_s(f.corner, f.temp_c) for f in fits]
    gmc = lambda g, index: stack.refined(g, index)[0]  # noqa: E731
    v_targets = crossings(gmc, grids, [s.gmc_s for s in found], targets)
    for f, s, v_b, target in zip(fits, found, v_targets, targets):
        if v_b is None:
            best = int(np.argmax(s.gmc_s))
            raise SizeError(f"fit {f.key} ({f.path or f.params.source}): gm_c = {target * 1e3:.4g} mS (model) is out of "
                            f"reach at A_L = {inputs.a_l_v * 1e3:.4g} mV; the largest is {s.gmc_s[best] * 1e3:.4g} mS "
                            f"at V_b = {s.grid[best] * 1e3:.2f} mV, under {bias.IDC_CAP_A * 1e3:.3g} mA of DC current")
    at_target = stack.refined([np.array([v]) for v in v_targets], every)[1]
    needs = [float(i[0]) for i in at_target]
    first = int(np.argmax(needs))
    i_dc = needs[first]
    if i_dc > inputs.idc_design_max_a:
        raise SizeError(f"fit {fits[first].key} needs {i_dc * 1e3:.4g} mA of DC current, over the design target of "
                        f"{inputs.idc_design_max_a * 1e3:.4g} mA")

    # every fit at the design's DC current
    dc = lambda g, index: stack.refined(g, index)[1]  # noqa: E731
    settled = crossings(dc, grids, [s.idc_a for s in found], [i_dc] * len(fits))
    for f, v_b in zip(fits, settled):
        if v_b is None:
            raise SizeError(f"fit {f.key}: the LO-on DC current does not reach {i_dc * 1e3:.4g} mA under the cap")
    rated = kit.hbt_range().ic_max_a_per_nx * inputs.core_nx
    levels = stack.levels([np.array([v]) for v in settled])
    compression, slack = at_ip1db_target(inputs, fits, i_dc, settled, levels, every_load)
    rows = []
    for k, (f, v_b, v_t, idc, target) in enumerate(zip(fits, settled, v_targets, needs, targets)):
        p = mixer.predict(f.params, inputs.a_l_v, np.array([v_b]), every_load[k], collector=levels[k])
        first_of = lambda x: float(np.ravel(x)[0])  # noqa: E731
        i_pk_unit = first_of(p.wave.i_pk_a) / n_units
        if i_pk_unit > rated:
            raise SizeError(f"fit {f.key}: the peak collector current of one unit is {i_pk_unit * 1e3:.3g} mA, over the "
                            f"card's 3 mA x Nx = {rated * 1e3:.3g} mA")
        rows.append(Row(
            corner=f.corner, temp_c=f.temp_c, target_bench_s=inputs.target_bench_s(f.corner, f.temp_c),
            target_model_s=target, v_b_target_v=v_t, idc_target_a=idc, v_b_settled_v=v_b,
            gmc_refined_s=first_of(p.refined.gmc_s), gc_refined_db=first_of(p.refined.gc_db), i_pk_unit_a=i_pk_unit,
            ip1db_paper_v=first_of(p.ip1db_v), iip3_paper_v=first_of(p.iip3_v),
            compression_db=float(compression[k]), if_slack_v=float(slack[k]), binding=k == first,
        ))
        if compression[k] <= -linearity.COMPRESSION_DB or slack[k] <= 0:
            raise SizeError(
                f"fit {f.key}: at {i_dc * 1e3:.4g} mA and A_R = {inputs.ip1db_v * 1e3:.4g} mV (the IP1dB target) G_c is "
                f"{compression[k]:+.3f} dB from its 2 mV value and the collector's low point is "
                f"{slack[k] * 1e3:+.1f} mV from V_b + A_L - {peak.SATURATION_MARGIN_V:g} V; the DC current can't both "
                f"meet gm_c and hold IP1dB")
    return Sizing(inputs, n_units, i_dc, tuple(rows), time.perf_counter() - start)


def at_ip1db_target(inputs: Inputs, fits: Sequence[FitCase], i_dc_a: float, settled: Sequence[float],
                    levels: Sequence[mixer.Collector], loads: Sequence[mixer.IfLoad]) -> tuple[np.ndarray, np.ndarray]:
    """Each fit's refined compression at A_R = the IP1dB target, the loop holding i_dc_a, and the
    collector's slack with that A_R's IF swing on top of the LO's (design review R17).

    The compression falls steadily with A_R, so a fit above -1 dB there has an IP1dB above the target.
    """
    count = len(fits)
    gp = device.stack([f.params.gp for f in fits], [2] * count)
    v_c = np.repeat([float(c.v_c_v[0]) for c in levels], 2)
    a_r = np.tile([linearity.A_R_REFERENCE_V, inputs.ip1db_v], count)
    held = linearity.held(ModelParams(gp=gp, shape=fits[0].params.shape), a_r, i_dc_a, v_c, inputs.a_l_v,
                     np.repeat(settled, 2))
    compression = 20 * np.log10(held.gmc_s[1::2] / held.gmc_s[0::2])

    # the collector's LO swing from the RF-off solution, the IF swing at the target on top
    slack = []
    for k, (collector, load) in enumerate(zip(levels, loads)):
        v_c_k, v_b_k = collector.v_c_v, np.array([held.v_b_v[2 * k + 1]])
        lo = float(peak.lo_swing_v(collector.solution)[0])
        swing = lo + held.gmc_s[2 * k + 1] * inputs.ip1db_v * float(np.abs(load.impedance(tones.F_IF_HZ, v_c_k, v_b_k))[0])
        slack.append(float(v_c_k[0]) - swing - (v_b_k[0] + inputs.a_l_v - peak.SATURATION_MARGIN_V))
    return compression, np.array(slack)


def stand_in_cell(inputs: Inputs, units: int):
    """The block drawn from the kept sizes. Its IF load depends on the drawn sizes alone, so a stand-in
    bias (1 mA, a peak V_be' of 0.8 V) serves; it never reaches the design file."""
    from pickmixbias.design import build

    i_dc = 1e-3
    tables = {**inputs.kept, "core": {"nx": inputs.core_nx, "units": units},
              "bias": {"i_dc_a": i_dc, "iref_a": i_dc * inputs.kept["replica"]["units"] / units},
              "operating": {"a_l_v": inputs.a_l_v, "v_b_v": 0.8 - inputs.a_l_v, "i_pk_a": i_dc, "i_dc_a": i_dc}}
    return build(inputs.header, tables)


def block_loads(inputs: Inputs, units: int) -> Callable[[FitCase], mixer.IfLoad]:
    """Each fit's IF load: R_IF and C_LO at its corner, the wiring, the fit's CJC and the card's cjcp."""
    cell = stand_in_cell(inputs, units)
    return lambda f: mixer.IfLoad.of_cell(cell, f.corner, fit=f.params, vdd_v=inputs.supply_v)


def fit_ranges() -> tuple[float, ...]:
    """The LO amplitudes the fits' k was fitted over."""
    from pickmixbias.model.ranges import TRAN_AL_V

    return TRAN_AL_V


# ==============================================================================
# Output
# ==============================================================================

def table(sizing: Sizing) -> str:
    """The sizing table, one row a fit; the fit that sets the DC current is marked."""
    head = ("| Fit | gm_c target, bench (mS) | gm_c target, refined (mS) | V_b at target, refined (mV) "
            "| DC at target, refined (mA) | settled V_b, refined (mV) | gm_c, refined (mS) | G_c, refined (dB) "
            "| peak I_C of one unit, refined (mA) | G_c at the IP1dB target, refined, DC held (dB) "
            "| collector slack at the IP1dB target (mV) | IP1dB, paper (mV) | IIP3, paper (mV) |")
    lines = [head, "|---" * head.count(" | ") + "|---|"]
    for r in sizing.rows:
        name = fit_key(r.corner, r.temp_c) + (" (sets DC)" if r.binding else "")
        lines.append(
            f"| {name} | {r.target_bench_s * 1e3:.3f} | {r.target_model_s * 1e3:.3f} | {r.v_b_target_v * 1e3:.1f} "
            f"| {r.idc_target_a * 1e3:.4f} | {r.v_b_settled_v * 1e3:.1f} | {r.gmc_refined_s * 1e3:.2f} "
            f"| {r.gc_refined_db:.2f} | {r.i_pk_unit_a * 1e3:.3f} | {r.compression_db:+.3f} | {r.if_slack_v * 1e3:.0f} "
            f"| {r.ip1db_paper_v * 1e3:.1f} "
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
        f"# Generated by {COMMAND} (src/pickmixbias/sizing/size.py) from {inputs_path} and the fits in data/fits/; "
        "do not edit. Regenerate with: make size",
        f"# The core's LO-on DC current is the largest that a fit needs for its gm_c target: "
        f"{fit_key(binding.corner, binding.temp_c)}.",
        f"# Target in the bench's terms {binding.target_bench_s * 1e3:.4g} mS there, raised by the model's excess over "
        f"the extracted conv ({i.excess_db[fit_key(binding.corner, binding.temp_c)]:+.3f} dB; {i.excess_source})",
        f"# and by the npn13G2 wiring that the extraction leaves out ({i.wiring_db:+.3f} dB; {i.wiring_source}).",
        f"# Yield margin at typ and 27 C: {i.gmc_s * 1e3:.4g} mS + {i.yield_z:g} sigma, sigma {i.yield_sigma_rel * 100:.3g} % "
        f"of the mean ({i.yield_source}).",
        f"# IP1dB target {i.ip1db_v * 1e3:.4g} mV: the refined G_c there, DC held, is at worst "
        f"{min(r.compression_db for r in s.rows):+.3f} dB from its 2 mV value, and the collector keeps at least "
        f"{min(r.if_slack_v for r in s.rows) * 1e3:.0f} mV of slack.",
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
    sizing = size(given, cases)
    print(f"vb_one_fit_s = {one_vb:.3f}")
    print(f"size_fits = {len(cases)}")
    print(f"size_s = {sizing.seconds:.3f}")
