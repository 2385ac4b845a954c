"""The conv bench on the schematic netlist in ngspice (typ): second measurement and settling.

- gm_c from the collector-current probes against gm_c from the supply's IF current with the
  load known (architecture, section 6): within 15 %, tight enough to catch a factor of 2.
- Issue 6, case 1: the bench starts from the LO-off operating point (no precharge). A run
  precharged 20 mV above it is still moving at the bench's window and the post script refuses
  it; with the settling stretched to 60 ns, the two starts give the same V_b within 0.5 mV and
  the same gm_c within 1 %.
"""

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pickmixbias import benchpost, tones
from pickmixbias.design import load
from pickmixbias.emit import netlist

from conftest import ROOT, run_ngspice, schematic_conv_deck

pytestmark = pytest.mark.ngspice

# The follower's gate (port iref) at the LO-off operating point, typ: 0.954 V (signoff sim conv --schematic, typ).
FOLLOWER_GATE_V = 0.954


BENCH_TRAN = "tran 0.5p 33n 29.9n"
LONG_TRAN = "tran 0.5p 63n 59.9n"


def conv_deck(folder: Path, extra: str = "", tran: str = BENCH_TRAN) -> str:
    """The conv deck on the schematic netlist at typ, its transient set to `tran`."""
    deck = (ROOT / "benches" / "conv.sp").read_text()
    if BENCH_TRAN not in deck:
        pytest.fail(f"benches/conv.sp no longer has {BENCH_TRAN!r}")
    cells = netlist.subckt(load(ROOT / "designs" / "mixer.toml"))
    return schematic_conv_deck(folder, "typ", cells, extra, deck.replace(BENCH_TRAN, tran))


def figures(folder: Path) -> dict[str, float]:
    return benchpost.measure_conv(folder, "typ", "typ")


def precharge() -> str:
    """The bias network 20 mV above its LO-off operating point: vbias, rfin and the follower's gate."""
    v_b = load(ROOT / "designs" / "mixer.toml").operating.v_b_v + 0.02
    return f".ic v(xdut.vbias)={v_b} v(rfin)={v_b} v(iref)={FOLLOWER_GATE_V + 0.02}"


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> Path:
    base = tmp_path_factory.mktemp("conv")
    decks = {
        "plain": conv_deck(base / "plain"),
        "precharged": conv_deck(base / "precharged", precharge()),
        "plain_long": conv_deck(base / "plain_long", tran=LONG_TRAN),
        "precharged_long": conv_deck(base / "precharged_long", precharge(), tran=LONG_TRAN),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda kv: run_ngspice(kv[1], base / kv[0], timeout_s=900), decks.items()))
    return base


def test_gmc_probe_against_the_supply_side_measurement(runs: Path) -> None:
    plain = figures(runs / "plain")
    assert plain["gmc_supply_ms"] == pytest.approx(plain["gmc_ms"], rel=0.15)


def test_a_precharged_run_is_refused_at_the_bench_window(runs: Path) -> None:
    with pytest.raises(benchpost.BenchError, match="not settled"):
        figures(runs / "precharged")


def test_two_starts_agree_once_settled(runs: Path) -> None:
    plain, pre = figures(runs / "plain_long"), figures(runs / "precharged_long")
    assert abs(plain["vb_mv"] - pre["vb_mv"]) <= 0.5
    assert pre["gmc_ms"] == pytest.approx(plain["gmc_ms"], rel=0.01)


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
    v_bias, v_rfin = w["v(xdut.vbias)"][last].mean(), w["v(rfin)"][last].mean()
    r_if, r_b = cell.r_if.r_ohm("typ"), cell.mirror.r_b.r_ohm("typ")
    # DC current: all the DC into ifout comes through R_IF.
    assert f["icc_ma"] == pytest.approx((1.08 - v_if) / r_if * 1e3, rel=0.02)
    # LO-on base current, the R_B drop over R_B, against VBIC's own base-current probes of the core:
    # the probes read 26 % higher on this run (2026-12-22); within 35 %, which a factor of 2 is not.
    assert f["ib_ua"] == pytest.approx((v_bias - v_rfin) / r_b * 1e6, rel=1e-9)
    assert f["ib_probe_ua"] == pytest.approx(f["ib_ua"], rel=0.35)
    # V_b shift: the follower holds vbias, so the shift is about I_B R_B.
    assert f["vb_shift_mv"] == pytest.approx(f["ib_ua"] * 1e-6 * r_b * 1e3, rel=0.35)
    # Gain: gm_c times the IF port's impedance, R_IF against C_LO and the 20 fF load.
    c_f = cell.c_lo.c_farad("typ") + 20e-15
    z_ohm = abs(1 / (1 / r_if + 2j * 3.141592653589793 * tones.F_IF_HZ * c_f))
    assert f["gc_db"] == pytest.approx(20 * math.log10(f["gmc_ms"] * 1e-3 * z_ohm), abs=1.5)
    # Peak collector current: above the DC current, under the card's 3 mA x Nx.
    assert f["icc_ma"] < f["ipk_ma"] < cell.core.ic_rated_a * 1e3
