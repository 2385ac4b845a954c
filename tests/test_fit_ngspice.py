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
from pickmixbias import fit, fitfile, lone, spice

sys.path.insert(0, str(ROOT / "tests" / "cases" / "gp_fit"))
import generate  # noqa: E402

pytestmark = pytest.mark.ngspice


def test_y_parameters_match_ngspice_on_the_same_gummel_poon_device(tmp_path: Path) -> None:
    """Second simulation of the AC network: the fitter's Y-parameters with the fixture's own values."""
    biases = (0.75, 0.82, 0.88)
    runs = [fit.ac_run(generate.device_lines(), i, v) for i, v in enumerate(biases)]
    spice.run_batch(runs, tmp_path, 3)
    points = tuple(fit.read_ac(tmp_path / f"ac{i}", v) for i, v in enumerate(biases))
    truth = fit.GpParams(**generate.TRUTH, temp_c=27.0, vce_v=0.8)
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
    params = fitfile.load(ROOT / "data" / "fits" / "npn13g2_nx4x2_typ.toml")
    return lone.compare(params, tmp_path_factory.mktemp("lone"), 3)


@pytest.mark.parametrize("index", range(len(lone.V_B_V)))
def test_refined_gmc_within_2_db_of_the_lone_device(lone_rows: list[lone.Row], index: int) -> None:
    """Design review R1: the refined gm_c against ngspice's |I_c(5 GHz)| / A_R."""
    assert abs(lone_rows[index].error_db("gmc_s")) <= lone.GMC_LIMIT_DB


@pytest.mark.parametrize("index", range(len(lone.V_B_V)))
@pytest.mark.parametrize("name", ["idc_a", "ipk_a", "c1_a"])
def test_model_current_within_2_db_of_the_lone_device(lone_rows: list[lone.Row], index: int, name: str) -> None:
    """Design review R1 and R5: DC, peak and LO fundamental of the collector current."""
    assert abs(lone_rows[index].error_db(name)) <= 2.0


def test_the_paper_gmc_stays_under_the_lone_device(lone_rows: list[lone.Row]) -> None:
    # design review R1: gm_c = C1k / (2 A_L) is bounded by C0k / A_L, far under ngspice here
    assert all(row.error_db("gmc_s", "paper") < -3.0 for row in lone_rows)
