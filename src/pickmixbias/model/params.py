# ------------------------------------------------------------------------------
# params.py
# Device parameters and waveform shape of one fit
# ------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from pickmixbias.model.device import GpParams
from pickmixbias.model.waveform import WaveShape


@dataclass(frozen=True)
class ModelParams:
    """Everything the model needs of one corner and size."""

    gp: GpParams
    shape: WaveShape
    source: str = ""
    corner: str | None = None                   # HBT corner of a fit
    device: dict[str, float] | None = None      # nx, units, dtemp_k, idc_a of a fit
    residuals: dict[str, float] | None = None

    @property
    def ambient_c(self) -> float:
        """The temperature the fit was made at, without its operating rise."""
        rise = self.device["dtemp_k"] if self.device else 0.0
        return round(self.gp.temp_c - rise, 4)
