# ------------------------------------------------------------------------------
# fitfile.py
# Read a fit file: device parameters and waveform shape
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import fields
from pathlib import Path

from pickmixbias import tomlfile
from pickmixbias.model.device import GpParams, ModelError
from pickmixbias.model.params import ModelParams
from pickmixbias.model.waveform import WaveformError, WaveShape

CONDITIONS = ("temp_c", "vce_v")
GP_KEYS = tuple(f.name for f in fields(GpParams) if f.name not in CONDITIONS)
SHAPE_KEYS = tuple(f.name for f in fields(WaveShape))
SECTIONS = {"conditions": CONDITIONS, "gp": GP_KEYS, "waveform": SHAPE_KEYS}
# written by pickmixbias fit; a fixture of the tests may leave them out
OPTIONAL = {
    "device": ("nx", "units", "dtemp_k", "idc_a"),
    "residuals": ("gummel_ic_rms_log", "gummel_ib_rms_log", "ac_y_rms", "ac_y11_rms", "ac_y12_rms", "ac_y21_rms",
                  "saturation_rms", "saturation_high_rms", "saturation_ib_rms_log", "k_rms", "k_point_rms"),
}
TOP_KEYS = ("about", "source", "corner", "self_heating")

FITS_FOLDER = Path("data/fits")
# A file's temperature (conditions less the operating rise) must equal the one asked for within this.
TEMP_MATCH_K = 1e-3


class FitFileError(ValueError):
    """A fit file that can't be read as model parameters."""


def load(path: str | Path) -> ModelParams:
    path = Path(path)
    data, tables = tomlfile.read(path, "fit file", SECTIONS, TOP_KEYS, FitFileError, OPTIONAL)
    values = {name: {k: float(v) for k, v in table.items()} for name, table in tables.items()}
    try:
        gp = GpParams(**values["gp"], **values["conditions"])
        shape = WaveShape(**values["waveform"])
    except (ModelError, WaveformError) as exc:
        raise FitFileError(f"{path}: {exc}") from exc
    corner = data.get("corner")
    if corner is not None and not isinstance(corner, str):
        raise FitFileError(f"{path}: corner must be a string, got {corner!r}")
    return ModelParams(gp=gp, shape=shape, source=str(data.get("source", path)), corner=corner,
                       device=values.get("device"), residuals=values.get("residuals"))


# ==============================================================================
# Fit files by corner and temperature
# ==============================================================================

def temp_tag(temp_c: float) -> str:
    """27 -> 27c, -40 -> m40c, 12.5 -> 12p5c."""
    if not math.isfinite(temp_c):
        raise FitFileError(f"a fit temperature must be finite, got {temp_c}")
    value = round(float(temp_c), 4) + 0.0
    sign = "m" if value < 0 else ""
    return f"{sign}{abs(value):g}c".replace(".", "p")


def fit_name(corner: str, temp_c: float, nx: int, units: int) -> str:
    """npn13g2_nx1x8_typ_m40c: size, HBT corner and temperature of a fit."""
    return f"npn13g2_nx{nx}x{units}_{corner}_{temp_tag(temp_c)}"


def lookup(corner: str, temp_c: float, nx: int, units: int, folder: str | Path = FITS_FOLDER) -> Path:
    """The fit file of one HBT corner, temperature (C) and size (units of Nx = nx) in folder, read and
    held to what it was asked for; FitFileError naming the file when it is missing, garbled or another fit's."""
    path = Path(folder) / f"{fit_name(corner, temp_c, nx, units)}.toml"
    if not path.is_file():
        raise FitFileError(f"{path}: no fit file for hbt_{corner} at {temp_c:g} C, {units} x Nx = {nx} "
                           f"(make it with pickmixbias fit --corner {corner} --temp {temp_c:g} --nx {nx} --units {units})")
    params = load(path)
    if params.corner is None or params.device is None:
        raise FitFileError(f"{path}: not a fit of pickmixbias fit (no corner or [device])")
    found = (params.corner, int(params.device["nx"]), int(params.device["units"]))
    if found != (corner, nx, units):
        raise FitFileError(f"{path}: holds hbt_{found[0]}, {found[2]} x Nx = {found[1]}, "
                           f"not hbt_{corner}, {units} x Nx = {nx}")
    if abs(params.ambient_c - temp_c) > TEMP_MATCH_K:
        raise FitFileError(f"{path}: fitted at {params.ambient_c:g} C, not {temp_c:g} C")
    return path
