# ------------------------------------------------------------------------------
# design.py
# Read a design file into a MixerCell or a MixerDiffCell
# ------------------------------------------------------------------------------
"""Read a design file: the mixer's ([core]) or the differential pair's ([half_p] and [half_n])."""

from __future__ import annotations

import tomllib
from pathlib import Path

from pickmixbias import tomlfile
from pickmixbias.cell import BiasLoop, CapCmim, CellError, Hbt, MixerCell, MixerDiffCell, Mos, Operating, Rppd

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
# The differential pair: each half's core in place of the one core; R_IF, C_LO and R_B are each half's
DIFF_SECTIONS: dict[str, tuple[str, ...]] = {
    "half_p": SECTIONS["core"], "half_n": SECTIONS["core"],
    **{name: keys for name, keys in SECTIONS.items() if name != "core"},
}
TOP_KEYS = ("name", "about", "iref_law")
CHANNELS = {"m_in": "n", "m_diode": "p", "m_up": "p", "m_down": "n"}


class DesignError(ValueError):
    """A design file that can't be read as a mixer cell."""


def is_diff(path: str | Path) -> bool:
    """Whether a design file is the differential pair's (it has [half_p]); a missing or garbled file fails."""
    path = Path(path)
    try:
        return "half_p" in tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise DesignError(f"{path}: no such design file") from exc
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise DesignError(f"{path}: not valid TOML: {exc}") from exc


def load(path: str | Path) -> MixerCell | MixerDiffCell:
    """Load and check a design file, the mixer's or the differential pair's."""
    path = Path(path)
    diff = is_diff(path)
    data, t = tomlfile.read(path, "design file", DIFF_SECTIONS if diff else SECTIONS, TOP_KEYS, DesignError)
    try:
        return build_diff(data, t) if diff else build(data, t)
    except CellError as exc:
        raise DesignError(f"{path}: {exc}") from exc


def _loop(data: dict, t: dict[str, dict], i_dc_a: float) -> BiasLoop:
    return BiasLoop(
        replica=Hbt(nx=t["replica"]["nx"], units=t["replica"]["units"]),
        r_z=Rppd(**t["r_z"]),
        c_int=CapCmim(w_m=t["c_int"]["w_m"], l_m=t["c_int"]["l_m"]),
        c_int_count=t["c_int"]["count"],
        **{name: Mos(channel=ch, **t[name]) for name, ch in CHANNELS.items()},
        r_b=Rppd(**t["r_b"]),
        i_dc_a=i_dc_a,
        iref_a=t["bias"]["iref_a"],
        iref_law=data.get("iref_law", "constant"),
    )


def build_diff(data: dict, t: dict[str, dict]) -> MixerDiffCell:
    """The differential pair's cell of a design's top keys and sections; CellError if out of range."""
    return MixerDiffCell(
        name=str(data.get("name", "mixer_diff")),
        half_p=Hbt(nx=t["half_p"]["nx"], units=t["half_p"]["units"]),
        half_n=Hbt(nx=t["half_n"]["nx"], units=t["half_n"]["units"]),
        loop=_loop(data, t, t["bias"]["i_dc_a"]),
        r_if=Rppd(**t["r_if"]),
        c_lo=CapCmim(**t["c_lo"]),
        operating=Operating(**t["operating"]),
    )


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
