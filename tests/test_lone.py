# ------------------------------------------------------------------------------
# test_lone.py
# Measurement of the lone-device runs on closed-form waveforms
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from pickmixbias.fitter import fit, lone
from pickmixbias.model import tones


def write_run(folder: Path, a_l_v: float = lone.A_L_V, ic_if_a: float = 20e-6) -> Path:
    n = tones.samples_per_window()
    t = lone.SETTLE_S - tones.STEP_S + np.arange(n + 3) * tones.STEP_S
    w = lambda f: 2 * math.pi * f * t
    v_b = 0.7 + a_l_v * np.cos(w(tones.F_LO_HZ)) + lone.A_R_V * np.cos(w(tones.F_RF_HZ))
    i_c = 1e-3 + 2e-3 * np.cos(w(tones.F_LO_HZ)) + ic_if_a * np.cos(w(tones.F_IF_HZ) + 0.4)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "lone.txt", np.column_stack([t, v_b, t, -i_c]))
    return folder


def test_figures_of_known_tones(tmp_path: Path) -> None:
    got = lone.measure(write_run(tmp_path / "run"))
    assert got.idc_a == pytest.approx(1e-3, rel=1e-6)
    assert got.c1_a == pytest.approx(2e-3, rel=1e-6)
    assert got.gmc_s == pytest.approx(20e-6 / lone.A_R_V, rel=1e-6)
    assert got.ipk_a == pytest.approx(3e-3 + 20e-6, rel=1e-3)


def test_a_base_off_the_deck_amplitude_fails(tmp_path: Path) -> None:
    with pytest.raises(lone.LoneError, match="A_L"):
        lone.measure(write_run(tmp_path / "run", a_l_v=1.01 * lone.A_L_V))


def test_a_missing_run_fails(tmp_path: Path) -> None:
    with pytest.raises(fit.FitError, match="missing"):
        lone.measure(tmp_path / "none")


def test_error_db_sense_and_a_zero() -> None:
    figures = lambda g: lone.Figures(1e-3, 2e-3, 1e-3, g)
    row = lone.Row(0.7, figures(10e-3), figures(20e-3), figures(0.0))
    assert row.error_db("gmc_s") == pytest.approx(20 * math.log10(2))
    assert row.error_db("gmc_s", "paper") == math.inf


def test_a_fit_file_without_its_device_is_refused() -> None:
    from conftest import ROOT
    from pickmixbias.fitter import fitfile

    with pytest.raises(lone.LoneError, match="not a fit"):
        lone.setup_of(fitfile.load(ROOT / "tests" / "cases" / "model_fixture.toml"))


def test_the_self_heating_run_keeps_the_card_thermal_network_and_settles_longer() -> None:
    setup = lone.fit.Setup("typ", 4, 2, dtemp_k=1.0)
    plain, heated = lone.run(setup, 0, 0.57), lone.run(setup, 0, 0.57, self_heating=True)
    assert "selft=0 dtemp=1" in plain.deck and "selft=1 dtemp=0" in heated.deck
    assert f"{lone.SETTLE_S - tones.STEP_S:.9g}" in plain.deck
    assert f"{lone.SETTLE_SELF_HEATING_S - tones.STEP_S:.9g}" in heated.deck


# --- default biases from the fit's operating current ------------------------------------

FITS = Path(__file__).resolve().parents[1] / "data" / "fits"


@pytest.fixture(scope="module", params=["npn13g2_nx1x8_typ_m40c", "npn13g2_nx1x8_wcs_85c", "npn13g2_nx4x2_bcs_27c"])
def fitted(request: pytest.FixtureRequest):
    from pickmixbias.fitter import fitfile

    params = fitfile.load(FITS / f"{request.param}.toml")
    return params, lone.default_vb(params)


def test_default_biases_land_on_half_one_and_two_times_the_operating_current(fitted) -> None:
    params, v_b = fitted
    idc = params.device["idc_a"]
    assert lone.IDC_RATIOS == (0.5, 1.0, 2.0) and len(v_b) == 3
    for ratio, v in zip(lone.IDC_RATIOS, v_b):
        assert lone.model_idc_a(params, v) == pytest.approx(ratio * idc, rel=1e-4)
    assert v_b[0] < v_b[1] < v_b[2]


def test_a_bias_a_millivolt_off_misses_the_current(fitted) -> None:
    # the LO-on DC current moves by some percent a millivolt here, far past the solver's tolerance
    params, v_b = fitted
    idc = params.device["idc_a"]
    for shift in (-1e-3, 1e-3):
        assert lone.model_idc_a(params, v_b[1] + shift) != pytest.approx(idc, rel=1e-2)


def test_default_biases_follow_the_fit_temperature() -> None:
    from pickmixbias.fitter import fitfile

    v_b = {temp: lone.default_vb(fitfile.load(fitfile.lookup("typ", temp, 1, 8, FITS)), (1.0,))[0]
           for temp in (-40.0, 27.0, 85.0)}
    assert v_b[-40.0] > v_b[27.0] > v_b[85.0]


def test_a_fit_without_an_operating_current_has_no_default_bias(tmp_path: Path) -> None:
    from pickmixbias.fitter import fitfile

    path = tmp_path / "fit.toml"
    path.write_text((FITS / "npn13g2_nx1x8_typ_27c.toml").read_text().replace("idc_a    = 0.00074", "idc_a    = 0"))
    with pytest.raises(lone.LoneError, match="no operating current"):
        lone.default_vb(fitfile.load(path))


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan])
def test_a_current_ratio_that_is_not_positive_fails(ratio: float) -> None:
    from pickmixbias.fitter import fitfile

    with pytest.raises(lone.LoneError, match="ratio"):
        lone.default_vb(fitfile.load(FITS / "npn13g2_nx1x8_typ_27c.toml"), (ratio,))


def test_a_cold_fit_runs_ngspice_cold_with_its_rise() -> None:
    from pickmixbias.fitter import fitfile

    setup = lone.setup_of(fitfile.load(FITS / "npn13g2_nx1x8_bcs_m40c.toml"))
    assert (setup.temp_c, setup.corner, setup.nx, setup.units, setup.idc_a) == (-40.0, "bcs", 1, 8, 0.74e-3)
    deck = lone.run(setup, 0, 0.6).deck
    assert ".temp -40\n" in deck and "selft=0 dtemp=0.840046" in deck


def test_lone_command_fails_on_a_fit_without_its_device(capsys) -> None:
    from conftest import ROOT
    from pickmixbias import cli

    assert cli.main(["lone", str(ROOT / "tests" / "cases" / "model_fixture.toml")]) == 2
    assert "not a fit" in capsys.readouterr().err
