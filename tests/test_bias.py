# ------------------------------------------------------------------------------
# test_bias.py
# V_b selection: Eq. 34 and the inverse of the refined model
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from pickmixbias.model import bias, mixer
from pickmixbias.fitter import fitfile
from pickmixbias.model.bias import Unreachable
from pickmixbias.model.device import ModelError
from pickmixbias.model.params import ModelParams

from conftest import ROOT
from test_device import ideal

FIXTURE = ROOT / "tests" / "cases" / "model_fixture.toml"
WIDE_CAP_A = 30e-3  # past the fixture's gm_c peak at A_L = 0.1 V, to give it two roots


@pytest.fixture(scope="module")
def params() -> ModelParams:
    return fitfile.load(FIXTURE)


def largest_reached(params: ModelParams, a_l: float, cap: float) -> float:
    """The scan's largest gm_c, read from the message of a target that can't be met."""
    with pytest.raises(Unreachable) as caught:
        bias.solve_vb(params, a_l, 1.0, idc_cap_a=cap)
    return float(re.search(r"the largest is ([\d.]+) mS", str(caught.value)).group(1)) * 1e-3


# ---- invariant: V_b rises as A_L falls at fixed gm_c ------------------------------------

def test_vb_rises_as_lo_falls(params: ModelParams) -> None:
    a_l = [0.5, 0.4, 0.3, 0.2, 0.1]
    choices = [bias.solve_vb(params, a, 10e-3) for a in a_l]
    v_b = [c.v_b_v for c in choices]
    assert all(b > a for a, b in zip(v_b, v_b[1:])), v_b
    for c in choices:
        assert c.gmc_s == pytest.approx(10e-3, rel=1e-5)
        assert c.idc_a < bias.IDC_CAP_A


# ---- design review R2 ------------------------------------------------------------------

def test_r2_two_roots_give_the_low_one(params: ModelParams) -> None:
    peak = largest_reached(params, 0.1, WIDE_CAP_A)
    target = 0.95 * peak
    choice = bias.solve_vb(params, 0.1, target, idc_cap_a=WIDE_CAP_A)
    above, _ = mixer.refined(params, 0.1, np.array([choice.v_b_v + 2e-3, choice.v_cap_v]))
    assert choice.gmc_s == pytest.approx(target, rel=1e-5)
    assert above[0] > target          # rising branch
    assert above[1] < target          # the scan's end is past the high root


@pytest.mark.parametrize("factor, reachable", [(0.99, True), (1.01, False)])
def test_r2_one_percent_either_side_of_the_peak(params: ModelParams, factor: float, reachable: bool) -> None:
    target = factor * largest_reached(params, 0.1, WIDE_CAP_A)
    if reachable:
        assert bias.solve_vb(params, 0.1, target, idc_cap_a=WIDE_CAP_A).gmc_s == pytest.approx(target, rel=1e-5)
    else:
        with pytest.raises(Unreachable, match="out of reach"):
            bias.solve_vb(params, 0.1, target, idc_cap_a=WIDE_CAP_A)


@pytest.mark.parametrize("factor, reachable", [(0.99, True), (1.01, False)])
def test_r2_one_percent_either_side_of_the_cap(params: ModelParams, factor: float, reachable: bool) -> None:
    # at A_L = 0.3 V the fixture's gm_c still rises at 3 mA, so its largest sits at the scan's end
    target = factor * largest_reached(params, 0.3, bias.IDC_CAP_A)
    if reachable:
        choice = bias.solve_vb(params, 0.3, target)
        assert 0.95 * bias.IDC_CAP_A < choice.idc_a < bias.IDC_CAP_A
    else:
        with pytest.raises(Unreachable, match="at most 3 mA"):
            bias.solve_vb(params, 0.3, target)


def test_r2_a_root_past_the_dc_cap_fails(params: ModelParams) -> None:
    target = 36e-3
    with pytest.raises(Unreachable, match="at most 3 mA"):
        bias.solve_vb(params, 0.3, target)
    past = bias.solve_vb(params, 0.3, target, idc_cap_a=WIDE_CAP_A)
    assert past.idc_a > bias.IDC_CAP_A


def test_dc_cap_is_the_specification_row() -> None:
    limits = tomllib.loads((ROOT / "signoff" / "mixer.limits.toml").read_text())
    idc = next(row for row in limits["spec"] if row["name"] == "idc")
    assert bias.IDC_CAP_A == pytest.approx(idc["max"] * 1e-3)


# ---- first upward crossing: unequal values in both orders ---------------------------------

@pytest.mark.parametrize("values, target, cell", [
    ([0.0, 1.0, 3.0, 2.0, 4.0], 2.5, 1),    # up through 2.5, down, up again: the first one
    ([4.0, 2.0, 3.0, 1.0, 0.0], 2.5, 1),    # falling first: the falling crossing is not taken
    ([0.0, 1.0, 2.5, 2.0], 2.5, 1),         # reaching the target exactly counts
    ([0.0, 1.0, 2.0, 2.4], 2.5, None),      # just under
    ([3.0, 4.0, 5.0], 2.5, None),           # above everywhere: no crossing from below
])
def test_first_upward_crossing(values: list[float], target: float, cell: int | None) -> None:
    assert bias.first_upward_crossing(np.array(values), target) == cell


def test_crossing_refuses_a_garbled_scan() -> None:
    with pytest.raises(ModelError, match="not finite"):
        bias.first_upward_crossing(np.array([0.0, float("nan"), 3.0]), 1.0)


@pytest.mark.parametrize("lo, hi, expected", [(0.0, 2.0, math.sqrt(2.0)), (0.0, math.sqrt(2.0), math.sqrt(2.0))])
def test_root_in_cell(lo: float, hi: float, expected: float) -> None:
    assert bias.root_in_cell(lambda v: v * v, lo, hi, 2.0, 1e-12) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("lo, hi", [(0.0, 1.0), (1.5, 2.0)])
def test_root_in_cell_refuses_a_cell_that_no_longer_brackets(lo: float, hi: float) -> None:
    with pytest.raises(ModelError, match="no longer brackets"):
        bias.root_in_cell(lambda v: v * v, lo, hi, 2.0, 1e-12)


# ---- closed form: an exponential device ---------------------------------------------------

def test_inverse_of_an_exponential_device_closed_form() -> None:
    # gm_c = Is e^(V_b/V_T) I1(A_L/V_T) / V_T, so V_b = V_T ln(gm_c V_T / (Is I1(A_L/V_T)))
    from scipy.special import iv

    p = ModelParams(gp=ideal(), shape=fitfile.load(FIXTURE).shape)
    vt, a_l, target = p.gp.vt_v, 0.3, 10e-3
    expected = vt * math.log(target * vt / (p.gp.is_a * iv(1, a_l / vt)))
    assert bias.solve_vb(p, a_l, target).v_b_v == pytest.approx(expected, abs=1e-6)


# ---- Eq. 34 --------------------------------------------------------------------------

def test_eq34_constants() -> None:
    assert bias.EQ34_PRINTED_CONSTANT == pytest.approx(math.pi / 4 + 11 / 3)
    assert bias.EQ34_DERIVED_CONSTANT == pytest.approx((math.pi + 1) / 4 + 1 / 12)


def test_eq34_derived_inverts_the_averaged_fundamental() -> None:
    # pi C1 = 2 I_bm + (pi/4 + 1/3) I_pk with I_bm = Is e^(V_b/n V_T), I_pk = I_bm e^(A_L/n V_T)
    is_a, nf, vt, a_l, gmc = 1e-16, 1.02, 0.025865, 0.3, 10e-3
    v_b = bias.eq34_derived(a_l, gmc, is_a, nf, vt)
    i_bm = is_a * math.exp(v_b / (nf * vt))
    c1 = (2 * i_bm + bias.EQ34_DERIVED_CONSTANT * i_bm * math.exp(a_l / (nf * vt))) / math.pi
    assert c1 / (2 * a_l) == pytest.approx(gmc, rel=1e-12)


def test_eq34_printed_sits_low_by_the_ratio_of_constants() -> None:
    vt, a_l = 0.025865, 0.3
    gap = bias.eq34_derived(a_l, 10e-3, 1e-16, 1.0, vt) - bias.eq34_printed(a_l, 10e-3, 1e-16, vt)
    assert gap == pytest.approx(vt * math.log(bias.EQ34_PRINTED_CONSTANT / bias.EQ34_DERIVED_CONSTANT), rel=1e-3)


# ---- bad input -----------------------------------------------------------------------

@pytest.mark.parametrize("a_l, target, cap", [
    (0.0, 10e-3, 3e-3), (-0.3, 10e-3, 3e-3), (0.3, -10e-3, 3e-3), (0.3, 0.0, 3e-3),
    (0.3, float("nan"), 3e-3), (0.3, 10e-3, 0.0),
])
def test_bad_bias_request_fails(params: ModelParams, a_l: float, target: float, cap: float) -> None:
    with pytest.raises(ModelError):
        bias.solve_vb(params, a_l, target, idc_cap_a=cap)


def test_command_line_says_unreachable_and_exits_non_zero() -> None:
    run = subprocess.run(
        [sys.executable, "-m", "pickmixbias.cli", "vb", str(FIXTURE), "--al", "0.3", "--gmc", "40e-3"],
        capture_output=True, text=True, cwd=ROOT, timeout=300,
    )
    assert run.returncode == 2
    assert re.search(r"out of reach .* the largest is [\d.]+ mS", run.stderr)


def test_command_line_prints_the_bias() -> None:
    run = subprocess.run(
        [sys.executable, "-m", "pickmixbias.cli", "vb", str(FIXTURE), "--al", "0.3", "--gmc", "10e-3"],
        capture_output=True, text=True, cwd=ROOT, timeout=300,
    )
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert 400 < float(figures["v_b_refined_mv"]) < 700
    assert {"v_b_eq34_printed_mv", "v_b_eq34_derived_mv"} <= set(figures)
