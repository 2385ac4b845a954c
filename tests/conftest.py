# ------------------------------------------------------------------------------
# conftest.py
# Kit headers and ngspice runs for the tests
# ------------------------------------------------------------------------------
"""Shared fixtures: the kit must be present (PDK_ROOT); ngspice runs go to a tmp folder each."""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
# The runs that a test starts (python -m pickmixbias..., make) use this tree's code too, as pytest's pythonpath does.
os.environ["PYTHONPATH"] = os.pathsep.join([str(ROOT / "src")] + [p for p in [os.environ.get("PYTHONPATH")] if p])


def kit_models() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def ngspice_header(corner: str = "typ", temp_c: float = 27.0) -> str:
    """The kit's corner libraries, as a deck of this project loads them."""
    m = kit_models()
    return "\n".join(
        [
            f".lib {m}/cornerMOSlv.lib mos_tt",
            f".lib {m}/cornerRES.lib res_{corner}",
            f".lib {m}/cornerCAP.lib cap_{corner}",
            f".lib {m}/cornerHBT.lib hbt_{corner}",
            f".temp {temp_c:g}",
        ]
    )


def run_ngspice(deck: str, folder: Path, timeout_s: float = 300) -> str:
    """Run one deck in its own folder with one thread; fail on a non-zero exit or an error line."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(
        "".join(f"osdi '{osdi / n}'\n" for n in ("psp103.osdi", "r3_cmc.osdi"))
    )
    proc = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout_s,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    out = proc.stdout + proc.stderr
    if proc.returncode != 0 or "\nError" in out or "error:" in out.lower():
        pytest.fail(f"ngspice failed in {folder}:\n{out[-3000:]}")
    return out


def write_start(folder: Path, bench: str, cell, corner: str, temp_c: float = 27.0, offset_v: float = 0.0) -> None:
    """NAME_start.spice as pickmixbias.benches.benchrun writes it, at one corner for all of HBT, RES and CAP."""
    from pickmixbias.benches import start
    from pickmixbias.benches.peak import Corners

    corners = Corners(corner, corner, corner, temp_c)
    s = start.start(cell, corners, offset_v=offset_v, folder=ROOT / "data" / "fits")
    start.write(folder, bench, s, f"{corner}, {temp_c:g} C, the start {offset_v * 1e3:+g} mV off the model")


def schematic_conv_deck(folder: Path, corner: str, cells: str, extra: str = "", deck: str | None = None,
                        temp_c: float = 27.0, offset_v: float = 0.0, bench: str = "conv", cell=None) -> str:
    """benches/conv.sp (or the given deck text) as pickmixbias.benches.benchrun composes it, on the netlist
    text `cells`, at a corner and temperature, in its own folder, with the start of `bench` offset_v off
    the model's V_b; `extra` goes into the header (e.g. an .ic)."""
    from pickmixbias.benches import benchrun
    from pickmixbias.design import load
    from pickmixbias.emit import views

    cell = cell or load(ROOT / "designs" / "mixer.toml")
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "cells.spice"
    schematic.write_text(cells)
    (folder / "conv_probes.spice").write_text(benchrun.netlist_probes(cells))
    write_start(folder, bench, cell, corner, temp_c, offset_v)
    header = "\n".join([ngspice_header(corner, temp_c), ".param vdd=1.08", views.bench_include(cell, "designs/mixer.toml"), extra])
    text = (ROOT / "benches" / "conv.sp").read_text() if deck is None else deck
    return benchrun.compose(text, header, schematic)
