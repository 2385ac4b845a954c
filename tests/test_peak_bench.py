# ------------------------------------------------------------------------------
# test_peak_bench.py
# The peak bench on the schematic against second simulations
# ------------------------------------------------------------------------------
"""One grid point of the peak bench (typ, 27 C, schematic) against a conv-style run at the same
forced V_b: the conv deck with its DC block replaced by the forced V_b, read by conv's own post
script over its three windows. Within 0.2 dB, which a factor of 2 (6 dB) or a wrong tone is not."""

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from pickmixbias.benches import benchpost, benchrun, peak
from pickmixbias.design import load
from pickmixbias.emit import netlist, views

from conftest import ROOT, ngspice_header, run_ngspice, write_start

pytestmark = pytest.mark.ngspice

CORNERS = peak.Corners("typ", "typ", "typ", 27.0)
COMPLIANT_IREF = "biref vdd iref i = {mixer_iref_a} * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))"


def cells_and_header(folder: Path, bench: str) -> tuple[Path, str]:
    cell = load(ROOT / "designs" / "mixer.toml")
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.subckt(cell)
    (folder / "cells.spice").write_text(text)
    (folder / f"{bench}_probes.spice").write_text(benchrun.netlist_probes(text))
    header = "\n".join([ngspice_header("typ"), ".param vdd=1.08", views.bench_include(cell, "designs/mixer.toml")])
    return folder / "cells.spice", header


@pytest.fixture(scope="module")
def point(tmp_path_factory: pytest.TempPathFactory) -> tuple[float, Path, Path]:
    base = tmp_path_factory.mktemp("peak")
    cell = load(ROOT / "designs" / "mixer.toml")
    fit = peak.fit_of(cell, CORNERS, ROOT / "data" / "fits")
    v_b = float(peak.grid(fit, peak.model_load(cell, fit, CORNERS)).v_b_v[6])

    # the peak deck with a grid of this one point
    cells, header = cells_and_header(base / "peak", "peak")
    probes = (base / "peak" / "peak_probes.spice").read_text()
    (base / "peak" / peak.GRID_FILE).write_text(
        f".control\nset peak_grid = ( {v_b:.6f} )\nset peak_vectors = ( {' '.join(peak.vector_names(probes))} )\n.endc\n")
    peak_deck = benchrun.compose((ROOT / "benches" / "peak.sp").read_text(), header, cells)

    # conv with V_b forced in place of its DC block, the LO at 0.3 V and iref with compliance
    cells, header = cells_and_header(base / "conv", "conv")
    conv = (ROOT / "benches" / "conv.sp").read_text()
    for old, new in (("cblock src rfin {c_block_f}", f"vforce rfin src dc {v_b:.6f}"),
                     (".param al_src_v = 0.305", ".param al_src_v = 0.3"),
                     ("iref vdd iref dc {mixer_iref_a} pwl(0 {iref_start_a} {t_on} {mixer_iref_a})", COMPLIANT_IREF)):
        if old not in conv:
            pytest.fail(f"benches/conv.sp has no line {old!r}")
        conv = conv.replace(old, new)
    write_start(base / "conv", "conv", cell, "typ")
    conv_deck = benchrun.compose(conv, header, cells)

    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda kv: run_ngspice(kv[1], base / kv[0], timeout_s=900),
                      (("peak", peak_deck), ("conv", conv_deck))))
    return v_b, base / "peak", base / "conv"


def test_a_grid_point_against_a_conv_style_run(point) -> None:
    v_b, peak_dir, conv_dir = point
    names = ("v(rfin)", "v(ifout)") + tuple(f"i({p})" for p in peak.vector_names((peak_dir / "peak_probes.spice").read_text()))
    (path,) = peak.point_files(peak_dir, np.array([v_b]))
    at_point = peak.point_figures(*peak.read_point(path, names))
    conv = benchpost.measure_conv(conv_dir, "typ")
    print(f"\nV_b {v_b * 1e3:.2f} mV: G_c {at_point['gc_db']:.3f} dB (peak point), {conv['gc_db']:.3f} dB (conv); "
          f"DC {at_point['i_dc_a'] * 1e3:.4f} mA, {conv['icc_ma']:.4f} mA")
    assert at_point["v_b_v"] == pytest.approx(v_b, abs=1e-5)
    assert conv["vb_mv"] == pytest.approx(v_b * 1e3, abs=0.01)
    assert at_point["gc_db"] == pytest.approx(conv["gc_db"], abs=0.2)
    assert at_point["i_dc_a"] * 1e3 == pytest.approx(conv["icc_ma"], rel=0.01)
