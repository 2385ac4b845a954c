# ------------------------------------------------------------------------------
# fitfile.py
# Read a fit file: device parameters and waveform shape
# ------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, fields
from pathlib import Path

from . import tomlfile
from .device import GpParams, ModelError
from .waveform import WaveformError, WaveShape

CONDITIONS = ("temp_c", "vce_v")
GP_KEYS = tuple(f.name for f in fields(GpParams) if f.name not in CONDITIONS)
SHAPE_KEYS = tuple(f.name for f in fields(WaveShape))
SECTIONS = {"conditions": CONDITIONS, "gp": GP_KEYS, "waveform": SHAPE_KEYS}
# written by pickmixbias fit; a fixture of the tests may leave them out
OPTIONAL = {
    "device": ("nx", "units", "dtemp_k"),
    "residuals": ("gummel_ic_rms_log", "gummel_ib_rms_log", "ac_y_rms", "ac_y11_rms", "ac_y12_rms", "ac_y21_rms",
                  "saturation_rms", "k_rms", "k_point_rms"),
}
TOP_KEYS = ("about", "source", "corner", "self_heating")


class FitFileError(ValueError):
    """A fit file that can't be read as model parameters."""


@dataclass(frozen=True)
class ModelParams:
    """Everything the model needs of one corner and size."""

    gp: GpParams
    shape: WaveShape
    source: str = ""
    corner: str | None = None                   # HBT corner of a fit
    device: dict[str, float] | None = None      # nx, units, dtemp_k of a fit
    residuals: dict[str, float] | None = None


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
