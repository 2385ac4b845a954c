# ------------------------------------------------------------------------------
# test_conv_bench.py
# The conv bench on the schematic in ngspice
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from scipy.special import ive

from pickmixbias.benches import benchpost
from pickmixbias.model import tones
from pickmixbias.design import load
from pickmixbias.emit import netlist

from conftest import ROOT, run_ngspice, schematic_conv_deck

pytestmark = pytest.mark.ngspice

BENCH_TRAN = "tran 0.5p 130n 126.9n 1p"
LONG_TRAN = "tran 0.5p 170n 166.9n 1p"
SHORT_TRAN = "tran 0.5p 35n 31.9n 1p"


def conv_deck(folder: Path, extra: str = "", tran: str = BENCH_TRAN) -> str:
    """The conv deck on the schematic netlist at typ, its transient set to `tran`."""
    deck = (ROOT / "benches" / "conv.sp").read_text()
    if BENCH_TRAN not in deck:
        pytest.fail(f"benches/conv.sp no longer has {BENCH_TRAN!r}")
    cells = netlist.subckt(load(ROOT / "designs" / "mixer.toml"))
    return schematic_conv_deck(folder, "typ", cells, extra, deck.replace(BENCH_TRAN, tran))


def figures(folder: Path) -> dict[str, float]:
    return benchpost.measure_conv(folder, "typ")


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> Path:
    base = tmp_path_factory.mktemp("conv")
    decks = {
        "plain": conv_deck(base / "plain"),
        "tight": conv_deck(base / "tight", extra=".option reltol=1e-4"),
        "short": conv_deck(base / "short", tran=SHORT_TRAN),
        "plain_long": conv_deck(base / "plain_long", tran=LONG_TRAN),
    }
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(lambda kv: run_ngspice(kv[1], base / kv[0], timeout_s=900), decks.items()))
    return base


def test_gmc_probe_against_the_supply_side_measurement(runs: Path) -> None:
    # 0.4 % apart at typ once the node holds the core's junctions (340 fF); 316 fF read 1.5 % under
    # only because the loop's own IF supply current, then in i(vdd), made up for the missing 24 fF.
    plain = figures(runs / "plain")
    assert plain["gmc_supply_ms"] == pytest.approx(plain["gmc_ms"], rel=0.02)
    assert 330 < plain["c_ifout_ff"] < 350


def test_a_run_cut_short_is_refused(runs: Path) -> None:
    with pytest.raises(benchpost.BenchError, match="not settled"):
        figures(runs / "short")


def test_the_bench_window_agrees_with_the_settled_run(runs: Path) -> None:
    short, long_ = figures(runs / "plain"), figures(runs / "plain_long")
    assert abs(short["vb_mv"] - long_["vb_mv"]) <= 0.5
    assert short["gmc_ms"] == pytest.approx(long_["gmc_ms"], rel=0.01)


def test_window_holds_whole_cycles() -> None:
    assert tones.samples_per_window() == 2000


def test_each_conv_figure_against_a_hand_calculation(runs: Path) -> None:
    """One point (schematic, typ) for each kind of figure conv prints, against Ohm's law on the same run."""
    cell = load(ROOT / "designs" / "mixer.toml")
    f = figures(runs / "plain")
    t, w = benchpost.read_raw(runs / "plain" / "conv.raw")
    last = slice(-tones.samples_per_window() - 1, -1)
    v_if = w["v(ifout)"][last].mean()
    r_if, r_b = cell.r_if.r_ohm("typ"), cell.loop.r_b.r_ohm("typ")
    # DC current: all the DC into ifout comes through R_IF.
    assert f["icc_ma"] == pytest.approx((1.08 - v_if) / r_if * 1e3, rel=0.02)
    # LO-on base current of core and replica against what R_B carries, less the DC block's charging
    # current. The R_B drop is read on a run at reltol 1e-4, where the charge currents' Newton error
    # falls under 0.1 uA.
    tight = figures(runs / "tight")
    _, wt = benchpost.read_raw(runs / "tight" / "conv.raw")
    n = tones.samples_per_window()
    prior, newest = slice(-2 * n - 1, -n - 1), last
    c_block_f = float(re.search(r"^\.param c_block_f = (\d+)p", (ROOT / "benches" / "conv.sp").read_text(), re.M).group(1)) * 1e-12
    drift_v_per_s = (wt["v(rfin)"][newest].mean() - wt["v(rfin)"][prior].mean()) / tones.WINDOW_S
    i_rb = (wt["v(xdut.vbias)"][newest] - wt["v(rfin)"][newest]).mean() / r_b - c_block_f * drift_v_per_s
    assert tight["ib_ua"] == pytest.approx(i_rb * 1e6, rel=0.05)
    assert f["ib_ua"] == pytest.approx(tight["ib_ua"], rel=0.02)
    # V_b shift from LO off to LO on at a held current: NF V_T ln I0(A_L / NF V_T) for an
    # exponential device (0.244 V at 27 C); the emitter resistance takes some of it.
    nf_vt = 1.018 * 0.025865
    x = 0.3 / nf_vt
    assert f["vb_shift_mv"] == pytest.approx(nf_vt * (math.log(ive(0, x)) + x) * 1e3, rel=0.15)
    # DC current over iref: the R_IF current over the design's iref.
    assert f["dc_over_iref"] == pytest.approx((1.08 - v_if) / r_if / cell.loop.iref_a, rel=0.02)
    # iref headroom: vdd less the port's level over the same window.
    assert f["iref_headroom_mv"] == pytest.approx((1.08 - w["v(iref)"][last].mean()) * 1e3, rel=1e-6)
    # Gain: gm_c times the IF port's impedance, R_IF against every capacitance at ifout.
    c_f = f["c_ifout_ff"] * 1e-15
    z_ohm = abs(1 / (1 / r_if + 2j * math.pi * tones.F_IF_HZ * c_f))
    assert f["gc_db"] == pytest.approx(20 * math.log10(f["gmc_ms"] * 1e-3 * z_ohm), abs=0.1)
    # Peak collector current: above the DC current, under the card's 3 mA x Nx.
    assert f["icc_ma"] < f["ipk_ma"] < cell.core.ic_rated_a * 1e3
