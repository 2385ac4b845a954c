# ------------------------------------------------------------------------------
# test_p1db_bench.py
# The compression bench on the schematic against a settled run
# ------------------------------------------------------------------------------
"""One step of the p1db bench against a run of its own (a second simulation).

The step at 48 mV of source, the one next to the 1 dB point at typ, is read inside the stepped
transient after 20 ns of settling. The same A_R fed from the start into conv's deck settles over
conv's 40 ns, from the model's V_b without RF, and is judged by conv's settling rules. Their gain must agree within 0.1 dB, a quarter of the 0.4 dB between this step and the one
before it, and their DC current and A_R within 1 %: a step read before the loop has settled, a
swapped window or an RF amplitude taken from the wrong tone would not.
"""

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pickmixbias.benches import benchpost, benchrun, p1db
from pickmixbias.design import load
from pickmixbias.emit import netlist
from pickmixbias.benches.peak import Corners

from conftest import ROOT, run_ngspice, schematic_conv_deck

pytestmark = pytest.mark.ngspice

CORNER = "typ"
STEP = 5
CONV_AR_LINE = ".param ar_src_v = 0.00202"


def p1db_deck(folder: Path, cells: str) -> str:
    amplitudes = p1db.STEP_SOURCE_V[:STEP + 1]
    probes = benchrun.netlist_probes(cells)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "p1db_probes.spice").write_text(probes)
    p1db.prepare(folder, probes, amplitudes)
    return schematic_conv_deck(folder, CORNER, cells, deck=(ROOT / "benches" / "p1db.sp").read_text(), bench="p1db")


def conv_deck(folder: Path, cells: str) -> str:
    text = (ROOT / "benches" / "conv.sp").read_text()
    if CONV_AR_LINE not in text:
        pytest.fail(f"benches/conv.sp has no line {CONV_AR_LINE!r}")
    text = text.replace(CONV_AR_LINE, f".param ar_src_v = {p1db.STEP_SOURCE_V[STEP]}")
    return schematic_conv_deck(folder, CORNER, cells, deck=text)


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> Path:
    base = tmp_path_factory.mktemp("p1db")
    cells = netlist.subckt(load(ROOT / "designs" / "mixer.toml"))
    decks = {"p1db": p1db_deck(base / "p1db", cells), "conv": conv_deck(base / "conv", cells)}
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        list(pool.map(lambda kv: run_ngspice(kv[1], base / kv[0], timeout_s=900), decks.items()))
    return base


def test_a_step_against_its_own_settled_run(runs: Path) -> None:
    stepped = p1db.measure(runs / "p1db", Corners(CORNER, CORNER, CORNER, 27.0))
    settled = benchpost.measure_conv(runs / "conv", CORNER)
    assert stepped[f"ar_mv_{STEP}"] == pytest.approx(settled["ar_mv"], rel=0.01)
    assert stepped[f"gc_db_{STEP}"] == pytest.approx(settled["gc_db"], abs=0.1)
    assert stepped[f"icc_ma_{STEP}"] == pytest.approx(settled["icc_ma"], rel=0.01)
    assert stepped[f"compression_db_{STEP}"] < -1.0 < stepped[f"compression_db_{STEP - 1}"]
