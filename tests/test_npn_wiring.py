# ------------------------------------------------------------------------------
# test_npn_wiring.py
# Own estimate of the npn13G2 emitter wiring
# ------------------------------------------------------------------------------
"""The own check that stands in for the npn13G2 wiring resistance that signoff's extraction leaves out.

signoff's pex notes that Magic extracts no resistance in the wires to an npn13G2 (signoff/pending,
pex:npn_wires). Every unit device, the replica included, has the same emitter strap: a Metal2 bar
over its emitter with a Via2 array up to the Metal3 vss plane. Estimate, typical values of the kit's
extraction file (RVIA2 = 9 Ohm a via, Metal2 and Metal3 88 mOhm/sq):
- per unit: 9 Ohm over the Via2 count of its strap (read from the drawn layout), plus 0.025 Ohm of
  spreading in the Metal2 bar;
- shared: 0.005 Ohm, the Metal3 plane from the row to the vss pin (about 0.05 squares); 0.05 Ohm
  is used, ten times the estimate.
The conv bench on the schematic at wcs and 85 C, with and without those resistors, keeps gm_c above
the 10.5 mS design target. The case of design review R11 (1 Ohm of common return that the core has
and the replica has not) is run beside it, and loses more.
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

RVIA2_OHM = 9.0
R_SPREAD_OHM = 0.025
R_SHARED_OHM = 0.05
R11_OHM = 1.0
VIA2 = (29, 0)
TEMP_C = 85


def strap_via_counts() -> list[int]:
    """Via2 count on each unit's emitter strap (Metal2 bar of EMITTER_STRAP_NM over the emitter)."""
    cell = load(ROOT / "designs" / "mixer.toml")
    ly = layout.draw(cell)
    top = ly.cell(cell.name)
    vias = db.Region(top.begin_shapes_rec(ly.find_layer(*VIA2)))
    counts = []
    for inst in top.each_inst():
        if not (inst.is_pcell() and inst.pcell_declaration().name() == "npn13G2"):
            continue
        box = inst.bbox()
        counts.append((vias & db.Region(box)).count())
    return counts


def deck(folder: Path, r_unit_ohm: float, r_core_ohm: float, r_all_ohm: float) -> str:
    """conv at wcs and TEMP_C: every unit's emitter through r_unit_ohm; the core's units then share
    r_core_ohm, and core and replica together r_all_ohm, to vss."""
    cell = load(ROOT / "designs" / "mixer.toml")
    text = netlist.subckt(cell)
    if r_unit_ohm or r_core_ohm or r_all_ohm:
        text = re.sub(r"^(xq([mr])(\d+)) (\S+) rfin vss vss", r"\1 \4 rfin ve\2\3 vss", text, flags=re.M)
        wires = "".join(f"rwm{i} vem{i} vcore {r_unit_ohm:.6g}\n" for i in range(cell.core.units))
        wires += "".join(f"rwr{i} ver{i} vall {r_unit_ohm:.6g}\n" for i in range(cell.loop.replica.units))
        wires += f"rwcore vcore vall {max(r_core_ohm, 1e-6):.6g}\nrwall vall vss {max(r_all_ohm, 1e-6):.6g}\n"
        text = text.replace(f".ends {cell.name}", wires + f".ends {cell.name}")
    composed = schematic_conv_deck(folder, "wcs", text)
    if ".temp 27" not in composed:
        pytest.fail("the conv header no longer sets .temp 27")
    return composed.replace(".temp 27", f".temp {TEMP_C}")


def figures(folder: Path) -> dict[str, float]:
    return benchpost.measure_conv(folder, "wcs", "wcs")


def test_every_unit_has_the_same_strap() -> None:
    counts = strap_via_counts()
    cell = load(ROOT / "designs" / "mixer.toml")
    assert len(counts) == cell.core.units + cell.loop.replica.units
    assert len(set(counts)) == 1 and counts[0] >= 20


def test_emitter_wiring_and_the_r11_case(tmp_path: Path) -> None:
    r_unit = RVIA2_OHM / min(strap_via_counts()) + R_SPREAD_OHM
    runs = {"bare": (0.0, 0.0, 0.0), "wired": (r_unit, 0.0, R_SHARED_OHM), "r11": (0.0, R11_OHM, 0.0)}
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(lambda kv: run_ngspice(deck(tmp_path / kv[0], *kv[1]), tmp_path / kv[0], timeout_s=900), runs.items()))
    bare, wired, r11 = (figures(tmp_path / name) for name in runs)
    for name, f in (("bare", bare), ("wired", wired), ("r11", r11)):
        print(f"{name}: gm_c {f['gmc_ms']:.3f} mS, DC {f['icc_ma']:.4f} mA, DC/iref {f['dc_over_iref']:.3f} at wcs, {TEMP_C} C")
    print(f"r_unit = {r_unit:.3f} Ohm, r_shared = {R_SHARED_OHM} Ohm")
    assert wired["gmc_ms"] >= 10.5
    assert 1 - wired["gmc_ms"] / bare["gmc_ms"] < 0.10
    assert r11["gmc_ms"] < wired["gmc_ms"] and r11["icc_ma"] < bare["icc_ma"]
