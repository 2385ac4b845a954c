# ------------------------------------------------------------------------------
# test_trade_ngspice.py
# The trade deck on the schematic against peak bench runs
# ------------------------------------------------------------------------------
"""The trade deck (typ, 27 C, schematic) on three points of each grid around the model's peak,
against the peak deck run on the same points with its LO started at the trough as the trade deck's,
once at A_L = 0.3 V and once at 7 dB less. Each peak and the loss must agree within 0.005 dB, where a
loss of the wrong sense is off by 0.07 dB; an LO amplitude that the deck does not change between its
sides, or swapped sides or files, fail on the points' A_L and V_b. The peak deck as it is, its LO
starting at zero, gives the 0.3 V side within 0.05 dB: the start moves G_c after 26 ns by about 0.01 dB."""

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from pickmixbias.benches import benchrun, peak, trade
from pickmixbias.design import load

from conftest import ROOT, run_ngspice
from test_peak_bench import cells_and_header

pytestmark = pytest.mark.ngspice

TYP = peak.Corners("typ", "typ", "typ", 27.0)


def three_points(side: str) -> np.ndarray:
    """The model's highest grid point of a side and its two neighbours."""
    cell = load(ROOT / "designs" / "mixer.toml")
    fit = peak.fit_of(cell, TYP, ROOT / "data" / "fits")
    load_model = peak.model_load(cell, fit, TYP)
    g = peak.grid(fit, load_model, a_l_v=trade.SIDES[side])
    k = int(np.argmax(peak.curve(fit, load_model, g.v_b_v, trade.SIDES[side]).gc_db))
    return g.v_b_v[k - 1:k + 2]


def deck(folder: Path, bench: str, text: str) -> str:
    cells, header = cells_and_header(folder, bench)
    return benchrun.compose(text, header, cells)


def values(v_b_v: np.ndarray) -> str:
    return " ".join(f"{v:.6f}" for v in v_b_v)


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> tuple[Path, dict[str, np.ndarray]]:
    base = tmp_path_factory.mktemp("trade")
    points = {side: three_points(side) for side in trade.SIDES}
    decks = {}

    # the trade deck on both sides' three points
    decks["trade"] = deck(base / "trade", "trade", (ROOT / "benches" / "trade.sp").read_text())
    vectors = " ".join(peak.vector_names((base / "trade" / "trade_probes.spice").read_text()))
    (base / "trade" / trade.GRID_FILE).write_text(".control\n" + "".join(
        f"set trade_al_{side} = {a_l:.6f}\nset trade_{side} = ( {values(points[side])} )\n"
        for side, a_l in trade.SIDES.items()) + f"set trade_vectors = ( {vectors} )\n.endc\n")

    # the peak deck at each amplitude on the same points, its LO from the trough, and as it is at 0.3 V
    text = (ROOT / "benches" / "peak.sp").read_text()
    for line in (".param al_v = 0.3\n", "vlo nlo nb sin(0 {al_v} 21e9)\n"):
        if line not in text:
            pytest.fail(f"benches/peak.sp has no line {line.strip()!r}")
    trough = text.replace("vlo nlo nb sin(0 {al_v} 21e9)\n", "vlo nlo nb sin(0 {al_v} 21e9 0 0 -90)\n")
    runs = {"peak_high": (trough, "high"), "peak_low": (trough, "low"), "peak_as_is": (text, "high")}
    for name, (source, side) in runs.items():
        folder = base / name
        decks[name] = deck(folder, "peak", source.replace(".param al_v = 0.3\n", f".param al_v = {trade.SIDES[side]:.6f}\n"))
        (folder / peak.GRID_FILE).write_text(
            f".control\nset peak_grid = ( {values(points[side])} )\nset peak_vectors = ( {vectors} )\n.endc\n")

    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda kv: run_ngspice(kv[1], base / kv[0], timeout_s=900), decks.items()))
    return base, points


def peak_run(folder: Path, v_b_v: np.ndarray, a_l_v: float) -> float:
    names = ("v(rfin)", "v(ifout)") + tuple(f"i({p})" for p in peak.vector_names((folder / "peak_probes.spice").read_text()))
    figures = [peak.point_figures(*peak.read_point(path, names)) for path in peak.point_files(folder, v_b_v)]
    assert all(abs(f["a_l_v"] / a_l_v - 1) < 0.01 for f in figures)
    return peak.peak_of(v_b_v, np.array([f["gc_db"] for f in figures]))[1]


def test_each_side_and_the_loss_against_peak_runs(runs) -> None:
    base, points = runs
    names = ("v(rfin)", "v(ifout)") + tuple(f"i({p})" for p in peak.vector_names((base / "trade" / "trade_probes.spice").read_text()))
    found = {}
    for side, a_l in trade.SIDES.items():
        (base / "trade" / trade.table_name(side)).write_text(peak.grid_table(peak.Grid(points[side], None, 1.0)))
        g, read = trade.read_side(base / "trade", side, names)
        at_trade = trade.side_peak(g.v_b_v, np.array([p["gc_db"] for p in read]), 3).gc_db
        at_peak = peak_run(base / f"peak_{side}", points[side], a_l)
        print(f"\n{side}: peak G_c {at_trade:.4f} dB (trade deck), {at_peak:.4f} dB (peak deck)")
        assert at_trade == pytest.approx(at_peak, abs=0.005)
        found[side] = (at_trade, at_peak)
    loss_trade = found["high"][0] - found["low"][0]
    loss_peak = found["high"][1] - found["low"][1]
    assert loss_trade == pytest.approx(loss_peak, abs=0.005)
    as_is = peak_run(base / "peak_as_is", points["high"], trade.SIDES["high"])
    print(f"0.3 V side: {found['high'][0]:.4f} dB (trade deck), {as_is:.4f} dB (peak deck as it is)")
    assert found["high"][0] == pytest.approx(as_is, abs=0.05)
