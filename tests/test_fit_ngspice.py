# ------------------------------------------------------------------------------
# test_fit_ngspice.py
# Fitter and model against fresh ngspice runs
# ------------------------------------------------------------------------------

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from pickmixbias.fitter import fit, fitfile, lone
from pickmixbias.benches import spice

sys.path.insert(0, str(ROOT / "tests" / "cases" / "gp_fit"))
import generate  # noqa: E402

pytestmark = pytest.mark.ngspice


def test_y_parameters_match_ngspice_on_the_same_gummel_poon_device(tmp_path: Path) -> None:
    """Second simulation of the AC network: the fitter's Y-parameters with the fixture's own values."""
    biases = (0.75, 0.82, 0.88)
    runs = [fit.ac_run(generate.device_lines(), i, v) for i, v in enumerate(biases)]
    spice.run_batch(runs, tmp_path, 3)
    points = tuple(fit.read_ac(tmp_path / f"ac{i}", v) for i, v in enumerate(biases))
    truth = fit.GpParams(**generate.TRUTH, **generate.EPI_OFF, temp_c=27.0, vce_v=0.8)
    u, vbc = fit.operating_points(truth, points)
    y = fit.y_parameters(truth, fit.small_signal(truth, u, vbc), points[0].f_hz)
    for i, point in enumerate(points):
        error = np.max(np.abs(y[:, i] - point.y) / np.abs(point.y))
        assert error < 2e-3, f"bias {point.vbe_v} V ({point.ic_a * 1e3:.2f} mA): {error:.2%}"


@pytest.fixture(scope="module")
def nx_fits(tmp_path_factory: pytest.TempPathFactory) -> dict[int, fit.Fit]:
    work = tmp_path_factory.mktemp("nx")
    return {nx: fit.run_fit(fit.Setup("typ", nx), work / f"nx{nx}", 2) for nx in (2, 8)}


def test_fitted_is_matches_the_card_closed_form(nx_fits: dict[int, fit.Fit]) -> None:
    # card: is = 4.81E-17 * (Nx * 0.25) * vbic_is, vbic_is = 1 at typ, 27 C: 9.62e-17 A at Nx = 8
    assert nx_fits[8].params.gp.is_a == pytest.approx(9.62e-17, rel=0.02, abs=0)


@pytest.mark.parametrize("name", ["is_a", "ikf_a"])
def test_fitted_is_and_ikf_scale_with_nx_as_the_card_says(nx_fits: dict[int, fit.Fit], name: str) -> None:
    # card: is and ikf both go as Nx * 0.25, so Nx = 8 over Nx = 2 is 4
    ratio = getattr(nx_fits[8].params.gp, name) / getattr(nx_fits[2].params.gp, name)
    assert ratio == pytest.approx(4.0, rel=0.05 if name == "is_a" else 0.15)


@pytest.fixture(scope="module")
def lone_rows(tmp_path_factory: pytest.TempPathFactory) -> list[lone.Row]:
    params = fitfile.load(ROOT / "data" / "fits" / "npn13g2_nx4x2_typ_27c.toml")
    return lone.compare(params, tmp_path_factory.mktemp("lone"), 3)


@pytest.mark.parametrize("index", range(len(lone.IDC_RATIOS)))
def test_refined_gmc_within_2_db_of_the_lone_device(lone_rows: list[lone.Row], index: int) -> None:
    """Design review R1: the refined gm_c against ngspice's |I_c(5 GHz)| / A_R."""
    assert abs(lone_rows[index].error_db("gmc_s")) <= lone.GMC_LIMIT_DB


@pytest.mark.parametrize("index", range(len(lone.IDC_RATIOS)))
@pytest.mark.parametrize("name", ["idc_a", "ipk_a", "c1_a"])
def test_model_current_within_2_db_of_the_lone_device(lone_rows: list[lone.Row], index: int, name: str) -> None:
    """Design review R1 and R5: DC, peak and LO fundamental of the collector current."""
    assert abs(lone_rows[index].error_db(name)) <= 2.0


def test_the_paper_gmc_stays_under_the_lone_device(lone_rows: list[lone.Row]) -> None:
    # design review R1: gm_c = C1k / (2 A_L) is bounded by C0k / A_L, far under ngspice here
    assert all(row.error_db("gmc_s", "paper") < -3.0 for row in lone_rows)


# --- temperature ------------------------------------------------------------------------

CORE = dict(nx=1, units=8)


def gummel_at(setup: fit.Setup, folder: Path, temp_range_c: float | None = None) -> fit.Sweep:
    """The Gummel sweep of a setup, over the range of its own temperature or of temp_range_c."""
    run = fit.gummel_run(setup.device_lines(), setup.vce_v, setup.temp_c if temp_range_c is None else temp_range_c)
    spice.run_batch([run], folder, 1)
    return fit.read_gummel(folder / "gummel")


@pytest.mark.parametrize("corner", ["bcs", "wcs"])
@pytest.mark.parametrize("temp", [-40.0, 27.0, 85.0])
def test_gummel_sweep_spans_the_fit_currents_at_each_temperature(tmp_path: Path, corner: str, temp: float) -> None:
    # bcs has the lowest V_BE at nA, wcs the highest at tens of mA
    setup = fit.Setup(corner, temp_c=temp, **CORE)
    gummel = gummel_at(setup, tmp_path)
    scale = setup.nx_total
    assert gummel.ic[0] < fit.IDEAL_IC_PER_NX_A[0] * scale
    assert gummel.ic[-1] > fit.kit.hbt_range().ic_max_a_per_nx * scale
    for current in (fit.EARLY_IC_PER_NX_A, fit.SATURATION_IC_PER_NX_A, *fit.AC_IC_PER_NX_A):
        fit._vbe_for(gummel, current * scale)


def test_the_27_c_sweep_at_minus_40_c_misses_the_card_current(tmp_path: Path) -> None:
    setup = fit.Setup("wcs", temp_c=-40.0, **CORE)
    gummel = gummel_at(setup, tmp_path, temp_range_c=27.0)
    with pytest.raises(fit.FitError, match="does not reach"):
        fit._vbe_for(gummel, fit.kit.hbt_range().ic_max_a_per_nx * setup.nx_total)


def test_the_27_c_sweep_at_85_c_misses_the_ideal_region(tmp_path: Path) -> None:
    setup = fit.Setup("bcs", temp_c=85.0, **CORE)
    gummel = gummel_at(setup, tmp_path, temp_range_c=27.0)
    assert gummel.ic[0] > fit.IDEAL_IC_PER_NX_A[0] * setup.nx_total


def test_a_fit_at_minus_40_c_gives_a_file_the_lookup_finds(tmp_path: Path) -> None:
    # four waveform points instead of 32, to keep the runs few (3 output sweeps + 7 AC + 4)
    idc = 0.74e-3
    setup = fit.Setup("typ", dtemp_k=fit.operating_dtemp_k(1, 8, idc), temp_c=-40.0, idc_a=idc, **CORE)
    gummel = gummel_at(setup, tmp_path)
    grid = [(v, a) for v in setup.tran_vb_v()[3:5] for a in (0.2, 0.3)]
    runs, plan = fit.second_runs(setup, gummel, grid=grid)
    assert len(runs) == 14
    spice.run_batch(runs, tmp_path, 4)
    result = fit.fit_runs(fit.read_runs(tmp_path, plan), setup, setup.card())
    path = fit.write_fit_file(result, tmp_path / "fits", "pickmixbias fit --corner typ --temp -40 --nx 1 --units 8")
    assert path == fitfile.lookup("typ", -40, 1, 8, tmp_path / "fits")
    params = fitfile.load(path)
    assert params.ambient_c == -40.0 and params.device["idc_a"] == idc
    assert params.residuals["gummel_ic_rms_log"] < 0.02 and params.residuals["ac_y_rms"] < 0.06


@pytest.fixture(scope="module")
def lone_at_temperature(tmp_path_factory: pytest.TempPathFactory) -> dict[float, lone.Row]:
    """The core's typ fit at -40 and 85 C against its lone ngspice run at the fit's operating current."""
    rows = {}
    for temp in (-40.0, 85.0):
        params = fitfile.load(fitfile.lookup("typ", temp, 1, 8, ROOT / "data" / "fits"))
        v_b = lone.default_vb(params, (1.0,))
        rows[temp] = lone.compare(params, tmp_path_factory.mktemp(f"lone{temp:g}"), 1, v_b)[0]
    return rows


@pytest.mark.parametrize("temp", [-40.0, 85.0])
@pytest.mark.parametrize("name", ["idc_a", "ipk_a", "c1_a", "gmc_s"])
def test_model_within_2_db_of_the_lone_core_away_from_27_c(lone_at_temperature: dict[float, lone.Row],
                                                           temp: float, name: str) -> None:
    """Design review R1 and R5 at the ends of the operating range, each with its own fit."""
    assert abs(lone_at_temperature[temp].error_db(name)) <= lone.GMC_LIMIT_DB
