# ------------------------------------------------------------------------------
# test_size.py
# Sizing of the block from the model
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pickmixbias.fitter import fitfile
from pickmixbias.model import mixer
from pickmixbias.model import linearity
from pickmixbias.sizing import size
from pickmixbias.design import load

from conftest import ROOT

FIXTURE = ROOT / "tests" / "cases" / "model_fixture.toml"
DESIGN = ROOT / "designs" / "mixer.toml"


def fixture_fit(corner: str = "typ", temp_c: float = 27.0, nf: float = 1.02, units: int = 8) -> size.FitCase:
    """The model fixture as a fit of an eight-unit core; a larger NF needs more DC current for a gm_c."""
    params = fitfile.load(FIXTURE)
    gp = dataclasses.replace(params.gp, nf=nf, nr=nf)
    params = dataclasses.replace(params, gp=gp, device={"nx": 1.0, "units": float(units)})
    return size.FitCase(corner, temp_c, params, f"fixture, NF {nf:g}")


def inputs(**changes) -> size.Inputs:
    cell = load(DESIGN)
    kept = {
        "replica": {"nx": 1, "units": 1},
        "r_z": dataclasses.asdict(cell.loop.r_z),
        "c_int": {"w_m": cell.loop.c_int.w_m, "l_m": cell.loop.c_int.l_m, "count": cell.loop.c_int_count},
        **{name: {"w_m": m.w_m, "l_m": m.l_m, "fingers": m.fingers}
           for name, m in (("m_in", cell.loop.m_in), ("m_diode", cell.loop.m_diode), ("m_up", cell.loop.m_up),
                           ("m_down", cell.loop.m_down))},
        "r_b": dataclasses.asdict(cell.loop.r_b),
        "r_if": dataclasses.asdict(cell.r_if),
        "c_lo": dataclasses.asdict(cell.c_lo),
    }
    base = size.Inputs(
        a_l_v=0.3, gmc_s=10e-3, margin_typ=0.15, margin_worst=0.05, supply_v=1.08, idc_design_max_a=2.5e-3,
        ip1db_v=25e-3,
        yield_z=2.33, yield_sigma_rel=0.08, yield_source="test", core_nx=1, units_min=8, kept=kept,
        excess_db={size.fit_key(c, t): 0.0 for c in size.CORNERS for t in size.TEMPS_C}, excess_source="test",
        wiring_db=0.0, wiring_source="test",
    )
    return dataclasses.replace(base, **changes)


def run(fits: list[size.FitCase], **changes) -> size.Sizing:
    i = inputs(**changes)
    return size.size(i, fits)


# ------------------------------------------------------------------------------
# targets
# ------------------------------------------------------------------------------

def test_targets_in_the_bench_and_the_model() -> None:
    i = inputs(excess_db={**inputs().excess_db, "wcs_85c": 0.5}, wiring_db=0.2)
    assert i.target_bench_s("wcs", 85.0) == pytest.approx(10.5e-3, rel=1e-12)
    assert i.target_model_s("wcs", 85.0) == pytest.approx(10.5e-3 * 10 ** (0.7 / 20), rel=1e-12)
    # typ and 27 C: the largest of the worst-corner margin, the typ margin and the yield margin
    assert i.target_bench_s("typ", 27.0) == pytest.approx(10e-3 / (1 - 2.33 * 0.08), rel=1e-12)
    assert inputs(yield_sigma_rel=0.01).target_bench_s("typ", 27.0) == pytest.approx(11.5e-3, rel=1e-12)
    assert i.target_bench_s("typ", 85.0) == pytest.approx(10.5e-3, rel=1e-12)


def test_fit_keys() -> None:
    assert [size.fit_key("typ", t) for t in size.TEMPS_C] == ["typ_m40c", "typ_27c", "typ_85c"]


# ------------------------------------------------------------------------------
# the largest DC current sets the design, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_fit_that_needs_most_dc_current_sets_the_design(order: tuple[int, int]) -> None:
    fits = [fixture_fit("bcs", nf=1.02), fixture_fit("wcs", nf=1.10)]
    fits = [fits[k] for k in order]
    s = run(fits)
    needs = {r.corner: r.idc_target_a for r in s.rows}
    assert needs["bcs"] != pytest.approx(needs["wcs"], rel=1e-3)
    assert s.i_dc_a == pytest.approx(max(needs.values()), rel=1e-12)
    assert s.binding.corner == max(needs, key=needs.get)
    assert [r.binding for r in s.rows].count(True) == 1
    assert s.iref_a == pytest.approx(s.i_dc_a / 8, rel=1e-12)


def test_the_v_b_invariant_holds_at_every_fit() -> None:
    fits = [fixture_fit("bcs", nf=1.02), fixture_fit("wcs", nf=1.06)]
    s = run(fits)
    loads = size.block_loads(inputs(), 8)
    for f, r in zip(fits, s.rows):
        gmc, idc = mixer.refined(f.params, 0.3, np.array([r.v_b_settled_v, r.v_b_target_v]), load=loads(f))
        # one finer scan and a straight line: well under 1e-5
        assert idc[0] == pytest.approx(s.i_dc_a, rel=1e-5)
        assert gmc[1] == pytest.approx(r.target_model_s, rel=1e-5)
        # the figures at the settled V_b, taken as the scans are, on the IF load
        assert r.gmc_refined_s >= r.target_model_s * (1 - 1e-5)


# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

def test_a_target_just_past_reach_names_the_fit_and_its_best() -> None:
    fit = fixture_fit("wcs", nf=1.10)
    best = float(np.max(size.scan(fit.params, 0.3, load=size.block_loads(inputs(supply_v=3.0), 8)(fit)).gmc_s))
    # near 3 mA R_IF leaves the collector no room for the IF swing; a 3 V supply gives it room
    run([fit], gmc_s=best / 1.05 * 0.999, idc_design_max_a=3e-3, supply_v=3.0)
    with pytest.raises(size.SizeError, match=r"fit wcs_27c .* out of reach .* the largest is"):
        run([fixture_fit("bcs"), fit], gmc_s=best / 1.05 * 1.001, idc_design_max_a=3e-3, supply_v=3.0)


@pytest.mark.parametrize("limit_ma, fails", [(0.6, False), (0.4, True)])
def test_dc_current_over_the_design_target_fails(limit_ma: float, fails: bool) -> None:
    fits = [fixture_fit("wcs")]
    need = run(fits).i_dc_a
    assert 0.4e-3 < need < 0.6e-3
    if fails:
        with pytest.raises(size.SizeError, match="over the design target"):
            run(fits, idc_design_max_a=limit_ma * 1e-3)
    else:
        run(fits, idc_design_max_a=limit_ma * 1e-3)


@pytest.mark.parametrize("factor, fails", [(0.99, False), (1.01, True)])
def test_an_ip1db_target_just_past_the_model_fails(factor: float, fails: bool) -> None:
    fits = [fixture_fit("wcs")]
    s = run(fits)
    load = size.block_loads(inputs(), 8)(fits[0])
    reach = linearity.ip1db(fits[0].params, load, s.i_dc_a).refined_v
    assert 0.025 < reach < 0.08
    if fails:
        with pytest.raises(size.SizeError, match="the IP1dB target"):
            run(fits, ip1db_v=reach * factor)
    else:
        assert run(fits, ip1db_v=reach * factor).rows[0].compression_db > -1.0


@pytest.mark.parametrize("past_v, fails", [(-0.005, False), (0.005, True)])
def test_a_collector_without_room_for_the_if_swing_fails(past_v: float, fails: bool) -> None:
    # the slack moves with the supply one for one: the DC current, and so V_b, stay
    fits = [fixture_fit("wcs")]
    slack = run(fits).rows[0].if_slack_v
    supply = 1.08 - slack - past_v
    if fails:
        with pytest.raises(size.SizeError, match="collector's low point"):
            run(fits, supply_v=supply)
    else:
        assert run(fits, supply_v=supply).rows[0].if_slack_v == pytest.approx(-past_v, abs=2e-3)


@pytest.mark.parametrize("a_l, fails", [(0.134, False), (0.133, True), (0.4, False), (0.401, True)])
def test_a_l_outside_the_fitted_range_of_k_fails(a_l: float, fails: bool) -> None:
    if fails:
        with pytest.raises(size.SizeError, match="outside the fitted range of k"):
            run([fixture_fit("wcs")], a_l_v=a_l, gmc_s=1e-3)
    else:
        run([fixture_fit("wcs")], a_l_v=a_l, gmc_s=1e-3)


def test_a_peak_collector_current_over_the_card_rating_fails() -> None:
    # the fixture's eight-unit core taken as one unit, at 20 mS
    fit = fixture_fit("wcs", units=1)
    with pytest.raises(size.SizeError, match=r"peak collector current of one unit .* over the card's 3 mA x Nx"):
        run([fit], units_min=1, gmc_s=20e-3)
    assert run([fixture_fit("wcs", units=8)], gmc_s=20e-3).rows[0].i_pk_unit_a < 3e-3


def test_fits_of_two_cores_fail() -> None:
    with pytest.raises(size.SizeError, match="one core"):
        run([fixture_fit("bcs", units=8), fixture_fit("wcs", units=4)])


def test_a_missing_model_excess_fails() -> None:
    with pytest.raises(size.SizeError, match="no model excess for wcs_85c"):
        inputs(excess_db={"typ_27c": 0.0}).target_model_s("wcs", 85.0)


# ------------------------------------------------------------------------------
# the committed design
# ------------------------------------------------------------------------------

def test_make_size_regenerates_the_committed_design(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    from pickmixbias import cli
    from pickmixbias.emit import views

    monkeypatch.chdir(ROOT)
    out = tmp_path / "mixer.toml"
    assert cli.main(["size", "--out", str(out), "--table", str(tmp_path / "table.md")]) == 0
    assert out.read_text() == DESIGN.read_text()
    assert "(sets DC)" in (tmp_path / "table.md").read_text()

    # the cell's own range checks, then its views
    cell = load(out)
    assert cell.loop.iref_a * cell.mirror_ratio == pytest.approx(cell.loop.i_dc_a, rel=1e-6)
    written = views.write_all(cell, tmp_path / "build", source=str(out))
    assert any(p.suffix == ".gds" for p in map(Path, written))


def test_a_sizing_that_fails_writes_nothing(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                            capsys: pytest.CaptureFixture[str]) -> None:
    from pickmixbias import cli

    monkeypatch.chdir(ROOT)
    out, table = tmp_path / "mixer.toml", tmp_path / "table.md"
    assert cli.main(["size", "--gmc", "40e-3", "--out", str(out), "--table", str(table)]) == 2
    assert "out of reach" in capsys.readouterr().err
    assert not out.exists() and not table.exists()


def test_a_missing_fit_fails_naming_it(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                       capsys: pytest.CaptureFixture[str]) -> None:
    import shutil

    from pickmixbias import cli

    monkeypatch.chdir(ROOT)
    fits = tmp_path / "fits"
    shutil.copytree(ROOT / "data" / "fits", fits)
    (fits / "npn13g2_nx1x8_wcs_85c.toml").unlink()
    assert cli.main(["size", "--fits", str(fits), "--out", str(tmp_path / "mixer.toml")]) == 2
    assert "npn13g2_nx1x8_wcs_85c.toml" in capsys.readouterr().err
    (fits / "npn13g2_nx1x8_wcs_m40c.toml").write_text("[gp]\nis_a = 'x'\n")
    assert cli.main(["size", "--fits", str(fits), "--out", str(tmp_path / "mixer.toml")]) == 2
    assert not (tmp_path / "mixer.toml").exists()


@pytest.mark.parametrize("mangle, message", [
    (lambda t: t.replace("margin_worst     = 0.05", "margin_worst     = 1.05"), "margin_worst must lie in"),
    (lambda t: t.replace("units = 1\n", "units = 1.5\n", 1), "must be a whole number"),
    (lambda t: re.sub(r"^wcs_85c\s*=.*\n", "", t, flags=re.M), "lacks"),
    (lambda t: t.replace('excess_source = "', 'excess_source = "" # "'), "excess_source must name"),
    (lambda t: t + "[extra]\nx = 1\n", "unknown sections"),
    (lambda t: t.replace("db = 0.169", "db = -0.1"), "wiring's share must be >= 0"),
    (lambda t: t.replace("ip1db_v          = 25e-3", "ip1db_v          = 0"), "ip1db_v must be > 0"),
])
def test_a_garbled_inputs_file_fails(tmp_path: Path, mangle, message: str) -> None:
    bad = tmp_path / "inputs.toml"
    bad.write_text(mangle((ROOT / "designs" / "mixer.size.toml").read_text()))
    with pytest.raises(size.SizeError, match=message):
        size.read_inputs(bad)


# ------------------------------------------------------------------------------
# the gm_c target
# ------------------------------------------------------------------------------

GMC_REFUSED = "the gm_c target must be a positive, finite number of siemens"


@pytest.mark.parametrize("gmc", ["0", "-0.0", "-1e-3", "-5e-324", "nan", "inf", "-inf", "1e400"])
def test_a_gm_c_target_that_is_not_positive_and_finite_is_refused_before_the_fits(
        gmc: str, tmp_path: Path, monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]) -> None:
    from pickmixbias import cli

    # a fits folder that is not there: the refusal must come first
    monkeypatch.chdir(ROOT)
    out, table = tmp_path / "mixer.toml", tmp_path / "table.md"
    code = cli.main(["size", f"--gmc={gmc}", "--fits", str(tmp_path / "nofits"), "--out", str(out), "--table", str(table)])
    err = capsys.readouterr().err
    assert code == 2
    assert GMC_REFUSED in err
    assert "out of reach" not in err and "nofits" not in err
    assert not out.exists() and not table.exists()


@pytest.mark.parametrize("gmc", [5e-324, 1.7976931348623157e308])
def test_the_least_and_greatest_finite_gm_c_targets_pass_the_check(gmc: float) -> None:
    assert inputs(gmc_s=gmc).check("test").gmc_s == gmc


@pytest.mark.parametrize("gmc", [0.0, -5e-324, math.nan, math.inf])
def test_the_sizing_itself_refuses_a_gm_c_target_that_is_not_positive_and_finite(gmc: float) -> None:
    with pytest.raises(size.SizeError, match=GMC_REFUSED):
        run([], gmc_s=gmc)


@pytest.mark.parametrize("value", ["0", "-10e-3", "nan", "inf"])
def test_an_inputs_file_with_a_gm_c_target_that_is_not_positive_and_finite_fails(tmp_path: Path, value: str) -> None:
    text = (ROOT / "designs" / "mixer.size.toml").read_text()
    assert "gmc_s            = 10e-3" in text
    bad = tmp_path / "inputs.toml"
    bad.write_text(text.replace("gmc_s            = 10e-3", f"gmc_s            = {value}"))
    with pytest.raises(size.SizeError, match=GMC_REFUSED):
        size.read_inputs(bad)
