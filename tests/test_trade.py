# ------------------------------------------------------------------------------
# test_trade.py
# The (A_L, V_b) map and the LO trade
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from pickmixbias.design import load
from pickmixbias.fitter import fitfile
from pickmixbias.model import mixer
from pickmixbias.sizing import trade

from conftest import ROOT

FIT = ROOT / "data" / "fits" / "npn13g2_nx1x8_typ_27c.toml"


def made_up(gmc_rows: list[list[float]], inside: list[list[bool]] | None = None) -> trade.Map:
    g = np.array(gmc_rows, dtype=float)
    mask = np.ones(g.shape, dtype=bool) if inside is None else np.array(inside)
    return trade.Map(np.linspace(0.2, 0.3, g.shape[0]), np.linspace(0.50, 0.50 + 0.01 * (g.shape[1] - 1), g.shape[1]),
                     mask, np.where(mask, 20 * np.log10(g), np.nan), np.where(mask, g, np.nan), np.where(mask, g / 30, np.nan))


# ------------------------------------------------------------------------------
# the map's target curve
# ------------------------------------------------------------------------------

def test_the_target_curve_is_the_first_upward_crossing_of_each_row() -> None:
    m = made_up([[2e-3, 6e-3, 12e-3, 8e-3, 14e-3],      # crosses up between 0.51 and 0.52 V, then again later
                 [12e-3, 14e-3, 16e-3, 18e-3, 20e-3],   # over the target from the start: no upward crossing
                 [8e-3, 9e-3, 9.5e-3, 9.9e-3, 9.99e-3]])  # never reaches it
    v = m.target_v_b(10e-3)
    assert v[0] == pytest.approx(0.51 + 0.01 * 4 / 6, abs=1e-12)
    assert math.isnan(v[1]) and math.isnan(v[2])


def test_points_outside_the_ranges_take_no_part_in_the_curve() -> None:
    m = made_up([[2e-3, 30e-3, 6e-3, 12e-3]], inside=[[True, False, True, True]])
    assert m.target_v_b(10e-3)[0] == pytest.approx(0.52 + 0.01 * 4 / 6, abs=1e-12)


@pytest.mark.parametrize("target", [0.0, -1e-3, math.nan, math.inf])
def test_a_target_that_is_no_gm_c_fails(target: float) -> None:
    with pytest.raises(trade.TradeError, match="finite and > 0"):
        made_up([[2e-3, 12e-3]]).target_v_b(target)


# ------------------------------------------------------------------------------
# the map file
# ------------------------------------------------------------------------------

def test_the_map_file_round_trips(tmp_path: Path) -> None:
    m = made_up([[2e-3, 6e-3, 12e-3], [3e-3, 7e-3, 13e-3]], inside=[[True, True, False], [True, True, True]])
    path = trade.write_csv(m, tmp_path / "map.csv", "a test")
    assert path.read_text().startswith("# Written by a test\n")
    back = trade.read_csv(path)
    assert np.array_equal(back.inside, m.inside)
    for name in ("a_l_v", "v_b_v", "gmc_s", "idc_a", "gc_db"):
        np.testing.assert_allclose(getattr(back, name), getattr(m, name), rtol=1e-5, equal_nan=True)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [lines[0], lines[1].replace("gmc_s", "gm_s")] + lines[2:], "columns"),
    (lambda lines: lines[:2] + [lines[2].replace("0.2,", "x,", 1)] + lines[3:], "no number"),
    (lambda lines: lines[:-1], "do not fill a grid"),
    (lambda lines: lines[:2] + [lines[2] + ",1"] + lines[3:], "values"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0] + ",nan"] + lines[3:], "no finite figure"),
])
def test_a_garbled_map_file_fails(tmp_path: Path, change, message: str) -> None:
    path = trade.write_csv(made_up([[2e-3, 6e-3], [3e-3, 7e-3]]), tmp_path / "map.csv", "a test")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(trade.TradeError, match=message):
        trade.read_csv(path)


def test_a_missing_map_file_fails(tmp_path: Path) -> None:
    with pytest.raises(trade.TradeError, match="no map file"):
        trade.read_csv(tmp_path / "none.csv")


# ------------------------------------------------------------------------------
# the model's map and peak
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typ():
    params = fitfile.load(FIT)
    return params, mixer.IfLoad.of_cell(load(ROOT / "designs" / "mixer.toml"), "typ", fit=params)


def test_the_map_holds_the_model_and_blanks_what_is_outside(typ) -> None:
    params, if_load = typ
    v_b = np.append(np.arange(0.50, 0.595, 0.01), 0.68)
    m = trade.solve_map(params, if_load, np.array([0.2, 0.3]), v_b)
    # 0.3 V on 0.68 V passes the card's 0.96 V of V_BE
    assert m.inside[0].all() and m.inside[1, :-1].all() and not m.inside[1, -1]
    p = mixer.predict(params, 0.3, np.array([0.55]), if_load)
    assert m.gc_db[1, 5] == pytest.approx(float(p.refined.gc_db[0]), abs=1e-3)
    assert math.isnan(m.gmc_s[1, -1])
    # the curve's V_b carries the target within the grid's linear reading
    v = m.target_v_b(10e-3)[1]
    gmc, _ = mixer.refined(params, 0.3, np.array([v]), load=if_load)
    assert float(gmc[0]) == pytest.approx(10e-3, rel=0.05)


def test_the_peak_is_a_peak_of_the_model(typ) -> None:
    params, if_load = typ
    found = trade.peak(params, if_load, 0.3)
    around = mixer.predict(params, 0.3, np.array([found.v_b_v - 5e-3, found.v_b_v, found.v_b_v + 5e-3]), if_load)
    gc = np.asarray(around.refined.gc_db)
    assert gc[1] == pytest.approx(found.gc_db, abs=0.02)
    assert gc[0] < gc[1] and gc[2] < gc[1] and not found.at_cap


def test_a_dc_cap_under_the_peak_binds(typ) -> None:
    params, if_load = typ
    found = trade.peak(params, if_load, 0.3, cap_a=1e-3)
    assert found.at_cap and found.idc_a <= 1e-3 and found.idc_a == pytest.approx(1e-3, rel=0.02)


@pytest.mark.parametrize("a_l", [0.0, -0.1, math.nan])
def test_a_drive_that_is_no_amplitude_fails(typ, a_l: float) -> None:
    params, if_load = typ
    with pytest.raises(trade.TradeError, match="finite and > 0"):
        trade.peak(params, if_load, a_l)


def test_the_loss_is_high_less_low_and_the_worst_is_the_largest() -> None:
    high = trade.Peak(0.3, 0.6, 8.0, 2e-3, False)
    rows = [trade.TradeRow("a", high, trade.Peak(0.134, 0.75, 8.5, 2e-3, False)),
            trade.TradeRow("b", high, trade.Peak(0.134, 0.75, 7.2, 2e-3, True))]
    assert [r.loss_db for r in rows] == [pytest.approx(-0.5), pytest.approx(0.8)]
    assert trade.worst(rows).key == "b" and trade.worst(rows[::-1]).key == "b"
    assert "(cap)" in trade.table(rows).splitlines()[-1] and "(cap)" not in trade.table(rows).splitlines()[-2]
    with pytest.raises(trade.TradeError, match="no fits"):
        trade.worst([])
