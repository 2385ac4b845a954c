"""The own check that stands in for the npn13G2 wiring resistance that signoff's extraction leaves out.

signoff's pex notes that Magic extracts no resistance in the wires to an npn13G2 (signoff/pending,
pex:npn_wires). The emitter path of each core unit is its Metal2 emitter bar, a Via2 array up to the
Metal3 vss plane, and the plane to the vss spine. Estimate, typical values of the SG13G2 Process
Specification, section 2.14 (RVIA2 = 9 Ohm a via) and section 2.13 (RSMET3 = 88 mOhm/sq):
- per unit: 9 Ohm / (Via2 count on its emitter bar, read from the drawn layout);
- shared: 0.3 Ohm, the Metal3 plane's run from the core row to the spine, about 3.4 squares.
The conv bench on the schematic, with and without those resistors, at wcs: the gm_c lost must stay
under 10 %, which keeps the extracted wcs figure (13.4 mS, docs/review.md) above the 10.5 mS target.
"""

from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from pickmixbias import benchpost
from pickmixbias.design import load
from pickmixbias.emit import layout, netlist

from conftest import ROOT, run_ngspice, schematic_conv_deck

pytestmark = pytest.mark.ngspice

RVIA2_OHM = 9.0  # SG13G2 Process Specification, section 2.14, RVIA2 typical
R_SHARED_OHM = 0.3  # 88 mOhm/sq (section 2.13, RSMET3) x about 3.4 squares of the Metal3 plane
VIA2 = (29, 0)
METAL2_PIN = (10, 2)


def emitter_via_counts() -> list[int]:
    """Via2 count on each core emitter bar (the npn13G2 PCell's Metal2 emitter pin) of the drawn block."""
    cell = load(ROOT / "designs" / "mixer.toml")
    ly = layout.draw(cell)
    top = ly.cell(cell.name)
    vias = db.Region(top.begin_shapes_rec(ly.find_layer(*VIA2)))
    pins = db.Region(top.begin_shapes_rec(ly.find_layer(*METAL2_PIN)))
    # Emitter pins are the long, low Metal2 pin bars inside the npn13G2 instances; the core row is the top one.
    npn = [i.bbox() for i in top.each_inst() if i.cell.name.startswith("npn13G2")]
    bars = [p.bbox() for p in pins.each() if any(b.contains(p.bbox().p1) and b.contains(p.bbox().p2) for b in npn)]
    core_y = max(b.center().y for b in bars)
    bars = [b for b in bars if b.center().y == core_y]
    return [(vias & db.Region(b)).count() for b in bars]


def deck(folder: Path, r_each_ohm: float, r_shared_ohm: float) -> str:
    """The conv deck at wcs on the schematic, with the emitter wiring resistors when r_each_ohm > 0."""
    cell = load(ROOT / "designs" / "mixer.toml")
    text = netlist.subckt(cell)
    if r_each_ohm > 0:
        text = re.sub(r"^(xqm(\d+)) ifout rfin vss vss", r"\1 ifout rfin ve\2 vss", text, flags=re.M)
        wires = "".join(f"rwe{i} ve{i} vsh {r_each_ohm:.6g}\n" for i in range(cell.core.units))
        text = text.replace(f".ends {cell.name}", wires + f"rwsh vsh vss {r_shared_ohm:.6g}\n.ends {cell.name}")
    return schematic_conv_deck(folder, "wcs", text)


def gmc_ms(folder: Path) -> float:
    return benchpost.measure_conv(folder, "wcs", "wcs")["gmc_ms"]


def test_each_core_emitter_has_its_via_array() -> None:
    counts = emitter_via_counts()
    assert len(counts) == load(ROOT / "designs" / "mixer.toml").core.units
    assert min(counts) >= 20


def test_emitter_wiring_costs_under_10_pct_of_gmc(tmp_path: Path) -> None:
    r_each = RVIA2_OHM / min(emitter_via_counts())
    runs = {"bare": (0.0, 0.0), "wired": (r_each, R_SHARED_OHM)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda kv: run_ngspice(deck(tmp_path / kv[0], *kv[1]), tmp_path / kv[0]), runs.items()))
    bare, wired = gmc_ms(tmp_path / "bare"), gmc_ms(tmp_path / "wired")
    loss = 1 - wired / bare
    print(f"r_each = {r_each:.3f} Ohm, r_shared = {R_SHARED_OHM} Ohm: gm_c {bare:.3f} -> {wired:.3f} mS at wcs, {loss * 100:.2f} % lost")
    assert 0 < loss < 0.10
