# ------------------------------------------------------------------------------
# design.py
# Read a design file into a MixerCell
# ------------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from pickmixbias import tomlfile
from pickmixbias.cell import BiasLoop, CapCmim, CellError, Hbt, MixerCell, Mos, Operating, Rppd

SECTIONS: dict[str, tuple[str, ...]] = {
    "core": ("nx", "units"),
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
    "bias": ("i_dc_a", "iref_a"),
    "operating": ("a_l_v", "v_b_v", "i_pk_a", "i_dc_a"),
}
TOP_KEYS = ("name", "about", "iref_law")
CHANNELS = {"m_in": "n", "m_diode": "p", "m_up": "p", "m_down": "n"}


class DesignError(ValueError):
    """A design file that can't be read as a mixer cell."""


def load(path: str | Path) -> MixerCell:
    """Load and check a design file."""
    path = Path(path)
    data, t = tomlfile.read(path, "design file", SECTIONS, TOP_KEYS, DesignError)
    try:
        return build(data, t)
    except CellError as exc:
        raise DesignError(f"{path}: {exc}") from exc


def build(data: dict, t: dict[str, dict]) -> MixerCell:
    """The cell of a design's top keys and sections, as a design file holds them; CellError if out of range."""
    return MixerCell(
        name=str(data.get("name", "mixer")),
        core=Hbt(nx=t["core"]["nx"], units=t["core"]["units"]),
        loop=BiasLoop(
            replica=Hbt(nx=t["replica"]["nx"], units=t["replica"]["units"]),
            r_z=Rppd(**t["r_z"]),
            c_int=CapCmim(w_m=t["c_int"]["w_m"], l_m=t["c_int"]["l_m"]),
            c_int_count=t["c_int"]["count"],
            **{name: Mos(channel=ch, **t[name]) for name, ch in CHANNELS.items()},
            r_b=Rppd(**t["r_b"]),
            i_dc_a=t["bias"]["i_dc_a"],
            iref_a=t["bias"]["iref_a"],
            iref_law=data.get("iref_law", "constant"),
        ),
        r_if=Rppd(**t["r_if"]),
        c_lo=CapCmim(**t["c_lo"]),
        operating=Operating(**t["operating"]),
    )
