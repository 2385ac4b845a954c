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

BENCH_TRAN = "tran 0.5p 40n 36.9n 1p"
SHORT_TRAN = "tran 0.5p 10n 6.9n 1p"
OFF_V = 0.02
# The bench before its start near the settled point: the LO-off operating point at the design's
# iref, the LO ramped over 20 ns and the windows read from 126.9 ns
RAMP = (
    ("iref vdd iref dc {mixer_iref_a} pwl(0 {iref_start_a} {t_on} {mixer_iref_a})\n", "iref vdd iref {mixer_iref_a}\n"),
    ("ibstart rfin 0 pwl(0 {ib_start_a} {t_on} 0)\n", ""),
    ("blo lo 0 v = {al_src_v} * sin(2 * pi * 21e9 * time)", "blo lo 0 v = {al_src_v} * min(time / 20n, 1) * sin(2 * pi * 21e9 * time)"),
    (BENCH_TRAN, "tran 0.5p 130n 126.9n 1p"),
)


def conv_deck(folder: Path, extra: str = "", tran: str = BENCH_TRAN, offset_v: float = 0.0,
              edits: tuple[tuple[str, str], ...] = ()) -> str:
    """The conv deck on the schematic netlist at typ, its transient set to `tran`, started offset_v off the model's V_b."""
    deck = (ROOT / "benches" / "conv.sp").read_text()
    for old, new in ((BENCH_TRAN, tran), *edits):
        if old not in deck:
            pytest.fail(f"benches/conv.sp no longer has {old!r}")
        deck = deck.replace(old, new)
    cells = netlist.subckt(load(ROOT / "designs" / "mixer.toml"))
    return schematic_conv_deck(folder, "typ", cells, extra, deck, offset_v=offset_v)


def figures(folder: Path) -> dict[str, float]:
    return benchpost.measure_conv(folder, "typ")


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> Path:
    base = tmp_path_factory.mktemp("conv")
    decks = {
        "plain": conv_deck(base / "plain"),
        "tight": conv_deck(base / "tight", extra=".option reltol=1e-4"),
        "ramp": conv_deck(base / "ramp", edits=RAMP),
        "high": conv_deck(base / "high", offset_v=OFF_V),
        "low": conv_deck(base / "low", offset_v=-OFF_V),
        "short": conv_deck(base / "short", tran=SHORT_TRAN, offset_v=OFF_V),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda kv: run_ngspice(kv[1], base / kv[0], timeout_s=900), decks.items()))
    return base


def agree(started: dict[str, float], ramp: dict[str, float]) -> None:
    """Two settled runs of one circuit: V_b within the bias_settled bound, DC current and gm_c within
    the move that this bound makes in an exponential device at 27 C (1.9 % at NF V_T = 26.3 mV)."""
    limit_mv = benchpost.RESIDUAL_LIMIT_V * 1e3
    rel = math.exp(limit_mv / 26.3) - 1
    assert abs(started["vb_mv"] - ramp["vb_mv"]) <= limit_mv
    assert started["icc_ma"] == pytest.approx(ramp["icc_ma"], rel=rel)
    assert started["gmc_ms"] == pytest.approx(ramp["gmc_ms"], rel=rel)


def test_gmc_probe_against_the_supply_side_measurement(runs: Path) -> None:
    # 0.4 % apart at typ once the node holds the core's junctions (340 fF); 316 fF read 1.5 % under
    # only because the loop's own IF supply current, then in i(vdd), made up for the missing 24 fF.
    plain = figures(runs / "plain")
    assert plain["gmc_supply_ms"] == pytest.approx(plain["gmc_ms"], rel=0.02)
    assert 330 < plain["c_ifout_ff"] < 350


def test_a_run_cut_short_is_refused(runs: Path) -> None:
    with pytest.raises(benchpost.BenchError, match="not settled"):
        figures(runs / "short")


def test_the_start_agrees_with_the_lo_ramp(runs: Path) -> None:
    """The bench's start near the settled point against the LO-off operating point and a 20 ns ramp."""
    started, ramp = figures(runs / "plain"), figures(runs / "ramp")
    print(f"\nV_b {started['vb_mv']:.3f} mV started, {ramp['vb_mv']:.3f} mV ramped (model {started['vb_model_mv']:.3f} mV); "
          f"gm_c {started['gmc_ms']:.4f}, {ramp['gmc_ms']:.4f} mS")
    agree(started, ramp)
    assert started["vb_start_mv"] == started["vb_model_mv"]
    assert abs(started["vb_model_mv"] - started["vb_mv"]) < 10


@pytest.mark.parametrize("name", ["high", "low"])
def test_a_start_20_mv_off_settles_or_is_void(runs: Path, name: str) -> None:
    try:
        off = figures(runs / name)
    except benchpost.BenchError as exc:
        assert "not settled" in str(exc)
        return
    assert off["vb_start_mv"] == pytest.approx(off["vb_model_mv"] + (OFF_V if name == "high" else -OFF_V) * 1e3)
    agree(off, figures(runs / "ramp"))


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
