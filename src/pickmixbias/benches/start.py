# ------------------------------------------------------------------------------
# start.py
# Transient start near the bias loop's settled point
# ------------------------------------------------------------------------------
"""iref and a base current at t = 0 for the benches that run through the bias loop (conv, loop, p1db, iip3).

The loop settles where the replica's LO-on DC current equals iref, at the model's settled V_b. A
bench starts its transient from an operating point with the LO off in which iref is the replica's
LO-off current at that V_b (iref over the model's LO-on to LO-off ratio there), and in which the
model's LO-on base current of core and replica is drawn from rfin. That operating point puts rfin at
the model's V_b, and vbias and C_INT where the loop holds them with the LO on. The LO then runs at
full amplitude from t = 0, and within one LO period iref rises to the design's value and the drawn
base current falls to zero as the bases take their own.

The ratio is taken from the model rather than the V_b itself, so that a device whose current is off
the model's by a factor (a corner's spread, a mismatch sample) still starts where its own LO-on
current is iref. Without the base current, C_INT would start about 5 mV under its settled level at
wcs and 85 C (the R_B drop of 2 uA, seen through the buffer), and V_b would creep back with R_Z C_INT,
about 25 ns. With it, about 0.9 mV is left, which the LO ripple at M1's gate makes.

pickmixbias.benches.benchrun writes NAME_start.spice into the run folder before the deck runs.
"""

from __future__ import annotations

import dataclasses
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pickmixbias.benches.benchpost import BenchError
from pickmixbias.benches.peak import Corners, model_load, run_corners
from pickmixbias.fitter import fitfile
from pickmixbias.model import bias, device, tones

SUPPLY_V = 1.08
A_L_V = 0.3
START_FILE = "{bench}_start.spice"
START_TABLE = "{bench}_start.txt"


@dataclass(frozen=True)
class Start:
    """Where a run starts: the model's V_b (with any offset) and iref at t = 0."""

    v_b_v: float
    model_v_b_v: float
    iref_a: float
    ratio: float        # a unit's LO-on DC current at the model's V_b over its LO-off one at v_b_v
    ib_a: float         # LO-on base DC current of core and replica at v_b_v
    fit: str


def unit_fit(cell, corners: Corners, folder: Path = fitfile.FITS_FOLDER):
    """The fit of the design's core at the run's HBT corner and temperature, and its unit count.

    The start needs only the unit device, so where the design's core has no fit of its own (the
    planted fault emitter_multiplier_halved has four units) a fit of the same Nx at the same
    corner and temperature with another unit count serves.
    """
    nx, units = cell.core.nx, cell.core.units
    try:
        own = Path(folder) / f"{fitfile.fit_name(corners.hbt, corners.temp_c, nx, units)}.toml"
        others = sorted(Path(folder).glob(f"{fitfile.fit_name(corners.hbt, corners.temp_c, nx, '*')}.toml"))
        if not own.is_file() and others:
            units = int(fitfile.load(others[0]).device["units"])
        path = fitfile.lookup(corners.hbt, corners.temp_c, nx, units, folder)
        return fitfile.load(path), units, path.name
    except (fitfile.FitFileError, KeyError, TypeError) as exc:
        raise BenchError(f"no start for the run: {exc}") from exc


def start(cell, corners: Corners, vdd_v: float = SUPPLY_V, offset_v: float = 0.0,
          folder: Path = fitfile.FITS_FOLDER) -> Start:
    """The start of a run of `cell` at the corners; offset_v moves the start off the model's V_b."""
    fit, units, name = unit_fit(cell, corners, folder)
    fit_a = cell.loop.iref_a / cell.loop.replica.units * units
    if units != cell.core.units:
        cell = dataclasses.replace(cell, core=dataclasses.replace(cell.core, units=units),
                                   loop=dataclasses.replace(cell.loop, i_dc_a=cell.loop.iref_a * units / cell.loop.replica.units))
    try:
        load = model_load(cell, fit, corners, vdd_v)
        model_v = bias.settled_vb(fit, load, fit_a, A_L_V)
        v_b = model_v + offset_v
        level_v = float(load.level_v(fit_a))
        off_a = float(device.dc_current(fit.gp, np.array([v_b]), level_v)[0])
        ib_fit_a = float(device.lo_periodic(fit.gp, v_b, A_L_V, tones.F_LO_HZ, vce_v=level_v).ib_dc_a)
    except device.ModelError as exc:
        raise BenchError(f"the model's start at hbt {corners.hbt}, {corners.temp_c:g} C: {exc}") from exc
    ratio = fit_a / off_a
    if not (math.isfinite(ratio) and ratio > 1):
        raise BenchError(f"the model's LO-on to LO-off ratio at V_b = {v_b * 1e3:.2f} mV is {ratio:g}")
    ib_a = ib_fit_a / (units * cell.core.nx) * (cell.core.nx_total + cell.loop.replica.nx_total)
    return Start(v_b, model_v, cell.loop.iref_a / ratio, ratio, ib_a, name)


def include(s: Start, where: str) -> str:
    """NAME_start.spice: the start's iref as a parameter of the deck."""
    return (f"* Written by pickmixbias.benches.start for {where}: iref at t = 0, the replica's LO-off current\n"
            f"* at V_b = {s.v_b_v * 1e3:.3f} mV (model {s.model_v_b_v * 1e3:.3f} mV, {s.fit}), "
            f"1 / {s.ratio:.5g} of the design's iref.\n"
            f"* The LO-on base current of core and replica, {s.ib_a * 1e6:.4g} uA, is drawn from rfin at t = 0.\n"
            f".param iref_start_a = {s.iref_a:.6e}\n"
            f".param ib_start_a = {s.ib_a:.6e}\n")


def write(run_dir: Path, bench: str, s: Start, where: str) -> Start:
    (run_dir / START_FILE.format(bench=bench)).write_text(include(s, where))
    (run_dir / START_TABLE.format(bench=bench)).write_text(
        f"v_b_v {s.v_b_v:.9g}\nmodel_v_b_v {s.model_v_b_v:.9g}\niref_a {s.iref_a:.9g}\nratio {s.ratio:.9g}\n"
        f"ib_a {s.ib_a:.9g}\n")
    return s


def read(run_dir: Path, bench: str) -> dict[str, float]:
    """A run's start table; a missing or garbled one fails."""
    path = run_dir / START_TABLE.format(bench=bench)
    if not path.is_file():
        raise BenchError(f"{path}: the run's start is missing")
    values: dict[str, float] = {}
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            if len(words) != 2 or words[0] in values:
                raise ValueError(line)
            values[words[0]] = float(words[1])
        except ValueError as exc:
            raise BenchError(f"{path}: garbled start file at {line!r}") from exc
    wanted = {"v_b_v", "model_v_b_v", "iref_a", "ratio", "ib_a"}
    if set(values) != wanted or not all(math.isfinite(v) for v in values.values()):
        raise BenchError(f"{path}: expected the finite values {sorted(wanted)}, got {sorted(values)}")
    return values


def run_supply() -> float:
    """The supply that signoff gives the run."""
    told = os.environ.get("SIGNOFF_VDD")
    if not told:
        raise BenchError("SIGNOFF_VDD (the run's supply) must be set")
    try:
        return float(told)
    except ValueError as exc:
        raise BenchError(f"SIGNOFF_VDD is not a voltage: {told!r}") from exc


def prepare(run_dir: Path, bench: str) -> Start:
    """The start of a run that signoff gives, at its corners and supply, from the design file."""
    from pickmixbias.benches.benchpost import DESIGN_FILE
    from pickmixbias.design import load

    corners, vdd_v = run_corners(), run_supply()
    s = start(load(DESIGN_FILE), corners, vdd_v)
    where = f"hbt {corners.hbt}, res {corners.res}, cap {corners.cap}, {corners.temp_c:g} C, {vdd_v:g} V"
    return write(run_dir, bench, s, where)


# ------------------------------------------------------------------------------
# The differential pair
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PairStart:
    """Where a run of the pair starts: each half's start from its half circuit, and the pair's iref."""

    halves: dict[str, Start]
    iref_a: float       # the pair's iref at t = 0: the design's over half p's ratio

    @property
    def ib_a(self) -> float:
        return sum(s.ib_a for s in self.halves.values())


def pair_start(cell, corners: Corners, vdd_v: float = SUPPLY_V, offset_v: float = 0.0,
               folder: Path = fitfile.FITS_FOLDER) -> PairStart:
    """The start of a run of a MixerDiffCell: each half as the mixer, fed half of iref.

    Both replica units carry iref / 2 at balance, so both bases settle at the V_b of half p's model
    and the pair's iref starts at the design's over that half's ratio. Each base draws its own
    half's LO-on base current, which differs where the halves do.
    """
    halves: dict[str, Start] = {}
    for side in cell.SIDES:
        same = next((halves[s] for s in halves if cell.half(s) == cell.half(side)), None)
        if same is None:
            half = cell.half_cell(side)
            s = start(half, corners, vdd_v, offset_v, folder)
            same = dataclasses.replace(s, ib_a=own_base_current(s, half, corners, folder))
        halves[side] = same
    return PairStart(halves, cell.loop.iref_a / halves["p"].ratio)


def own_base_current(s: Start, cell, corners: Corners, folder: Path = fitfile.FITS_FOLDER) -> float:
    """The start's base current for the cell's own unit count.

    `start` takes a fit of another unit count where the cell's has none, and then gives the base
    current of the fit's units; the current of one unit is the same at the start's V_b.
    """
    _, units, _ = unit_fit(cell, corners, folder)
    per_nx = s.ib_a / (units * cell.core.nx + cell.loop.replica.nx_total)
    return per_nx * (cell.core.nx_total + cell.loop.replica.nx_total)


def pair_include(s: PairStart, where: str) -> str:
    """NAME_start.spice of the pair: its iref and each base's drawn current as parameters of the deck."""
    p = s.halves["p"]
    lines = [f"* Written by pickmixbias.benches.start for {where}: iref at t = 0, the replica pair's LO-off current",
             f"* at V_b = {p.v_b_v * 1e3:.3f} mV (model {p.model_v_b_v * 1e3:.3f} mV, {p.fit}, the half circuit), "
             f"1 / {p.ratio:.5g} of the design's iref.",
             "* Each base draws its own half's LO-on base current of core and replica at t = 0.",
             f".param iref_start_a = {s.iref_a:.6e}"]
    lines += [f".param ib{side}_start_a = {half.ib_a:.6e}" for side, half in s.halves.items()]
    return "\n".join(lines) + "\n"


def write_pair(run_dir: Path, bench: str, s: PairStart, where: str) -> PairStart:
    """The pair's start file, and its table as `read` takes it: ib_a is both bases' drawn current."""
    p = s.halves["p"]
    (run_dir / START_FILE.format(bench=bench)).write_text(pair_include(s, where))
    (run_dir / START_TABLE.format(bench=bench)).write_text(
        f"v_b_v {p.v_b_v:.9g}\nmodel_v_b_v {p.model_v_b_v:.9g}\niref_a {s.iref_a:.9g}\nratio {p.ratio:.9g}\n"
        f"ib_a {s.ib_a:.9g}\n")
    return s


def prepare_pair(run_dir: Path, bench: str, design: Path) -> PairStart:
    """The start of a run of the pair that signoff gives, at its corners and supply."""
    from pickmixbias.design import load

    corners, vdd_v = run_corners(), run_supply()
    s = pair_start(load(design), corners, vdd_v)
    where = f"hbt {corners.hbt}, res {corners.res}, cap {corners.cap}, {corners.temp_c:g} C, {vdd_v:g} V"
    return write_pair(run_dir, bench, s, where)
