# ------------------------------------------------------------------------------
# blocks.py
# Files and names of each block the benches run
# ------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


class BlockError(ValueError):
    """A block the benches do not know."""


@dataclass(frozen=True)
class Block:
    """One block's files, relative to the project's root, and its cell's name in the netlist."""

    cell: str
    design: Path
    config: Path
    limits: Path
    decks: Path
    # The configuration whose loop_tau row bounds the V_b left to settle in conv
    tau_config: Path


MIXER = Block(
    cell="mixer",
    design=Path("designs/mixer.toml"),
    config=Path("signoff/mixer.toml"),
    limits=Path("signoff/mixer.limits.toml"),
    decks=Path("benches"),
    tau_config=Path("signoff/mixer.toml"),
)

MIXER_DIFF = Block(
    cell="mixer_diff",
    design=Path("designs/mixer_diff.toml"),
    config=Path("signoff/mixer_diff.toml"),
    limits=Path("signoff/mixer_diff.limits.toml"),
    decks=Path("benches/mixer_diff"),
    tau_config=Path("signoff/mixer_diff.toml"),
)

BLOCKS = {block.cell: block for block in (MIXER, MIXER_DIFF)}


def block(name: str) -> Block:
    try:
        return BLOCKS[name]
    except KeyError as exc:
        raise BlockError(f"no block {name!r}; the benches know {sorted(BLOCKS)}") from exc
