# ------------------------------------------------------------------------------
# test_trade_bench.py
# The LO trade bench's peaks, loss and files
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pickmixbias.benches import peak, trade
from pickmixbias.benches.benchpost import BenchError
from pickmixbias.model import tones
from pickmixbias.sizing import trade as model_trade

from conftest import ROOT
from test_peak import RUN_NAMES, RUN_PROBES, parabola_peak

TYP = peak.Corners("typ", "typ", "typ", 27.0)
V_B = np.array([0.50, 0.52, 0.54, 0.56, 0.58])


# ------------------------------------------------------------------------------
# the DC cap and the loss
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("i_dc_ma, allowed", [
    ([1.0, 2.0, 2.9, 3.0, 3.1], 4),
    ([1.0, 2.0, 2.9, 3.0 + 1e-9, 3.1], 3),
    ([1.0, 2.0, 2.9, 2.95, 2.99], 5),
    ([1.0, 3.2, 2.9, 2.95, 2.99], 1),
])
def test_the_grid_ends_at_the_first_point_over_3_ma(i_dc_ma, allowed: int) -> None:
    assert trade.under_cap(np.array(i_dc_ma) * 1e-3) == allowed


@pytest.mark.parametrize("i_dc", [[1e-3, math.nan, 2e-3], [1e-3, math.inf, 2e-3]])
def test_a_dc_current_that_is_no_number_fails(i_dc) -> None:
    with pytest.raises(BenchError, match="not a finite number"):
        trade.under_cap(np.array(i_dc))


def test_a_side_with_under_three_points_under_the_cap_fails() -> None:
    with pytest.raises(BenchError, match="only 2 grid points carry at most 3 mA"):
        trade.side_peak(V_B, np.array([1.0, 2.0, 3.0, 2.0, 1.0]), 2)


def test_the_cap_can_put_the_peak_at_the_end() -> None:
    gain = np.array([1.0, 2.0, 3.0, 4.0, 1.0])
    assert trade.side_peak(V_B, gain, 5).at_end is False
    capped = trade.side_peak(V_B, gain, 4)
    assert (capped.v_b_v, capped.gc_db, capped.at_end, capped.allowed) == (V_B[3], 4.0, True, 4)


@pytest.mark.parametrize("high, low", [
    ([1.0, 3.0, 4.0, 2.0, 0.0], [0.0, 2.0, 3.5, 3.0, 1.0]),   # more gain at 0.3 V
    ([0.0, 2.0, 3.5, 3.0, 1.0], [1.0, 3.0, 4.0, 2.0, 0.0]),   # the same values, the sides swapped
])
def test_the_loss_is_the_high_peak_less_the_low_peak(high, low) -> None:
    high, low = np.array(high), np.array(low)
    sides = [trade.side_peak(V_B, g, 5) for g in (high, low)]
    f = trade.figures(*sides, *sides)
    by_hand = [parabola_peak(V_B[np.argmax(g) - 1:np.argmax(g) + 2], g[np.argmax(g) - 1:np.argmax(g) + 2])[1]
               for g in (high, low)]
    assert f["gc_loss_db"] == pytest.approx(by_hand[0] - by_hand[1], abs=1e-9)
    assert f["gc_peak_high_sim_db"] == pytest.approx(by_hand[0], abs=1e-9)
    assert f["gc_loss_error_db"] == 0.0
    assert math.copysign(1.0, f["gc_loss_db"]) == (1.0 if high.max() > low.max() else -1.0)


def test_the_model_error_is_its_size_either_way() -> None:
    a = trade.SidePeak(0.6, 8.0, False, 12)
    b = trade.SidePeak(0.75, 8.5, False, 12)
    c = trade.SidePeak(0.75, 7.5, False, 12)
    assert trade.figures(a, b, a, c)["gc_loss_error_db"] == pytest.approx(1.0, abs=1e-12)
    assert trade.figures(a, c, a, b)["gc_loss_error_db"] == pytest.approx(1.0, abs=1e-12)


# ------------------------------------------------------------------------------
# a made-up run folder
# ------------------------------------------------------------------------------

def write_point(folder: Path, side: str, v_b: float, gc_db: float, i_dc_a: float = 1e-3, v_b_off_v: float = 0.0,
                a_l_v: float | None = None) -> None:
    """One point's wrdata file as benches/trade.sp writes it, its last window exact."""
    a_l_v = trade.SIDES[side] if a_l_v is None else a_l_v
    n = tones.samples_per_window()
    t = 24.9e-9 + np.arange(n + 1) * tones.STEP_S
    w = 2 * math.pi * t
    v_if = peak.A_R_V * 10 ** (gc_db / 20)
    columns = (v_b + v_b_off_v + a_l_v * np.cos(w * tones.F_LO_HZ) + peak.A_R_V * np.cos(w * tones.F_RF_HZ),
               0.9 + v_if * np.cos(w * tones.F_IF_HZ), np.full(t.size, i_dc_a), np.full(t.size, 1e-5),
               np.full(t.size, 1e-6))
    np.savetxt(folder / f"trade_{side}_{v_b:.6f}.txt", np.column_stack([x for c in columns for x in (t, c)]))


def write_run(folder: Path, gains=None) -> dict[str, peak.Grid]:
    """A run folder of the trade bench at typ, G_c at each point from the model or from gains; cwd is ROOT."""
    folder.mkdir(parents=True)
    (folder / "trade_probes.spice").write_text(RUN_PROBES)
    grids = trade.prepare(folder, RUN_PROBES, TYP)
    for side, g in grids.items():
        if gains is None:
            from pickmixbias.benches.benchpost import DESIGN_FILE
            from pickmixbias.design import load

            cell = load(DESIGN_FILE)
            fit = peak.fit_of(cell, TYP)
            gc = peak.curve(fit, peak.model_load(cell, fit, TYP), g.v_b_v, trade.SIDES[side]).gc_db
        else:
            gc = gains[side]
        for v, value in zip(g.v_b_v, gc):
            write_point(folder, side, float(v), float(value))
    return grids


@pytest.fixture(scope="module")
def typ_run(tmp_path_factory: pytest.TempPathFactory) -> tuple[Path, dict[str, peak.Grid]]:
    folder = tmp_path_factory.mktemp("run") / "typ"
    with pytest.MonkeyPatch.context() as m:
        m.chdir(ROOT)
        grids = write_run(folder, {"high": 8.0 - 300 * (np.arange(12) / 11 - 0.6) ** 2,
                                   "low": 8.5 - 300 * (np.arange(12) / 11 - 0.6) ** 2})
        return folder, grids


@pytest.fixture(scope="module")
def typ_figures(typ_run) -> dict[str, float]:
    with pytest.MonkeyPatch.context() as m:
        m.chdir(ROOT)
        return trade.measure(typ_run[0], TYP)


def test_each_side_has_its_own_grid_by_the_peak_rule(typ_run) -> None:
    _, grids = typ_run
    high, low = grids["high"], grids["low"]
    for g in (high, low):
        assert g.v_b_v.size == peak.GRID_POINTS
        assert g.v_b_v[0] == pytest.approx(g.edge_v - peak.UNDER_EDGE_V, abs=1e-6)
        assert g.v_b_v[-1] == pytest.approx(min(g.cap_v, g.edge_v + peak.PAST_EDGE_V), abs=1e-6)
    # 7 dB less LO moves the model's headroom edge up by about 140 mV
    assert 0.10 < low.edge_v - high.edge_v < 0.20


def test_the_high_side_is_the_peak_bench_grid(typ_run) -> None:
    from pickmixbias.design import load

    cell = load(ROOT / "designs" / "mixer.toml")
    fit = peak.fit_of(cell, TYP, ROOT / "data" / "fits")
    high = peak.read_grid(typ_run[0], trade.table_name("high"))
    assert np.array_equal(high.v_b_v, peak.grid(fit, peak.model_load(cell, fit, TYP)).v_b_v)


def test_the_grid_file_gives_the_deck_both_amplitudes_and_grids(typ_run) -> None:
    folder, grids = typ_run
    text = (folder / trade.GRID_FILE).read_text()
    for side, a_l in trade.SIDES.items():
        assert float(re.search(rf"^set trade_al_{side} = (\S+)$", text, re.M).group(1)) == pytest.approx(a_l, abs=1e-6)
        values = [float(x) for x in re.search(rf"^set trade_{side} = \( (.*) \)$", text, re.M).group(1).split()]
        assert np.allclose(values, grids[side].v_b_v, rtol=0, atol=1e-9)
    assert trade.SIDES["low"] == pytest.approx(0.3 * 10 ** (-7 / 20), rel=1e-12)
    deck = (ROOT / "benches" / "trade.sp").read_text()
    for side in trade.SIDES:
        assert f"alter vlo sin = [ 0 $trade_al_{side} 21e9 0 0 -90 ]" in deck and f"foreach vb_point $trade_{side}" in deck
        assert f"wrdata trade_{side}_{{$vb_point}}.txt v(rfin) v(ifout) $trade_vectors" in deck
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", deck, re.M))
    assert float(params["ar_v"]) == peak.A_R_V


def test_the_run_reads_both_peaks_and_the_loss(typ_run, typ_figures) -> None:
    folder, grids = typ_run
    f = typ_figures
    peaks = {}
    for side, g in grids.items():
        gc = (8.0 if side == "high" else 8.5) - 300 * (np.arange(12) / 11 - 0.6) ** 2
        k = int(np.argmax(gc))
        peaks[side] = parabola_peak(g.v_b_v[k - 1:k + 2], gc[k - 1:k + 2])
    assert f["gc_peak_high_sim_db"] == pytest.approx(peaks["high"][1], abs=1e-6)
    assert f["gc_peak_low_sim_db"] == pytest.approx(peaks["low"][1], abs=1e-6)
    assert f["gc_loss_db"] == pytest.approx(peaks["high"][1] - peaks["low"][1], abs=1e-6)
    assert f["vb_peak_low_sim_mv"] == pytest.approx(peaks["low"][0] * 1e3, abs=1e-3)
    assert f["points_over_cap_high"] == f["points_over_cap_low"] == 0.0
    assert f["idc_peak_high_sim_ma"] == pytest.approx(1.0, rel=1e-9)


def test_the_model_side_on_the_grids_and_its_own_scan(typ_run, typ_figures) -> None:
    from pickmixbias.benches.benchpost import DESIGN_FILE
    from pickmixbias.design import load

    folder, grids = typ_run
    f = typ_figures
    cell = load(ROOT / DESIGN_FILE)
    fit = peak.fit_of(cell, TYP, ROOT / "data" / "fits")
    load_model = peak.model_load(cell, fit, TYP)
    on_grid = {side: peak.peak_of(g.v_b_v, peak.curve(fit, load_model, g.v_b_v, trade.SIDES[side]).gc_db)[1]
               for side, g in grids.items()}
    assert f["gc_loss_model_db"] == pytest.approx(on_grid["high"] - on_grid["low"], abs=1e-9)
    scanned = [model_trade.peak(fit, load_model, a_l).gc_db for a_l in (0.3, 0.3 * 10 ** (-7 / 20))]
    assert f["gc_loss_model_scan_db"] == pytest.approx(scanned[0] - scanned[1], abs=1e-6)
    assert (f["gc_peak_high_model_scan_db"], f["gc_peak_low_model_scan_db"]) == pytest.approx(scanned, abs=1e-6)


def test_a_run_at_the_model_gives_no_error(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.chdir(ROOT)
    write_run(tmp_path / "typ")
    f = trade.measure(tmp_path / "typ", TYP)
    assert f["gc_loss_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert f["peak_high_sim_at_end"] == f["peak_low_sim_at_end"] == 0.0


def test_points_over_3_ma_leave_the_peak(typ_run, tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    source, grids = typ_run
    folder = tmp_path / "typ"
    shutil.copytree(source, folder)
    g = grids["low"]
    gc = 8.5 - 300 * (np.arange(12) / 11 - 0.6) ** 2
    # the peak's two upper points over the cap: the peak moves down to the grid's new end
    k = int(np.argmax(gc))
    for j in range(k, 12):
        write_point(folder, "low", float(g.v_b_v[j]), float(gc[j]), i_dc_a=3.01e-3)
    monkeypatch.chdir(ROOT)
    f = trade.measure(folder, TYP)
    assert f["points_over_cap_low"] == 12 - k
    assert f["peak_low_sim_at_end"] == 1.0 and f["gc_peak_low_sim_db"] == pytest.approx(gc[k - 1], abs=1e-6)


@pytest.mark.parametrize("side, change, runs", [
    pytest.param("low", {"v_b_off_v": 0.09e-3}, True, id="low-vb+0.09mV"),
    pytest.param("low", {"v_b_off_v": -0.11e-3}, False, id="low-vb-0.11mV"),
    pytest.param("low", {"a_l_v": trade.SIDES["low"] * 1.009}, True, id="low-al+0.9%"),
    pytest.param("low", {"a_l_v": trade.SIDES["low"] * 1.011}, False, id="low-al+1.1%"),
    pytest.param("low", {"a_l_v": 0.3}, False, id="low-at-0.3V"),
    pytest.param("high", {"a_l_v": 0.3 * 0.989}, False, id="high-al-1.1%"),
    pytest.param("high", {"a_l_v": trade.SIDES["low"]}, False, id="high-at-low"),
])
def test_a_point_off_its_v_b_or_a_l_fails_the_run(typ_run, tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                   side: str, change: dict[str, float], runs: bool) -> None:
    source, grids = typ_run
    folder = tmp_path / "typ"
    shutil.copytree(source, folder)
    k = 4
    v = float(grids[side].v_b_v[k])
    gc = peak.point_figures(*peak.read_point(folder / f"trade_{side}_{v:.6f}.txt", RUN_NAMES))["gc_db"]
    write_point(folder, side, v, gc, **change)
    monkeypatch.chdir(ROOT)
    if runs:
        assert np.isfinite(trade.measure(folder, TYP)["gc_loss_db"])
    else:
        with pytest.raises(BenchError, match=f"the {side} point at V_b = {v * 1e3:.2f} mV ran at"):
            trade.measure(folder, TYP)


@pytest.mark.parametrize("mangle, match", [
    (lambda d: (d / trade.table_name("low")).unlink(), "grid is missing"),
    (lambda d: (d / trade.table_name("high")).write_text("0.5 0.6\nedge x\ncap 0.7\n"), "garbled grid file"),
    (lambda d: next(d.glob("trade_low_0.*.txt")).unlink(), "0 files for the grid point"),
    (lambda d: (d / "trade_high_0.123456.txt").write_text(""), "13 point files for a grid of 12"),
    (lambda d: (d / "trade_low_x.txt").write_text(""), "a point file whose name is no V_b"),
    (lambda d: next(d.glob("trade_high_0.*.txt")).write_text("0 1 x\n"), "garbled waveform file"),
    (lambda d: (d / "trade_probes.spice").write_text("* nothing\n"), "no probe vectors"),
])
def test_a_garbled_or_missing_run_file_fails(typ_run, tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                             mangle, match: str) -> None:
    folder = tmp_path / "typ"
    shutil.copytree(typ_run[0], folder)
    mangle(folder)
    monkeypatch.chdir(ROOT)
    with pytest.raises(BenchError, match=match):
        trade.measure(folder, TYP)


def test_the_bench_is_registered_and_its_deck_ends_its_analyses() -> None:
    from pickmixbias.benches import benchrun

    assert benchrun.BENCHES["trade"] is trade.run_trade and benchrun.PREPARE["trade"] is trade.prepare
    control = (ROOT / "benches" / "trade.sp").read_text().split(".control\n")[1].split(".endc")[0]
    assert control.strip().splitlines()[-1] == f"echo {benchrun.DONE_LINE}"
