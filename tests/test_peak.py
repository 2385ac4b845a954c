# ------------------------------------------------------------------------------
# test_peak.py
# The peak bench's grid and figures
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pickmixbias.benches import peak
from pickmixbias.model import tones
from pickmixbias.benches.benchpost import DESIGN_FILE, BenchError
from pickmixbias.design import load

from conftest import ROOT

V_B = np.linspace(0.50, 0.59, 10)


# ------------------------------------------------------------------------------
# picking the peaks
# ------------------------------------------------------------------------------

def parabola_peak(v: np.ndarray, g: np.ndarray) -> tuple[float, float]:
    """The vertex of the parabola through three points, by hand: Lagrange's form differentiated."""
    (x0, x1, x2), (y0, y1, y2) = v, g
    d0, d1, d2 = (x0 - x1) * (x0 - x2), (x1 - x0) * (x1 - x2), (x2 - x0) * (x2 - x1)
    a = y0 / d0 + y1 / d1 + y2 / d2
    b = -(y0 * (x1 + x2) / d0 + y1 * (x0 + x2) / d1 + y2 * (x0 + x1) / d2)
    c = y0 * x1 * x2 / d0 + y1 * x0 * x2 / d1 + y2 * x0 * x1 / d2
    x = -b / (2 * a)
    return x, a * x * x + b * x + c


@pytest.mark.parametrize("sim, model", [
    ([1.0, 3.0, 2.0, 0.0], [1.5, 2.0, 3.0, 4.0]),    # model higher, at the grid's end
    ([0.0, 2.0, 3.0, 1.0], [4.0, 3.0, 2.0, 1.5]),    # the same values in the other order
    ([1.0, 4.0, 2.0, 0.0], [0.0, 1.5, 3.0, 2.0]),    # model lower, both inside
])
def test_the_error_is_the_size_of_model_less_ngspice_at_their_peaks(sim, model) -> None:
    v_b = np.array([0.50, 0.55, 0.60, 0.65])
    sim, model = np.array(sim), np.array(model)
    f = peak.figures(v_b, sim, model, model - 10, None)
    k = int(np.argmax(sim))
    v_sim, g_sim = parabola_peak(v_b[k - 1:k + 2], sim[k - 1:k + 2])
    j = int(np.argmax(model))
    at_end = j in (0, 3)
    v_model, g_model = (v_b[j], model[j]) if at_end else parabola_peak(v_b[j - 1:j + 2], model[j - 1:j + 2])
    assert f["gc_peak_sim_db"] == pytest.approx(g_sim, abs=1e-9) and g_sim > sim.max()
    assert f["gc_peak_model_db"] == pytest.approx(g_model, abs=1e-9)
    assert f["gc_delta_db"] == pytest.approx(g_model - g_sim, abs=1e-9)
    assert f["gc_error_db"] == pytest.approx(abs(g_model - g_sim), abs=1e-9)
    assert f["vb_peak_sim_mv"] == pytest.approx(v_sim * 1e3, abs=1e-6)
    assert f["vb_peak_error_mv"] == pytest.approx(abs(v_model - v_sim) * 1e3, abs=1e-6)
    assert f["peak_sim_at_end"] == 0.0
    assert f["peak_model_at_end"] == (1.0 if at_end else 0.0)
    assert math.isnan(f["vb_edge_mv"])


def test_a_peak_between_two_equal_points_lies_midway() -> None:
    v, g, end = peak.peak_of(np.array([0.50, 0.55, 0.60, 0.65]), np.array([1.0, 3.0, 3.0, 1.0]))
    assert (v, end) == (pytest.approx(0.575, abs=1e-12), False) and g > 3.0


def test_a_peak_at_either_end_is_flagged() -> None:
    assert peak.peak_of(V_B, np.arange(10.0)) == (V_B[9], 9.0, True)
    assert peak.peak_of(V_B, -np.arange(10.0)) == (V_B[0], 0.0, True)
    v, g, end = peak.peak_of(V_B, -np.abs(np.arange(10.0) - 4))
    assert (v, g, end) == (pytest.approx(V_B[4], abs=1e-12), pytest.approx(0.0, abs=1e-12), False)


@pytest.mark.parametrize("bad", [[1.0, math.nan, 2.0], [1.0, -math.inf, 2.0], [1.0, 2.0]])
def test_a_gain_that_is_no_number_fails(bad) -> None:
    with pytest.raises(BenchError, match="not a finite number|under 3 points"):
        peak.peak_of(np.linspace(0.5, 0.6, len(bad)), np.array(bad))


def test_a_grid_that_does_not_rise_fails() -> None:
    with pytest.raises(BenchError, match="does not rise"):
        peak.peak_of(np.array([0.5, 0.6, 0.55]), np.array([1.0, 2.0, 1.5]))


# ------------------------------------------------------------------------------
# the grid
# ------------------------------------------------------------------------------

def test_the_headroom_edge_is_where_the_low_point_meets_the_base() -> None:
    v_b = np.array([0.50, 0.55, 0.60])
    # low point 0.45 V above V_b + A_L - 0.4 at 0.50 V, 0.05 V under it at 0.60 V
    low = v_b + peak.A_L_V - peak.SATURATION_MARGIN_V + np.array([0.45, 0.20, -0.05])
    c = peak.Curve(v_b, np.zeros(3), np.zeros(3), np.zeros(3), low)
    assert peak.headroom_edge_v(c) == pytest.approx(0.59, abs=1e-12)
    assert peak.headroom_edge_v(peak.Curve(v_b, np.zeros(3), np.zeros(3), np.zeros(3), low + 1)) is None


@pytest.fixture(scope="module")
def typ_grid() -> tuple[peak.Grid, peak.Curve]:
    cell = load(ROOT / "designs" / "mixer.toml")
    corners = peak.Corners("typ", "typ", "typ", 27.0)
    fit = peak.fit_of(cell, corners, ROOT / "data" / "fits")
    model = peak.model_load(cell, fit, corners)
    g = peak.grid(fit, model)
    return g, peak.curve(fit, model, g.v_b_v)


def test_the_grid_spans_the_headroom_edge(typ_grid) -> None:
    g, c = typ_grid
    assert g.v_b_v.size == peak.GRID_POINTS == 12
    assert g.edge_v is not None and g.v_b_v[0] == pytest.approx(g.edge_v - peak.UNDER_EDGE_V, abs=1e-6)
    # the edge is where the model's own curve puts it, and the model's peak lies inside the grid
    assert peak.headroom_edge_v(c) == pytest.approx(g.edge_v, abs=2e-3)
    assert peak.peak_of(g.v_b_v, c.gc_db)[2] is False
    assert g.v_b_v[-1] == pytest.approx(min(g.cap_v, g.edge_v + peak.PAST_EDGE_V), abs=1e-6)
    assert c.i_dc_a[-1] <= peak.DC_CAP_A * 1.01


def test_every_point_of_the_loop_worst_grid_at_85_c_is_solved() -> None:
    # make crossings of 2026-12-24 03:30: the point 23 mV past the edge found no periodic solution in 40
    # periods, the load's settled slow mode carried with a stale decay (design review P27)
    from pickmixbias.model import device, mixer

    cell = load(ROOT / "designs" / "mixer.toml")
    corners = peak.Corners("bcs", "wcs", "bcs", 85.0)
    fit = peak.fit_of(cell, corners, ROOT / "data" / "fits")
    model = peak.model_load(cell, fit, corners)
    g = peak.grid(fit, model)
    assert g.v_b_v[9] == pytest.approx(0.559458, abs=2e-6)
    for v in g.v_b_v:
        solution = mixer.collector_level(fit, peak.A_L_V, np.array([v]), model).solution
        assert solution.periods <= device.PERIODS_MAX // 3, f"V_b = {v * 1e3:.2f} mV"
    assert peak.headroom_edge_v(peak.curve(fit, model, g.v_b_v)) == pytest.approx(g.edge_v, abs=2e-3)


@pytest.mark.parametrize("hbt", ["typ", "bcs", "wcs"])
def test_the_periodic_solution_converges_at_every_v_b_at_85_c(hbt: str) -> None:
    # A probe of 2026-12-24 at 1 mV steps over 81 cases found the stale decay of P27 at 85 C only:
    # typ 580 mV, wcs 602 mV (A_L = 0.3 V), bcs 706 mV and wcs 734 mV (A_L = 134 mV), on the typ load
    from pickmixbias.model import device, mixer

    cell = load(ROOT / "designs" / "mixer.toml")
    corners = peak.Corners(hbt, "typ", "typ", 85.0)
    fit = peak.fit_of(cell, corners, ROOT / "data" / "fits")
    model = peak.model_load(cell, fit, corners)
    v_b = np.arange(0.40, 0.80, 0.001)
    for a_l in (0.3, 0.134):
        assert mixer.collector_level(fit, a_l, v_b, model).solution.periods <= device.PERIODS_MAX // 3


@pytest.mark.parametrize("points", [7, 13])
def test_a_grid_of_other_than_8_to_12_points_fails(points: int) -> None:
    cell = load(ROOT / "designs" / "mixer.toml")
    corners = peak.Corners("typ", "typ", "typ", 27.0)
    fit = peak.fit_of(cell, corners, ROOT / "data" / "fits")
    with pytest.raises(BenchError, match="8 to 12 points"):
        peak.grid(fit, peak.model_load(cell, fit, corners), points)


def test_a_temperature_without_a_fit_fails() -> None:
    from pickmixbias.fitter.fitfile import FitFileError

    cell = load(ROOT / "designs" / "mixer.toml")
    with pytest.raises(FitFileError, match="npn13g2_nx1x8_typ_0c.toml"):
        peak.fit_of(cell, peak.Corners("typ", "typ", "typ", 0.0), ROOT / "data" / "fits")


# ------------------------------------------------------------------------------
# the run folder
# ------------------------------------------------------------------------------

def test_the_grid_file_round_trips(tmp_path: Path) -> None:
    probes = ".save @q.xdut.xqm0.qnpn13g2[ic] @q.xdut.xqm0.qnpn13g2[ib]\n"
    corners = peak.Corners("typ", "typ", "typ", 27.0)
    import os

    here = Path.cwd()
    os.chdir(ROOT)
    try:
        g = peak.prepare(tmp_path, probes, corners)
    finally:
        os.chdir(here)
    back = peak.read_grid(tmp_path)
    assert np.allclose(back.v_b_v, g.v_b_v, rtol=0, atol=1e-6) and back.edge_v == pytest.approx(g.edge_v, abs=1e-6)
    text = (tmp_path / peak.GRID_FILE).read_text()
    assert "set peak_vectors = ( @q.xdut.xqm0.qnpn13g2[ic] @q.xdut.xqm0.qnpn13g2[ib] )" in text


@pytest.mark.parametrize("text", ["", "0.5 0.6\nedge x\ncap 0.7\n", "0.5 0.6\ncap 0.7\nedge 0.6\n", "0.5 x\nedge none\ncap 0.7\n"])
def test_a_garbled_or_missing_grid_file_fails(tmp_path: Path, text: str) -> None:
    if text:
        (tmp_path / peak.GRID_TABLE).write_text(text)
    with pytest.raises(BenchError, match="grid"):
        peak.read_grid(tmp_path)


def test_point_files_are_matched_to_the_grid(tmp_path: Path) -> None:
    v_b = np.array([0.537149, 0.54836])
    for name in ("peak_0.537149.txt", "peak_0.54836.txt", peak.GRID_TABLE):
        (tmp_path / name).write_text("")
    assert [p.name for p in peak.point_files(tmp_path, v_b)] == ["peak_0.537149.txt", "peak_0.54836.txt"]
    (tmp_path / "peak_0.559.txt").write_text("")
    with pytest.raises(BenchError, match="3 point files for a grid of 2"):
        peak.point_files(tmp_path, v_b)
    (tmp_path / "peak_0.559.txt").unlink()
    (tmp_path / "peak_0.54836.txt").unlink()
    with pytest.raises(BenchError, match="0 files for the grid point at V_b = 0.548360"):
        peak.point_files(tmp_path, v_b)


def test_a_point_needs_its_window_and_nets() -> None:
    n = tones.samples_per_window()
    t = 24e-9 + np.arange(n + 1) * tones.STEP_S
    w = 2 * math.pi * t
    probes = {"i(@q.xdut.xqm0.qnpn13g2[ic])": np.full(t.size, 1e-3), "i(@q.xdut.xqm0.qnpn13g2[ib])": np.full(t.size, 1e-6),
              "i(@q.xdut.xqr0.qnpn13g2[ib])": np.full(t.size, 1e-7)}
    cols = {"v(rfin)": 0.55 + 0.3 * np.cos(w * tones.F_LO_HZ) + 2e-3 * np.cos(w * tones.F_RF_HZ),
            "v(ifout)": 0.9 + 4e-3 * np.cos(w * tones.F_IF_HZ), **probes}
    f = peak.point_figures(t, cols)
    assert f["gc_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-9)
    assert f["a_l_v"] == pytest.approx(0.3, rel=1e-9) and f["v_b_v"] == pytest.approx(0.55, rel=1e-9)
    assert f["i_dc_a"] == pytest.approx(1e-3, rel=1e-12)
    with pytest.raises(BenchError, match="last 2001 samples"):
        peak.point_figures(t[1:], {k: v[1:] for k, v in cols.items()})
    with pytest.raises(BenchError, match="v\\(ifout\\) missing"):
        peak.point_figures(t, {k: v for k, v in cols.items() if k != "v(ifout)"})


# ------------------------------------------------------------------------------
# a synthetic run
# ------------------------------------------------------------------------------

RUN_PROBES = ".save @q.xdut.xqm0.qnpn13g2[ic] @q.xdut.xqm0.qnpn13g2[ib] @q.xdut.xqr0.qnpn13g2[ib]\n"
RUN_NAMES = ("v(rfin)", "v(ifout)", "i(@q.xdut.xqm0.qnpn13g2[ic])", "i(@q.xdut.xqm0.qnpn13g2[ib])",
             "i(@q.xdut.xqr0.qnpn13g2[ib])")
BARE_NETLIST = ".subckt mixer rfin ifout iref vdd vss\n.ends mixer\n"


def write_point(folder: Path, v_b: float, gc_db: float, v_b_off_v: float = 0.0, a_l_v: float = peak.A_L_V,
                a_r_v: float = peak.A_R_V) -> None:
    """One grid point's wrdata file as benches/peak.sp writes it, its last window exact."""
    n = tones.samples_per_window()
    t = 24.9e-9 + np.arange(n + 1) * tones.STEP_S
    w = 2 * math.pi * t
    v_if = a_r_v * 10 ** (gc_db / 20)
    columns = (v_b + v_b_off_v + a_l_v * np.cos(w * tones.F_LO_HZ) + a_r_v * np.cos(w * tones.F_RF_HZ),
               0.9 + v_if * np.cos(w * tones.F_IF_HZ), np.full(t.size, 1e-3), np.full(t.size, 1e-5),
               np.full(t.size, 1e-6))
    np.savetxt(folder / f"peak_{v_b:.6f}.txt", np.column_stack([x for c in columns for x in (t, c)]))


def write_run(folder: Path, corners: peak.Corners) -> peak.Grid:
    """A run folder of the peak bench at the corners, G_c at each point from the model; cwd is ROOT."""
    folder.mkdir(parents=True)
    (folder / "peak_probes.spice").write_text(RUN_PROBES)
    (folder / "header.spice").write_text(
        f".lib /k/cornerHBT.lib hbt_{corners.hbt}\n.lib /k/cornerRES.lib res_{corners.res}\n"
        f".lib /k/cornerCAP.lib cap_{corners.cap}\n.temp {corners.temp_c:g}\n")
    g = peak.prepare(folder, RUN_PROBES, corners)
    cell = load(DESIGN_FILE)
    fit = peak.fit_of(cell, corners)
    c = peak.curve(fit, peak.model_load(cell, fit, corners), g.v_b_v)
    for v, gc in zip(g.v_b_v, c.gc_db):
        write_point(folder, float(v), float(gc))
    return g


@pytest.fixture(scope="module")
def typ_run(tmp_path_factory: pytest.TempPathFactory) -> tuple[Path, peak.Grid]:
    folder = tmp_path_factory.mktemp("run") / "typ"
    here = Path.cwd()
    os.chdir(ROOT)
    try:
        return folder, write_run(folder, peak.Corners("typ", "typ", "typ", 27.0))
    finally:
        os.chdir(here)


# ------------------------------------------------------------------------------
# the run's check of each point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, runs", [
    pytest.param({"v_b_off_v": 0.09e-3}, True, id="vb+0.09mV"),
    pytest.param({"v_b_off_v": -0.09e-3}, True, id="vb-0.09mV"),
    pytest.param({"v_b_off_v": 0.11e-3}, False, id="vb+0.11mV"),
    pytest.param({"v_b_off_v": -0.11e-3}, False, id="vb-0.11mV"),
    pytest.param({"a_l_v": 0.3 * 1.009}, True, id="al+0.9%"),
    pytest.param({"a_l_v": 0.3 * 0.991}, True, id="al-0.9%"),
    pytest.param({"a_l_v": 0.3 * 1.011}, False, id="al+1.1%"),
    pytest.param({"a_l_v": 0.3 * 0.989}, False, id="al-1.1%"),
])
def test_a_point_off_its_v_b_or_a_l_fails_the_run(typ_run, tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                   change: dict[str, float], runs: bool) -> None:
    source, g = typ_run
    folder = tmp_path / "typ"
    shutil.copytree(source, folder)
    k = 3
    gc = peak.point_figures(*peak.read_point(peak.point_files(folder, g.v_b_v)[k], RUN_NAMES))["gc_db"]
    write_point(folder, float(g.v_b_v[k]), gc, **change)
    monkeypatch.chdir(ROOT)
    corners = peak.Corners("typ", "typ", "typ", 27.0)
    if runs:
        assert np.isfinite(peak.measure(folder, corners, BARE_NETLIST)["gc_error_db"])
    else:
        with pytest.raises(BenchError, match=f"the point at V_b = {g.v_b_v[k] * 1e3:.2f} mV ran at"):
            peak.measure(folder, corners, BARE_NETLIST)


def test_the_deck_drives_the_amplitudes_of_the_model_side() -> None:
    deck = (ROOT / "benches" / "peak.sp").read_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", deck, re.M))
    assert float(params["al_v"]) == peak.A_L_V
    assert float(params["ar_v"]) == peak.A_R_V


def test_the_run_needs_its_corners(monkeypatch: pytest.MonkeyPatch) -> None:
    for name in ("SIGNOFF_HBT", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, "typ" if name != "SIGNOFF_TEMP" else "27")
    assert peak.run_corners() == peak.Corners("typ", "typ", "typ", 27.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(BenchError, match="not a temperature"):
        peak.run_corners()
    monkeypatch.delenv("SIGNOFF_CAP")
    with pytest.raises(BenchError, match="SIGNOFF_CAP"):
        peak.run_corners()


def test_the_model_side_against_pickmixbias_model(typ_grid, capsys: pytest.CaptureFixture[str]) -> None:
    import re

    from pickmixbias.cli import main

    g, c = typ_grid
    k = 6
    fit = ROOT / "data" / "fits" / "npn13g2_nx1x8_typ_27c.toml"
    assert main(["model", str(fit), "--vb", f"{g.v_b_v[k]:.6f}", "--al", "0.3",
                 "--design", str(ROOT / "designs" / "mixer.toml"), "--corner", "typ"]) == 0
    gc = float(re.search(r"^gc_refined_db = (\S+)$", capsys.readouterr().out, re.M).group(1))
    # the command takes the card's collector-base junction, the bench the fit's: a few fF
    assert gc == pytest.approx(c.gc_db[k], abs=0.1)


def test_the_header_names_the_run_corners() -> None:
    text = (".lib /k/cornerRES.lib res_wcs\n.lib /k/cornerCAP.lib cap_bcs\n.lib /k/cornerHBT.lib hbt_bcs\n"
            ".lib /k/cornerMOSlv.lib mos_tt\n.temp -40.0\n")
    assert peak.header_corners(text) == peak.Corners("bcs", "wcs", "bcs", -40.0)
    with pytest.raises(BenchError, match="names no HBT, RES and CAP"):
        peak.header_corners(text.replace(".lib /k/cornerCAP.lib cap_bcs\n", ""))
    with pytest.raises(BenchError, match="one .temp"):
        peak.header_corners(text + ".temp 27\n")


def test_the_figure_without_runs_fails(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert peak.main([str(tmp_path), "--out", str(tmp_path / "f.svg"), "--run", "none"]) == 1
    assert "no peak runs" in capsys.readouterr().err
    assert not (tmp_path / "f.svg").exists()


def test_the_y_label_sits_on_the_first_panel_only(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    import xml.etree.ElementTree as ET

    monkeypatch.chdir(ROOT)
    spec = tmp_path / "spec"
    write_run(spec / "peak" / "typ", peak.Corners("typ", "typ", "typ", 27.0))
    write_run(spec / "peak" / "wcs", peak.Corners("wcs", "wcs", "wcs", 27.0))
    out = peak.figure(spec, tmp_path / "peak.svg", "made by the test")

    svg = "{http://www.w3.org/2000/svg}"
    root = ET.parse(out).getroot()
    label = "G_c (dB), A_L = 0.3 V"
    texts = {f"axes_{k}": [t.text for t in root.find(f".//{svg}g[@id='axes_{k}']").iter(f"{svg}text")] for k in (1, 2)}
    assert "typ, 27 C" in texts["axes_1"] and "wcs, 27 C" in texts["axes_2"]
    assert label in texts["axes_1"] and label not in texts["axes_2"]
    assert [t.text for t in root.iter(f"{svg}text")].count(label) == 1
