# ------------------------------------------------------------------------------
# test_loop_bench.py
# The loop bench on the schematic against conv runs
# ------------------------------------------------------------------------------
"""The loop bench on the schematic against second simulations.

The loop holds Q_rep's LO-on current at iref, so the step of V_b that the loop bench reads after
a 5 % step of iref must equal the difference of the settled V_b of two conv runs fed with the
two currents. Within 15 %, which a factor of 2 or a step of the wrong sense is not.

The overshoot and the envelope time constant read at the deck's 2 ps time step must stand when
the same step is run at 1 ps (design review R20): within 1 point and 10 %.
"""

from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pickmixbias.benches import benchpost
from pickmixbias.design import load
from pickmixbias.emit import netlist, views

from conftest import ROOT, ngspice_header, run_ngspice, write_start
from pickmixbias.benches import benchrun

pytestmark = pytest.mark.ngspice

STEP = 0.05
CORNER = "bcs"
DECK_TRAN = "tran 1p 160n 70n 2p"
HALF_TRAN = "tran 0.5p 160n 70n 1p"
# The deck's source is set for the extracted block's input, about 68 fF at 21 GHz; the schematic's,
# without the wiring's capacitance, is about 38 fF (A_L 308.6 mV at 1 pF with 68 fF, bcs).
DECK_C_IN = ".param c_in_f = 68f"
SCHEMATIC_C_IN = ".param c_in_f = 38f"


def deck(folder: Path, bench: str, iref_factor: float = 1.0, extra: str = "", half_step: bool = False) -> str:
    cell = load(ROOT / "designs" / "mixer.toml")
    loop = dataclasses.replace(cell.loop, iref_a=cell.loop.iref_a * iref_factor, i_dc_a=cell.loop.i_dc_a * iref_factor)
    cell = dataclasses.replace(cell, loop=loop)
    folder.mkdir(parents=True, exist_ok=True)
    cells = netlist.subckt(cell)
    (folder / "cells.spice").write_text(cells)
    (folder / f"{bench}_probes.spice").write_text(benchrun.netlist_probes(cells))
    write_start(folder, bench, cell, CORNER)
    header = "\n".join([ngspice_header(CORNER), ".param vdd=1.08", views.bench_include(cell, "designs/mixer.toml"), extra])
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    if bench == "loop":
        if DECK_C_IN not in text:
            pytest.fail(f"benches/loop.sp has no line {DECK_C_IN!r}")
        text = text.replace(DECK_C_IN, SCHEMATIC_C_IN)
    if half_step:
        if DECK_TRAN not in text:
            pytest.fail(f"benches/{bench}.sp has no line {DECK_TRAN!r} to halve")
        text = text.replace(DECK_TRAN, HALF_TRAN)
    return benchrun.compose(text, header, folder / "cells.spice")


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> Path:
    base = tmp_path_factory.mktemp("loop")
    decks = {
        "loop": deck(base / "loop", "loop", extra=".param csrc=1p"),
        "loop_half": deck(base / "loop_half", "loop", extra=".param csrc=1p", half_step=True),
        "conv": deck(base / "conv", "conv"),
        "conv_up": deck(base / "conv_up", "conv", iref_factor=1 + STEP),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda kv: run_ngspice(kv[1], base / kv[0], timeout_s=900), decks.items()))
    return base


def test_loop_step_against_two_conv_runs(runs: Path) -> None:
    step = benchpost.run_loop(runs / "loop")
    base = benchpost.measure_conv(runs / "conv", CORNER)
    up = benchpost.measure_conv(runs / "conv_up", CORNER)
    assert up["vb_mv"] > base["vb_mv"]
    assert step["step_mv"] == pytest.approx(up["vb_mv"] - base["vb_mv"], rel=0.15)


def test_loop_figures_are_in_range(runs: Path) -> None:
    f = benchpost.run_loop(runs / "loop")
    assert 0 <= f["overshoot_pct"] < 100
    assert 0 < f["tau_ns"] < 100 and 0 <= f["settle_ns"] < 70


def test_r20_the_overshoot_stands_at_half_the_time_step(runs: Path) -> None:
    deck_step = benchpost.run_loop(runs / "loop")
    half = benchpost.run_loop(runs / "loop_half")
    assert deck_step["overshoot_pct"] == pytest.approx(half["overshoot_pct"], abs=1.0)
    assert deck_step["tau_ns"] == pytest.approx(half["tau_ns"], rel=0.1)
