# ------------------------------------------------------------------------------
# pcells.py
# The kit's SG13_dev PCells in plain Python
# ------------------------------------------------------------------------------
"""Load the kit's PCell library "SG13_dev" into plain Python (klayout.db) and make PCell variants.

Source: $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/pymacros/autorun.lym,
which does the same two sys.path appends and imports inside KLayout.
"""
from __future__ import annotations

import sys
import tempfile
from pathlib import Path

import klayout.db as db

LIB_NAME = "SG13_dev"
TECH_NAME = "sg13g2"


def klayout_tech_dir() -> Path:
    """Kit's KLayout folder: $PDK_ROOT/ihp-sg13g2/libs.tech/klayout."""
    from pickmixbias.kit import kit_root

    return kit_root() / "libs.tech" / "klayout"


def load_sg13_dev() -> db.Library:
    """Import the kit's PyCell library once; return the registered library."""
    lib = db.Library.library_by_name(LIB_NAME)
    if lib is not None:
        return lib
    base = klayout_tech_dir()
    # Register the technology so that Tech reads dbu = 0.001 from the .lyt.
    if not db.Technology.has_technology(TECH_NAME):
        tech = db.Technology.create_technology(TECH_NAME)
        tech.load(str(base / "tech" / "sg13g2.lyt"))
    for sub in ("python", "python/pycell4klayout-api/source/python"):
        path = str(base / sub)
        if path not in sys.path:
            sys.path.append(path)
    # Keep the kit read-only: no __pycache__ written under $PDK_ROOT.
    old_dwb, sys.dont_write_bytecode = sys.dont_write_bytecode, True
    # The kit writes <module>_pre.py into tempfile.gettempdir() and deletes it;
    # a private dir keeps parallel processes (pytest -n, CI) from colliding.
    old_tmp = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13_pycell_") as private_tmp:
        tempfile.tempdir = private_tmp
        try:
            # The kit does `import pya`; the pip package klayout ships a pya shim.
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev on import)
        finally:
            tempfile.tempdir = old_tmp
            sys.dont_write_bytecode = old_dwb

    lib = db.Library.library_by_name(LIB_NAME)
    if lib is None:
        raise RuntimeError("SG13_dev did not register")
    return lib


def new_layout() -> db.Layout:
    """Layout with dbu 1 nm and technology sg13g2, as the kit's PCells expect."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECH_NAME
    return layout


def pcell(layout: db.Layout, name: str, params: dict[str, object]) -> db.Cell:
    """One PCell variant. Length-like values are strings in metres: '2u'."""
    load_sg13_dev()
    cell = layout.create_cell(name, LIB_NAME, params)
    if cell is None:
        raise ValueError(f"no PCell {name} in {LIB_NAME}")
    return cell
