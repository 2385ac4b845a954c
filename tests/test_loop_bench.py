# ------------------------------------------------------------------------------
# test_loop_bench.py
# The loop bench on the schematic against conv runs
# ------------------------------------------------------------------------------
"""The loop bench's V_b step against a second simulation: two conv runs at iref and 1.05 iref.

The loop holds Q_rep's LO-on current at iref, so the step of V_b that the loop bench reads after
a 5 % step of iref must equal the difference of the settled V_b of two conv runs fed with the
two currents. Within 15 %, which a factor of 2 or a step of the wrong sense is not.
"""

from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pickmixbias import benchpost
from pickmixbias.design import load
from pickmixbias.emit import netlist, views

from conftest import ROOT, ngspice_header, run_ngspice
from pickmixbias import benchrun

pytestmark = pytest.mark.ngspice

STEP = 0.05


def deck(folder: Path, bench: str, iref_factor: float = 1.0, extra: str = "") -> str:
    cell = load(ROOT / "designs" / "mixer.toml")
    loop = dataclasses.replace(cell.loop, iref_a=cell.loop.iref_a * iref_factor, i_dc_a=cell.loop.i_dc_a * iref_factor)
    cell = dataclasses.replace(cell, loop=loop)
    folder.mkdir(parents=True, exist_ok=True)
    cells = netlist.subckt(cell)
    (folder / "cells.spice").write_text(cells)
    (folder / f"{bench}_probes.spice").write_text(benchrun.netlist_probes(cells))
    header = "\n".join([ngspice_header("typ"), ".param vdd=1.08", views.bench_include(cell, "designs/mixer.toml"), extra])
    return benchrun.compose((ROOT / "benches" / f"{bench}.sp").read_text(), header, folder / "cells.spice")


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> Path:
    base = tmp_path_factory.mktemp("loop")
    decks = {
        "loop": deck(base / "loop", "loop", extra=".param csrc=1p"),
        "conv": deck(base / "conv", "conv"),
        "conv_up": deck(base / "conv_up", "conv", iref_factor=1 + STEP),
    }
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(lambda kv: run_ngspice(kv[1], base / kv[0], timeout_s=900), decks.items()))
    return base


def test_loop_step_against_two_conv_runs(runs: Path) -> None:
    step = benchpost.run_loop(runs / "loop")
    base = benchpost.measure_conv(runs / "conv", "typ")
    up = benchpost.measure_conv(runs / "conv_up", "typ")
    assert up["vb_mv"] > base["vb_mv"]
    assert step["step_mv"] == pytest.approx(up["vb_mv"] - base["vb_mv"], rel=0.15)


def test_loop_figures_are_in_range(runs: Path) -> None:
    f = benchpost.run_loop(runs / "loop")
    assert 0 <= f["overshoot_pct"] < 100
    assert 0 < f["tau_ns"] < 100 and 0 <= f["settle_ns"] < 70
