# ------------------------------------------------------------------------------
# test_device.py
# Device model: parameters, charges, DC solve and periodic LO solution
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import iv

from pickmixbias.model import device, mixer
from pickmixbias.fitter import fitfile
from pickmixbias.model.device import GpParams, ModelError
from pickmixbias.fitter.fitfile import FitFileError

from conftest import ROOT

FIXTURE = ROOT / "tests" / "cases" / "model_fixture.toml"
F_LO = 21e9


@pytest.fixture(scope="module")
def gp() -> GpParams:
    return fitfile.load(FIXTURE).gp


def ideal(**changes: float) -> GpParams:
    """An exponential device: no resistance, no charge, no high injection, no Early effect."""
    values = dict(
        is_a=1e-16, nf=1.0, nr=1.0, var_v=1e12, vaf_v=1e12, ikf_a=1e12, ikr_a=1e12, bf=1e12, br=1e12,
        cje_f=0.0, vje_v=0.9, mje=0.3, cjc_f=0.0, vjc_v=0.6, mjc=0.3, fc=0.5,
        tf_s=0.0, xtf=0.0, vtf_v=1.0, itf_a=1.0, tr_s=0.0,
        rb_ohm=0.0, re_ohm=0.0, rc_ohm=0.0, rci_ohm=1e-3, gamm=0.0, vo_v=1e3, hrcf=1.0, temp_c=27.0, vce_v=0.8,
    )
    values.update(changes)
    return GpParams(**values)


# ---- parameters and the fit file -------------------------------------------------

def test_thermal_voltage_at_27_c(gp: GpParams) -> None:
    # k T / q at 300.15 K
    assert gp.vt_v == pytest.approx(0.025865, abs=2e-6)


@pytest.mark.parametrize("name, value", [
    ("is_a", 0.0), ("nf", -1.0), ("bf", float("inf")), ("rb_ohm", -1e-3), ("mje", 1.0), ("fc", -0.1),
    ("temp_c", -300.0), ("cje_f", True), ("vce_v", 0.0),
])
def test_parameter_out_of_range_is_refused(gp: GpParams, name: str, value: float) -> None:
    with pytest.raises(ModelError, match=name):
        dataclasses.replace(gp, **{name: value})


def test_fixture_loads() -> None:
    params = fitfile.load(FIXTURE)
    assert params.gp.is_a == 1.0e-16 and params.shape.knee_fraction == 0.05
    assert "not a fit" in params.source


@pytest.mark.parametrize("mangle, message", [
    (lambda text: None, "no such fit file"),
    (lambda text: text.replace("[gp]", "[gp"), "not valid TOML"),
    (lambda text: text.replace("[waveform]", "[shape]"), "unknown sections"),
    (lambda text: text.replace("ikf_a  = 0.02", "ikf_a  = \"0.02\""), "must be a number"),
    (lambda text: text.replace("bf     = 500.0\n", ""), "lacks"),
    (lambda text: text.replace("bf     = 500.0", "bf     = 500.0\nbx     = 1.0"), "unknown keys"),
    (lambda text: text.replace("is_a   = 1.0e-16", "is_a   = -1.0e-16"), "is_a must be > 0"),
    (lambda text: text.replace("knee_fraction = 0.05", "knee_fraction = 1.5"), "knee_fraction"),
])
def test_garbled_fit_file_fails(tmp_path: Path, mangle, message: str) -> None:
    target = tmp_path / "fit.toml"
    text = mangle(FIXTURE.read_text())
    if text is not None:
        target.write_text(text)
    with pytest.raises(FitFileError, match=message):
        fitfile.load(target)


# ---- junction: charges and derivatives ------------------------------------------------

def test_depletion_charge_is_the_integral_of_its_capacitance() -> None:
    v = np.linspace(-1.0, 0.89, 100001)
    q, c = device.depletion(v, 18e-15, 0.9, 0.12, 0.8)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (c[1:] + c[:-1]) * np.diff(v))])
    assert np.max(np.abs((q - q[0]) - integral)) < 1e-6 * q.max()


def test_depletion_capacitance_is_continuous_at_fc() -> None:
    v_fc = 0.8 * 0.9
    _, c = device.depletion(np.array([v_fc - 1e-9, v_fc + 1e-9]), 18e-15, 0.9, 0.12, 0.8)
    assert c[0] == pytest.approx(c[1], rel=1e-7, abs=0)
    assert c[0] == pytest.approx(18e-15 / (1 - 0.8) ** 0.12, rel=1e-7, abs=0)


@pytest.mark.parametrize("u", [0.45, 0.7, 0.85, 0.95])
def test_analytic_derivatives_match_finite_differences(gp: GpParams, u: float) -> None:
    du = 1e-6
    lo, mid, hi = (device.junction(gp, np.array([x])) for x in (u - du, u, u + du))
    for value, slope in (("ic_a", "gm_s"), ("ib_a", "gb_s"), ("q_be_c", "c_be_f"), ("q_bc_c", "c_bc_f")):
        numeric = (getattr(hi, value) - getattr(lo, value)) / (2 * du)
        assert getattr(mid, slope) == pytest.approx(numeric, rel=1e-5, abs=0), value


def test_eq5_is_the_charge_derivative_at_low_injection(gp: GpParams) -> None:
    # Eq. 5 leaves out the derivatives of TFF and NqB; with XTF = 0 and Early far away they vanish
    flat = dataclasses.replace(gp, xtf=0.0, var_v=1e6, vaf_v=1e6)
    u = np.array([0.5, 0.6, 0.7])
    assert device.c_be_eq5(flat, u) == pytest.approx(device.junction(flat, u).c_be_f, rel=1e-3, abs=0)


def test_eq5_differs_where_the_transit_time_moves(gp: GpParams) -> None:
    u = np.array([0.85])
    assert abs(device.c_be_eq5(gp, u)[0] / device.junction(gp, u).c_be_f[0] - 1) > 0.05


# ---- DC: external to internal and back ---------------------------------------------

def test_dc_inverse_round_trip(gp: GpParams) -> None:
    v = np.array([0.5, 0.6, 0.7, 0.8, 0.9])
    assert device.external_for_current(gp, device.dc_current(gp, v)) == pytest.approx(v, abs=1e-8)


def test_dc_drop_over_rb_and_re(gp: GpParams) -> None:
    v_ext = np.array([0.85])
    u = device.dc_internal(gp, v_ext)
    j = device.junction(gp, u)
    drop = gp.re_ohm * (j.ic_a + j.ib_a) + gp.rb_ohm * j.ib_a
    assert u + drop == pytest.approx(v_ext, abs=1e-9)
    assert drop[0] > 5e-3  # several mA through 3.5 Ohm


@pytest.mark.parametrize("current", [0.0, -1e-3, float("nan")])
def test_current_to_invert_must_be_positive(gp: GpParams, current: float) -> None:
    with pytest.raises(ModelError):
        device.external_for_current(gp, np.array([current]))


# ---- periodic LO solution: an exponential device in closed form -------------------------

@pytest.mark.parametrize("v_b, a_l", [(0.55, 0.3), (0.65, 0.1)])
def test_exponential_device_closed_form(v_b: float, a_l: float) -> None:
    p = ideal(bf=100.0)
    solution = device.lo_periodic(p, v_b, a_l, F_LO)
    scale = p.is_a * math.exp(v_b / p.vt_v)
    x = a_l / p.vt_v
    assert solution.i_dc_a == pytest.approx(scale * iv(0, x) - p.is_a, rel=1e-6)
    assert solution.ib_dc_a == pytest.approx((scale * iv(0, x) - p.is_a) / 100.0, rel=1e-6)
    assert solution.i_pk_a == pytest.approx(p.is_a * math.expm1((v_b + a_l) / p.vt_v), rel=1e-6)
    assert mixer.gmc_refined(solution) == pytest.approx(scale * iv(1, x) / p.vt_v, rel=1e-6)


def test_steps_per_period_converge(gp: GpParams) -> None:
    coarse = device.lo_periodic(gp, 0.56, 0.3, F_LO)
    fine = device.lo_periodic(gp, 0.56, 0.3, F_LO, steps=256)
    assert coarse.i_dc_a == pytest.approx(fine.i_dc_a, rel=2e-3)
    assert coarse.i_pk_a == pytest.approx(fine.i_pk_a, rel=3e-3)
    assert mixer.gmc_refined(coarse) == pytest.approx(mixer.gmc_refined(fine), rel=1e-3)


def test_charge_lowers_the_peak(gp: GpParams) -> None:
    # RB and the base charge hold V_be back at 21 GHz, so the peak sits under the DC curve's
    solution = device.lo_periodic(gp, 0.56, 0.3, F_LO)
    dc_peak = device.dc_current(gp, np.array([0.86]))[0]
    assert 0.9 * dc_peak < solution.i_pk_a < dc_peak


def test_grid_shape_is_kept(gp: GpParams) -> None:
    v_b, a_l = np.meshgrid([0.5, 0.55, 0.6], [0.2, 0.3])
    solution = device.lo_periodic(gp, v_b, a_l, F_LO)
    assert solution.ic_a.shape == (2, 3, device.STEPS_PER_PERIOD)
    single = device.lo_periodic(gp, 0.55, 0.3, F_LO)
    assert solution.i_dc_a[1, 1] == pytest.approx(float(single.i_dc_a), rel=1e-7)


def test_unsettled_solution_fails(gp: GpParams, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(device, "PERIODS_MAX", 1)
    with pytest.raises(ModelError, match="periodic"):
        device.lo_periodic(gp, 0.56, 0.3, F_LO)


def test_unconverged_newton_fails(gp: GpParams, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(device, "NEWTON_ITERATIONS_MAX", 1)
    with pytest.raises(ModelError, match="Newton"):
        device.lo_periodic(gp, 0.56, 0.3, F_LO)


@pytest.mark.parametrize("v_b, a_l, steps", [(0.56, -0.01, 64), (0.56, float("nan"), 64), (0.56, 0.3, 8)])
def test_bad_drive_is_refused(gp: GpParams, v_b: float, a_l: float, steps: int) -> None:
    with pytest.raises(ModelError):
        device.lo_periodic(gp, v_b, a_l, F_LO, steps=steps)


# ---- collector level a point ------------------------------------------------------------

def test_a_level_per_point_is_the_fit_held_there(gp: GpParams) -> None:
    levels = np.array([0.8, 0.3, 0.1])
    per_point = device.lo_periodic(gp, 0.62, 0.3, F_LO, vce_v=levels)
    for k, level in enumerate(levels):
        held = device.lo_periodic(dataclasses.replace(gp, vce_v=level), 0.62, 0.3, F_LO)
        assert per_point.i_dc_a[k] == pytest.approx(float(held.i_dc_a), rel=1e-9)
        assert per_point.ic_a[k] == pytest.approx(held.ic_a, rel=1e-9)
    assert np.array_equal(per_point.vce_v, levels)
    # no level given: the fit's own, as before
    assert np.all(device.lo_periodic(gp, [0.5, 0.6], 0.3, F_LO).vce_v == gp.vce_v)


def test_dc_solves_take_a_level_per_point(gp: GpParams) -> None:
    levels = np.array([0.8, 0.15])
    current = device.dc_current(gp, np.array([0.85, 0.85]), levels)
    for k, level in enumerate(levels):
        held = dataclasses.replace(gp, vce_v=level)
        assert current[k] == pytest.approx(float(device.dc_current(held, np.array([0.85]))[0]), rel=1e-12)
        back = device.external_for_current(gp, current[k:k + 1], levels[k:k + 1])
        assert back[0] == pytest.approx(0.85, abs=1e-9)
    # a low collector level raises NqB through the reverse current, so the current falls
    assert current[1] < current[0]


@pytest.mark.parametrize("level", [0.0, -0.1, float("nan")])
def test_a_bad_collector_level_is_refused(gp: GpParams, level: float) -> None:
    with pytest.raises(ModelError, match="collector level"):
        device.lo_periodic(gp, 0.56, 0.3, F_LO, vce_v=[0.5, level])


# ---- peak of a sampled period: unequal values, both orders -----------------------------

@pytest.mark.parametrize("top", [0, 1, 7, 15])
@pytest.mark.parametrize("lean", [-0.3, 0.0, 0.3])
def test_periodic_peak_recovers_a_parabola(top: int, lean: float) -> None:
    # samples of -(n - n0)^2 + 5 around the top, wrapped over 16 samples
    n = np.arange(16)
    distance = (n - (top + lean) + 8) % 16 - 8
    samples = 5.0 - distance ** 2
    assert device.periodic_peak(samples) == pytest.approx(5.0, abs=1e-12)


def test_periodic_peak_of_a_flat_top() -> None:
    assert device.periodic_peak(np.array([1.0, 3.0, 3.0, 3.0, 1.0])) == 3.0


def test_a_stack_of_devices_solves_as_each_alone() -> None:
    fixture = fitfile.load(ROOT / "tests" / "cases" / "model_fixture.toml").gp
    other = dataclasses.replace(fixture, is_a=fixture.is_a * 3, re_ohm=1.5, temp_c=85.0)
    v_b = [np.array([0.50, 0.55, 0.60]), np.array([0.45, 0.52])]
    alone = [device.lo_periodic(p, v, 0.3, 21e9) for p, v in zip((fixture, other), v_b)]
    stacked = device.lo_periodic(device.stack([fixture, other], [3, 2]), np.concatenate(v_b), 0.3, 21e9)
    for name in ("i_dc_a", "i_pk_a"):
        together = np.concatenate([getattr(s, name) for s in alone])
        assert np.allclose(getattr(stacked, name), together, rtol=1e-9, atol=0)
    assert np.allclose(mixer.gmc_refined(stacked), np.concatenate([mixer.gmc_refined(s) for s in alone]), rtol=1e-9, atol=0)
    assert np.allclose(device.external_for_current(device.stack([fixture, other], [1, 1]), np.array([1e-3, 1e-3])),
                       [device.external_for_current(p, np.array([1e-3]))[0] for p in (fixture, other)], rtol=1e-12, atol=0)


@pytest.mark.parametrize("devices, counts", [(2, [3]), (2, [3, 0]), (0, [])])
def test_a_stack_needs_a_count_of_at_least_one_a_device(devices: int, counts: list[int]) -> None:
    fixture = fitfile.load(ROOT / "tests" / "cases" / "model_fixture.toml").gp
    with pytest.raises(device.ModelError, match="a stack needs"):
        device.stack([fixture] * devices, counts)


# ---- the free collector: transport, epi and node solve ------------------------------------

@pytest.mark.parametrize("u, w", [(0.7, 0.8), (0.9, 0.3), (0.95, 0.05), (0.85, -0.02)])
def test_intrinsic_partials_match_finite_differences(gp: GpParams, u: float, w: float) -> None:
    d = 1e-6
    k = device.intrinsic(gp, np.array([u]), np.array([w]))
    for wrt, (lo, hi) in (("u", ((u - d, w), (u + d, w))), ("w", ((u, w - d), (u, w + d)))):
        a = device.intrinsic(gp, np.array([lo[0]]), np.array([lo[1]]))
        b = device.intrinsic(gp, np.array([hi[0]]), np.array([hi[1]]))
        for value in ("i_t", "i_be", "i_bc", "q_be", "q_bc"):
            numeric = (getattr(b, value) - getattr(a, value)) / (2 * d)
            name = f"{value}_{wrt}"
            if value in ("i_be",) and wrt == "w":
                assert numeric == pytest.approx(0.0, abs=1e-12)
                continue
            if value == "i_bc" and wrt == "w":
                analytic = -k.i_bc_u
            else:
                analytic = getattr(k, name)
            assert analytic == pytest.approx(numeric, rel=1e-5, abs=1e-15), name


@pytest.mark.parametrize("v_rci, v_bci, v_bcx", [(0.1, 0.5, 0.4), (0.02, 0.85, 0.83), (-0.05, 0.9, 0.95)])
def test_epi_partials_match_finite_differences(gp: GpParams, v_rci: float, v_bci: float, v_bcx: float) -> None:
    d = 1e-7
    e = device.epi(gp, np.array([v_rci]), np.array([v_bci]), np.array([v_bcx]))
    for name, shift in (("i_r", (d, 0, 0)), ("i_i", (0, d, 0)), ("i_x", (0, 0, d))):
        hi = device.epi(gp, *(np.array([v + s]) for v, s in zip((v_rci, v_bci, v_bcx), shift))).i
        lo = device.epi(gp, *(np.array([v - s]) for v, s in zip((v_rci, v_bci, v_bcx), shift))).i
        assert getattr(e, name) == pytest.approx((hi - lo) / (2 * d), rel=1e-5, abs=1e-9), name


def test_epi_without_injection_is_a_resistor_that_saturates_in_velocity(gp: GpParams) -> None:
    # GAMM = 0: Kull's ohmic current v / RCI, cut by 1 / sqrt(1 + (RCI i / (VO D))^2) with
    # D = 1 + sqrt(v^2 + 0.01) / (2 VO HRCF); by hand at 0.1 V over 6.5 Ohm, VO 0.8 V, HRCF 1000
    flat = dataclasses.replace(gp, gamm=0.0)
    i = float(device.epi(flat, np.array([0.1]), np.array([0.3]), np.array([0.2])).i[0])
    ohmic = 0.1 / 6.5
    d = 1 + math.sqrt(0.1 ** 2 + 0.01) / (2 * 0.8 * 1000)
    assert i == pytest.approx(ohmic / math.sqrt(1 + (6.5 * ohmic / (0.8 * d)) ** 2), rel=1e-12)
    # the injected carriers lower the epi's resistance when its inner end is forward-biased
    modulated = float(device.epi(gp, np.array([0.1]), np.array([0.95]), np.array([0.85])).i[0])
    assert modulated > 1.5 * float(device.epi(gp, np.array([0.1]), np.array([0.3]), np.array([0.2])).i[0])


def test_a_static_point_meets_every_node_equation(gp: GpParams) -> None:
    v_be, v_ce = np.array([0.8, 0.95, 0.95]), np.array([0.8, 0.8, 0.08])
    n = device.static_point(gp, v_be, v_ce)
    i_b = n.k.i_be + n.k.i_bc
    i_c = n.k.i_t - n.k.i_bc
    assert n.e.i == pytest.approx(i_c, rel=1e-9)
    assert v_be == pytest.approx(n.u + gp.re_ohm * (i_b + i_c) + gp.rb_ohm * i_b, abs=1e-9)
    assert v_ce == pytest.approx(n.x + gp.re_ohm * (i_b + i_c) + gp.rc_ohm * n.e.i, abs=1e-9)
    # saturated at 80 mV: less collector current than at 0.8 V, and more base current
    ic, ib = device.static_currents(gp, v_be, v_ce)
    assert ic[2] < 0.7 * ic[1] and ib[2] > ib[1]


def test_without_lo_there_is_no_conversion(gp: GpParams) -> None:
    # a time-invariant device can't move the RF to the IF
    solution = device.lo_periodic(gp, 0.7, 0.0, F_LO)
    converted = device.conversion(solution, 26e9)
    assert abs(converted.i_if[()]) < 1e-12
    assert abs(device.conversion(device.lo_periodic(gp, 0.7, 0.3, F_LO), 26e9).i_if[()]) > 1e-3


def test_the_if_voltage_is_the_load_across_the_if_current(gp: GpParams) -> None:
    r, c = 317.0, 300e-15
    solution = device.lo_periodic(gp, np.array([0.56]), 0.3, F_LO, load=device.CollectorLoad(r, c, 1.08))
    converted = device.conversion(solution, 26e9)
    z = r / (1 + 2j * math.pi * 5e9 * r * c)
    assert converted.v_if[0] == pytest.approx(-z * converted.i_if[0], rel=1e-12)


def test_a_collector_junction_follows_the_level() -> None:
    load = device.CollectorLoad(300.0, 100e-15, 1.08, (20e-15, 0.5, 0.3, 0.5))
    low, high = load.capacitance_f(np.array([0.2, 0.9]))
    assert low == pytest.approx(100e-15 + 20e-15 / (1 + 0.2 / 0.5) ** 0.3, rel=1e-12)
    assert high < low


def test_a_split_gives_back_each_part(gp: GpParams) -> None:
    solution = device.lo_periodic(gp, np.array([0.5, 0.55, 0.6]), 0.3, F_LO,
                                  load=device.CollectorLoad(np.array([300.0, 300.0, 320.0]), 300e-15, 1.08))
    first, second = device.split_points(solution, [1, 2])
    assert first.vce_v.shape == (1,) and second.v_c_v.shape == (2, device.STEPS_PER_PERIOD)
    assert second.load.r_ohm[1] == 320.0 and second.linear.g_b_u.shape == (2, device.STEPS_PER_PERIOD)
    assert np.array_equal(np.concatenate([first.i_dc_a, second.i_dc_a]), solution.i_dc_a)
