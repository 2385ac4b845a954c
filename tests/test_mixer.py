# ------------------------------------------------------------------------------
# test_mixer.py
# gm_LO, the paper's and refined gm_c, gain and linearity forms
# ------------------------------------------------------------------------------

from __future__ import annotations

import re

import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import iv

from pickmixbias.model import device, mixer, waveform
from pickmixbias.fitter import fitfile
from pickmixbias.model.params import ModelParams
from pickmixbias.model.mixer import IfLoad, PaperWave

from conftest import ROOT

FIXTURE = ROOT / "tests" / "cases" / "model_fixture.toml"
TP = 1 / 21e9
LOAD = IfLoad(r_ohm=320.0, c_farad=0.33e-12)


@pytest.fixture(scope="module")
def params() -> ModelParams:
    return fitfile.load(FIXTURE)


# ---- design review R4: gm_LO is the fundamental, not the DC term -----------------------

def test_r4_gm_lo_matches_fft_fundamental() -> None:
    # k = 1, T1 = Tp/4, I_bm = 0: C1 = I_pk/2 and C0 = I_pk/pi differ by 36 %
    i_pk, a_l = 4e-3, 0.3
    wave = PaperWave(i_bm_a=np.array(0.0), i_pk_a=np.array(i_pk), v_tt_v=np.array(0.75),
                     t1_s=np.array(TP / 4), k=np.array(1.0), tp_s=TP)
    samples = 1 << 16
    t = np.arange(samples) * TP / samples
    fundamental = 2 * np.fft.rfft(waveform.current(t, 0.0, i_pk, TP / 4, 1.0, TP)).real[1] / samples
    assert fundamental == pytest.approx(i_pk / 2, rel=1e-3)
    assert mixer.gm_lo_paper(wave, a_l) * a_l == pytest.approx(fundamental, rel=0.01)


@pytest.mark.parametrize("a_l", [0.0, -0.1, float("nan")])
def test_gm_lo_needs_a_positive_lo_amplitude(a_l: float) -> None:
    wave = PaperWave(np.array(0.0), np.array(1e-3), np.array(0.75), np.array(TP / 4), np.array(1.0), TP)
    with pytest.raises(device.ModelError, match="A_L"):
        mixer.gm_lo_paper(wave, a_l)


# ---- design review R1 --------------------------------------------------------------

def test_r1_refined_gmc_vanishes_with_the_lo(params: ModelParams) -> None:
    full, _ = mixer.refined(params, 0.3, 0.56)
    a_l = np.array([3e-3, 1e-3, 1e-4])
    gmc, _ = mixer.refined(params, a_l, 0.6)
    # linear in A_L at small drive, so gm_c / A_L is constant and gm_c tends to 0
    assert gmc / a_l == pytest.approx(np.full(3, gmc[-1] / a_l[-1]), rel=0.01)
    assert gmc[-1] < 1e-3 * float(full)


def test_r1_paper_gmc_keeps_converting_without_lo(params: ModelParams) -> None:
    # the failing case of R1: above V_tt the paper's waveform never cuts off, and C1k / A_L
    # tends to the DC slope as A_L tends to 0
    a_l = np.array([1e-3, 1e-4])
    p = mixer.predict(params, a_l, 0.85, LOAD)
    assert np.all(p.paper.gmc_s > 10e-3)
    assert np.all(p.refined.gmc_s < 1e-3)


def test_r1_paper_bound_gmc_under_c0k_over_a_l(params: ModelParams) -> None:
    # the grid reaches past what R_IF can carry, so the collector is held at the fit's V_CE
    a_l, v_b = np.meshgrid(np.linspace(0.1, 0.5, 5), np.linspace(0.35, 0.7, 8))
    w = mixer.paper_wave(params, a_l, v_b, device.lo_periodic(params.gp, v_b, a_l, 21e9))
    paper_gmc = mixer.gmc_paper(w, a_l)
    t = np.linspace(0, TP, 2001)
    held = 0
    for index in np.ndindex(a_l.shape):
        samples = waveform.current(t, w.i_bm_a[index], w.i_pk_a[index], w.t1_s[index], w.k[index], TP)
        if samples.min() < 0:
            continue  # the bound holds for a current that never goes negative
        held += 1
        assert paper_gmc[index] <= w.c0k()[index] / a_l[index] * (1 + 1e-12)
    assert held >= 0.8 * a_l.size


# ---- gain --------------------------------------------------------------------------

def test_gain_of_r_if_and_c_at_f_if() -> None:
    # 320 Ohm || 0.33 pF at 5 GHz: w R C = 3.318, |Z| = 92.35 Ohm; 15 mS x 92.35 Ohm = 1.385
    assert abs(LOAD.impedance(5e9)) == pytest.approx(92.35, abs=0.01)
    assert mixer.gc_db(15e-3, LOAD) == pytest.approx(2.83, abs=0.01)


@pytest.mark.parametrize("r, c", [(0.0, 1e-12), (-1.0, 1e-12), (300.0, -1e-15), (float("nan"), 1e-12)])
def test_bad_if_load_is_refused(r: float, c: float) -> None:
    with pytest.raises(device.ModelError):
        IfLoad(r_ohm=r, c_farad=c)


def test_if_load_of_the_design() -> None:
    from pickmixbias.design import load

    cell = load(ROOT / "designs" / "mixer.toml")
    typ, wcs = IfLoad.of_cell(cell, "typ", wiring_f=30e-15), IfLoad.of_cell(cell, "wcs", wiring_f=30e-15)
    assert typ.r_ohm == pytest.approx(cell.r_if.r_ohm("typ"))
    # C_LO, the bench's 20 fF, the wiring and the card's eight cbco of 0.59 fF
    assert typ.c_farad == pytest.approx(cell.c_lo.c_farad("typ") + 20e-15 + 30e-15 + 8 * 0.59e-15, rel=1e-12, abs=0)
    assert wcs.r_ohm != typ.r_ohm


# ---- linearity: Eqs. 24, 25, 29, 31-33 --------------------------------------------------

A1, A3 = 20e-3, -0.5       # i = a1 v + a3 v^3, compressive
RATIO = A1 / (0.75 * abs(A3))  # gm1 / gm3 with gm3 the cubic term of the fundamental


def cubic(v: np.ndarray) -> np.ndarray:
    return A1 * v + A3 * v ** 3


def test_eq24_derived_is_the_1db_point_of_a_cubic() -> None:
    theta = 2 * math.pi * np.arange(64) / 64

    def gain_drop(a: float) -> float:
        fundamental = 2 * np.fft.rfft(cubic(a * np.cos(theta))).real[1] / 64
        return fundamental / (A1 * a) - 10 ** (-1 / 20)

    assert mixer.ip1db_from_ratio(RATIO) == pytest.approx(brentq(gain_drop, 1e-3, 0.15), rel=1e-6)


def test_eq25_derived_is_the_two_tone_intercept_of_a_cubic() -> None:
    n = 2000
    t = np.arange(n) / n * 1e-9  # 1 GHz bins: tones at 26 and 27 GHz, IM3 at 25 GHz
    a = 1e-3
    v = a * (np.cos(2 * math.pi * 26e9 * t) + np.cos(2 * math.pi * 27e9 * t))
    spectrum = 2 * np.abs(np.fft.rfft(cubic(v))) / n
    fundamental_slope, im3_slope = spectrum[26] / a, spectrum[25] / a ** 3
    assert mixer.iip3_from_ratio(RATIO) == pytest.approx(math.sqrt(fundamental_slope / im3_slope), rel=1e-4)


def test_eq25_as_printed_depends_on_the_current_unit() -> None:
    printed = lambda gm1, gm3: math.sqrt(gm1 ** 4 / gm3 ** 3)
    gm1, gm3 = A1, 0.75 * abs(A3)
    assert printed(10 * gm1, 10 * gm3) / printed(gm1, gm3) == pytest.approx(math.sqrt(10))
    assert mixer.iip3_from_ratio((10 * gm1) / (10 * gm3)) == pytest.approx(mixer.iip3_from_ratio(gm1 / gm3))


def test_eq24_as_printed_has_no_real_root_for_eq33() -> None:
    # Eq. 33 gives gm1/gm3 = 8 A_L^2 / A^2 > 0, so the printed radicand is negative
    with np.errstate(invalid="ignore"):
        assert math.isnan(np.sqrt(RATIO * (10 ** (-1 / 20) - 1)))
    assert math.isfinite(mixer.ip1db_from_ratio(RATIO))


@pytest.mark.parametrize("x", [0.05, 0.2])
def test_eq29_recovers_the_drive_of_an_exponential(x: float) -> None:
    # I_DC e^(x cos wt): C1 = 2 I_DC I1(x), C3 = 2 I_DC I3(x)
    c1, c3 = 2 * iv(1, x), 2 * iv(3, x)
    a = math.sqrt(24 * c3 / c1)
    assert a == pytest.approx(x, rel=0.01)
    a_l = x * 0.025865
    assert mixer.gm_ratio_paper(c1, c3, a_l) == pytest.approx(8 * a_l ** 2 / a ** 2, rel=1e-12)


def test_eq32_cubic_term_goes_as_a_cubed() -> None:
    # the cos(wt) coefficient of e^(x cos wt) is 2 I1(x) = x + x^3/8 + ...: the cubic part is 3A^3/24
    cubic_part = lambda x: 2 * iv(1, x) - x
    assert cubic_part(0.02) == pytest.approx(0.02 ** 3 / 8, rel=1e-4)
    assert cubic_part(0.02) / cubic_part(0.01) == pytest.approx(8, rel=1e-3)


def test_linearity_edges() -> None:
    ratio = mixer.gm_ratio_paper(np.array([1e-3, 1e-3, 0.0]), np.array([0.0, 1e-5, 1e-5]), 0.3)
    assert math.isinf(ratio[0]) and math.isfinite(ratio[1]) and math.isnan(ratio[2])


# ---- a point of both models -------------------------------------------------------------

def test_prediction_names_its_models(params: ModelParams) -> None:
    lines = mixer.report(mixer.predict(params, 0.3, 0.56, LOAD))
    names = [line.split(" = ")[0] for line in lines]
    for name in ("gmc_refined_ms", "gmc_paper_ms", "idc_refined_ma", "idc_paper_ma", "gc_refined_db",
                 "gc_paper_db", "ip1db_paper_mv", "iip3_paper_mv"):
        assert name in names
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_prediction_refuses_no_lo(params: ModelParams) -> None:
    with pytest.raises(device.ModelError, match="A_L"):
        mixer.predict(params, 0.0, 0.56, LOAD)


def test_command_line_point(capsys: pytest.CaptureFixture[str]) -> None:
    from pickmixbias.cli import main

    assert main(["model", str(FIXTURE), "--al", "0.3", "--vb", "0.56"]) == 0
    point = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 0.3 < float(point["idc_refined_ma"]) < 3
    assert 0.0 < float(point["v_c_mv"]) < 1080.0


def test_command_line_map(capsys: pytest.CaptureFixture[str]) -> None:
    from pickmixbias.cli import main

    assert main(["map", str(FIXTURE), "--points", "3", "--al-max", "0.3", "--vb-max", "0.6"]) == 0
    out = capsys.readouterr().out
    assert "map_points = 9" in out and "map_points_outside = 5" in out


@pytest.mark.parametrize("argv", [["--vb-min", "0.9", "--vb-max", "0.5"], ["--al-min", "0.3", "--al-max", "0.2"],
                                  ["--al-min", "0"], ["--points", "1"]])
def test_command_line_map_refuses_an_empty_or_reversed_range(argv: list[str], capsys) -> None:
    from pickmixbias.cli import main

    assert main(["map", str(FIXTURE), *argv]) == 2
    assert "the map needs" in capsys.readouterr().err


@pytest.mark.parametrize("vb, al, reason", [
    (2.0, 0.3, "peak collector current over the card's 24 mA"),
    (0.5, 0.9, "A_L outside the fitted 0.134 to 0.4 V"),
    (0.44, 0.3, "V_b outside the fit's 0.450 to 0.800 V"),
    (0.56, 0.13, "A_L outside the fitted 0.134 to 0.4 V"),
    (0.665, 0.3, "V_b \\+ A_L over the card's V_BE of 0.96 V"),
])
def test_command_line_model_refuses_a_point_outside_the_ranges(vb: float, al: float, reason: str, capsys) -> None:
    from pickmixbias.cli import main

    assert main(["model", str(FIXTURE), "--vb", str(vb), "--al", str(al)]) == 2
    err = capsys.readouterr().err
    assert re.search(reason, err), err


@pytest.mark.parametrize("vb, al", [(0.45, 0.3), (0.56, 0.134), (0.66, 0.3), (0.56, 0.4)])
def test_command_line_model_prints_a_point_just_inside_the_ranges(vb: float, al: float, capsys) -> None:
    from pickmixbias.cli import main

    assert main(["model", str(FIXTURE), "--vb", str(vb), "--al", str(al)]) == 0
    assert "gmc_refined_ms" in capsys.readouterr().out


def test_command_line_refuses_a_garbled_fit(tmp_path, capsys: pytest.CaptureFixture[str]) -> None:
    from pickmixbias.cli import main

    bad = tmp_path / "fit.toml"
    bad.write_text("[gp]\nis_a = 'x'\n")
    assert main(["model", str(bad), "--vb", "0.56"]) == 2
    assert "error:" in capsys.readouterr().err
