"""Read a design file (designs/mixer.toml) into a MixerCell; a garbled file fails with a clear message."""

from __future__ import annotations

import tomllib
from pathlib import Path
from typing import Any

from .cell import BiasMirror, CapCmim, CellError, Hbt, MixerCell, Nmos, Operating, Rppd

SECTIONS: dict[str, tuple[str, ...]] = {
    "core": ("nx", "units"),
    "replica": ("nx", "units"),
    "follower": ("w_m", "l_m", "fingers"),
    "r_b": ("w_m", "l_m", "i_design_a"),
    "r_bleed": ("w_m", "l_m", "i_design_a"),
    "r_if": ("w_m", "l_m", "i_design_a"),
    "c_lo": ("w_m", "l_m"),
    "c_dec": ("w_m", "l_m"),
    "bias": ("iref_a",),
    "operating": ("a_l_v", "v_b_v", "i_pk_a", "i_dc_a"),
}
TOP_KEYS = ("name", "about")


class DesignError(ValueError):
    """A design file that can't be read as a mixer cell."""


def _table(data: dict[str, Any], name: str, path: Path) -> dict[str, Any]:
    table = data.get(name)
    if not isinstance(table, dict):
        raise DesignError(f"{path}: section [{name}] is missing")
    keys = SECTIONS[name]
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise DesignError(f"{path}: [{name}] has unknown keys {unknown}; known: {list(keys)}")
    missing = [k for k in keys if k not in table]
    if missing:
        raise DesignError(f"{path}: [{name}] lacks {missing}")
    for k, v in table.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise DesignError(f"{path}: [{name}] {k} must be a number, got {v!r}")
    return table


def load(path: str | Path) -> MixerCell:
    """Load and check a design file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise DesignError(f"{path}: no such design file") from exc
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise DesignError(f"{path}: not valid TOML: {exc}") from exc
    unknown = sorted(set(data) - set(SECTIONS) - set(TOP_KEYS))
    if unknown:
        raise DesignError(f"{path}: unknown sections or keys {unknown}")
    t = {name: _table(data, name, path) for name in SECTIONS}
    try:
        return MixerCell(
            name=str(data.get("name", "mixer")),
            core=Hbt(nx=t["core"]["nx"], units=t["core"]["units"]),
            mirror=BiasMirror(
                replica=Hbt(nx=t["replica"]["nx"], units=t["replica"]["units"]),
                follower=Nmos(w_m=t["follower"]["w_m"], l_m=t["follower"]["l_m"], fingers=t["follower"]["fingers"]),
                r_b=Rppd(**t["r_b"]),
                r_bleed=Rppd(**t["r_bleed"]),
                c_dec=CapCmim(**t["c_dec"]),
                iref_a=t["bias"]["iref_a"],
            ),
            r_if=Rppd(**t["r_if"]),
            c_lo=CapCmim(**t["c_lo"]),
            operating=Operating(**t["operating"]),
        )
    except CellError as exc:
        raise DesignError(f"{path}: {exc}") from exc
