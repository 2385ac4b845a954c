# ------------------------------------------------------------------------------
# test_p1db.py
# The compression bench's reading and the model's IP1dB
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import iv

from pickmixbias.fitter import fitfile
from pickmixbias.model import mixer
from pickmixbias.benches import p1db
from pickmixbias.model import linearity
from pickmixbias.model import tones
from pickmixbias.benches.benchpost import BenchError
from pickmixbias.model.params import ModelParams

from conftest import ROOT
from test_device import ideal

FIXTURE = ROOT / "tests" / "cases" / "model_fixture.toml"
STEPS_A_R = np.array([0.002, 0.02, 0.03, 0.04, 0.05])


# ------------------------------------------------------------------------------
# the 1 dB point between steps
# ------------------------------------------------------------------------------

def test_a_cubic_law_is_read_exactly() -> None:
    # G = -k A^2 is linear in A^2, so the reading is exact between any two steps
    k = 1.0 / 0.042 ** 2
    gain = -k * STEPS_A_R ** 2
    assert p1db.crossing(STEPS_A_R, gain - gain[0], -1.0) == pytest.approx(math.sqrt(1 / k + STEPS_A_R[0] ** 2), rel=1e-12)


def test_the_first_step_under_the_level_is_taken() -> None:
    # under at 0.03, back over at 0.04, under again at 0.05: the first crossing stands
    gain = np.array([0.0, -0.5, -1.5, -0.8, -1.2])
    low, high = 0.02 ** 2, 0.03 ** 2
    expected = math.sqrt(low + 0.5 * (high - low) / 1.0)
    assert p1db.crossing(STEPS_A_R, gain, -1.0) == pytest.approx(expected, rel=1e-12)
    # the same gains with the dip last: the crossing moves to the last cell
    later = np.array([0.0, -0.5, -0.8, -0.9, -1.5])
    low, high = 0.04 ** 2, 0.05 ** 2
    assert p1db.crossing(STEPS_A_R, later, -1.0) == pytest.approx(math.sqrt(low + 0.1 / 0.6 * (high - low)), rel=1e-12)


@pytest.mark.parametrize("last, reaches", [(-1.0 - 1e-9, True), (-1.0, True), (-1.0 + 1e-9, False)])
def test_a_step_just_past_one_db_counts_and_one_just_short_fails(last: float, reaches: bool) -> None:
    gain = np.array([0.0, -0.2, -0.4, -0.7, last])
    if reaches:
        assert p1db.crossing(STEPS_A_R, gain, -1.0) == pytest.approx(0.05, rel=1e-6)
    else:
        with pytest.raises(BenchError, match="never reach 1 dB"):
            p1db.crossing(STEPS_A_R, gain, -1.0)


@pytest.mark.parametrize("a_r, gain, match", [
    ([0.002, 0.03, 0.02, 0.05], [0.0, -0.5, -0.7, -1.5], "does not rise"),
    ([0.002, 0.02, 0.02, 0.05], [0.0, -0.5, -0.7, -1.5], "does not rise"),
    ([0.002, 0.02, 0.03, 0.05], [0.0, -0.5, math.nan, -1.5], "not a finite number"),
    ([0.002], [0.0], "two or more steps"),
    ([0.002, 0.02, 0.03], [0.0, -0.5], "two or more steps"),
    ([0.002, 0.02, 0.03], [-1.2, -1.5, -2.0], "first step is already"),
])
def test_a_garbled_or_short_curve_fails(a_r, gain, match) -> None:
    with pytest.raises(BenchError, match=match):
        p1db.crossing(np.array(a_r), np.array(gain), -1.0)


@pytest.mark.parametrize("gain, message", [
    ([-1.2, -1.5, -2.0], "the first step is already -1.200 dB, at or under -1 dB"),
    ([-2.0, -1.5, -1.2], "the first step is already -2.000 dB, at or under -1 dB"),
    ([0.0, -0.9, -0.4], "the steps never reach 1 dB of compression: the last is -0.400 dB at A_R = 30.00 mV"),
    ([0.0, -0.4, -0.9], "the steps never reach 1 dB of compression: the last is -0.900 dB at A_R = 30.00 mV"),
])
def test_a_curve_message_names_its_own_step(gain, message: str) -> None:
    with pytest.raises(BenchError, match=f"^{re.escape(message)}$"):
        p1db.crossing(np.array([0.002, 0.02, 0.03]), np.array(gain), -1.0)


# ------------------------------------------------------------------------------
# one step's window
# ------------------------------------------------------------------------------

def synthetic_step(end_s: float, a_r: float = 0.04, gm_s: float = 0.012, v_b: float = 0.54, i_dc: float = 0.55e-3,
                   drift_v_per_s: float = 0.0, z_if: float = 90.0):
    n = 3 * tones.samples_per_window() + 1
    t = end_s - 3e-9 + np.arange(n) * tones.STEP_S
    lo = 2 * math.pi * tones.F_LO_HZ * t
    rf = 2 * math.pi * tones.F_RF_HZ * t
    i_if = gm_s * a_r * np.cos(rf - lo)
    w = {
        "v(rfin)": v_b + drift_v_per_s * (t - t[0]) + 0.3 * np.cos(lo) + a_r * np.cos(rf),
        "v(ifout)": 0.9 - z_if * i_if,
        "v(xdut.vbias)": np.full(n, 0.7),
        "icore": i_dc + i_if + 1e-3 * np.cos(lo),
    }
    return t, w


def test_a_step_reads_its_tones_and_levels() -> None:
    t, w = synthetic_step(150e-9)
    f = p1db.step_figures(t, w, 150e-9, 20e-9)
    assert f["a_r_v"] == pytest.approx(0.04, rel=1e-9)
    assert f["a_l_v"] == pytest.approx(0.3, rel=1e-9)
    assert f["gmc_s"] == pytest.approx(0.012, rel=1e-9)
    assert f["gc_db"] == pytest.approx(20 * math.log10(0.012 * 90), abs=1e-9)
    assert f["i_dc_a"] == pytest.approx(0.55e-3, rel=1e-9)
    assert f["v_b_v"] == pytest.approx(0.54, abs=1e-9)


def test_a_step_still_moving_fails() -> None:
    # 0.03 mV/ns x 20 ns = 0.6 mV left, over the 0.5 mV of bias_settled; 0.02 mV/ns passes
    t, w = synthetic_step(150e-9, drift_v_per_s=0.03e-3 / 1e-9)
    with pytest.raises(BenchError, match="not settled"):
        p1db.step_figures(t, w, 150e-9, 20e-9)
    t, w = synthetic_step(150e-9, drift_v_per_s=0.02e-3 / 1e-9)
    assert p1db.step_figures(t, w, 150e-9, 20e-9)["residual_v"] == pytest.approx(0.4e-3, rel=1e-6)


@pytest.mark.parametrize("end_s", [149e-9, 151e-9, 150e-9 - 0.26e-12, 150e-9 + 0.26e-12])
def test_a_step_that_ends_elsewhere_fails(end_s: float) -> None:
    t, w = synthetic_step(150e-9)
    message = f"the step's samples end at 150.0000 ns, not at its end {end_s * 1e9:.4f} ns"
    with pytest.raises(BenchError, match=f"^{re.escape(message)}$"):
        p1db.step_figures(t, w, end_s, 20e-9)


@pytest.mark.parametrize("end_s", [150e-9 - 0.24e-12, 150e-9 + 0.24e-12])
def test_a_step_ending_within_a_quarter_sample_is_read(end_s: float) -> None:
    t, w = synthetic_step(150e-9)
    assert p1db.step_figures(t, w, end_s, 20e-9)["a_r_v"] == pytest.approx(0.04, rel=1e-9)


def test_a_step_off_a_l_fails() -> None:
    t, w = synthetic_step(150e-9)
    w["v(rfin)"] = w["v(rfin)"] + 0.004 * np.cos(2 * math.pi * tones.F_LO_HZ * t)
    with pytest.raises(BenchError, match="A_L at rfin"):
        p1db.step_figures(t, w, 150e-9, 20e-9)


# ------------------------------------------------------------------------------
# the run's figures
# ------------------------------------------------------------------------------

def steps_of(a_r, gc_db):
    return [{"a_r_v": a, "gc_db": g, "gmc_s": 0.012, "i_dc_a": 0.55e-3, "v_b_v": 0.54, "residual_v": 1e-5}
            for a, g in zip(a_r, gc_db)]


def test_figures_are_relative_to_the_reference_step() -> None:
    f = p1db.figures(steps_of(STEPS_A_R, [0.6, 0.4, -0.1, -0.3, -1.0]))
    # 0.9 and 1.6 dB under the reference's 0.6 dB at 0.04 and 0.05: a seventh of the way in A^2
    low, high = 0.04 ** 2, 0.05 ** 2
    expected = math.sqrt(low + (-0.9 + 1.0) / (-0.9 + 1.6) * (high - low))
    assert f["ip1db_mv"] == pytest.approx(expected * 1e3, rel=1e-12)
    assert f["compression_db_0"] == 0.0 and f["compression_db_4"] == pytest.approx(-1.6)


@pytest.mark.parametrize("first", [0.0019, 0.00211])
def test_a_reference_off_2_mv_fails(first: float) -> None:
    a_r = STEPS_A_R.copy()
    a_r[0] = first
    message = f"the reference step's A_R is {first * 1e3:.3f} mV, not 2 mV within 5 %"
    with pytest.raises(BenchError, match=f"^{re.escape(message)}$"):
        p1db.figures(steps_of(a_r, [0.6, 0.4, -0.1, -0.4, -1.0]))


@pytest.mark.parametrize("count", [0, 1])
def test_a_run_of_the_reference_alone_fails(count: int) -> None:
    with pytest.raises(BenchError, match=f"^{count} steps, need the reference and at least one more$"):
        p1db.figures(steps_of(STEPS_A_R[:count], [0.6][:count]))


def test_the_model_error_is_its_size_in_db_either_way() -> None:
    steps = steps_of(STEPS_A_R, [0.0, -0.2, -0.5, -1.0, -1.5])
    for model_v, error in ((0.08, 6.0206), (0.02, 6.0206)):
        model = p1db.ModelIp1db(model_v, 0.08, 0.54, 0.9, 0.012, 0.55e-3)
        assert p1db.figures(steps, model)["ip1db_model_error_db"] == pytest.approx(error, abs=1e-4)


# ------------------------------------------------------------------------------
# the deck's schedule and its files
# ------------------------------------------------------------------------------

def test_the_schedule_holds_each_step_for_its_windows() -> None:
    ends = p1db.step_ends_s()
    assert ends[0] == p1db.FIRST_END_S and len(ends) == len(p1db.STEP_SOURCE_V)
    assert np.allclose(np.diff(ends), p1db.HOLD_S)
    words = [float(x) for x in p1db.source_pwl().split()]
    times, values = words[0::2], words[1::2]
    assert times == sorted(times) and values[-1] == p1db.STEP_SOURCE_V[-1]
    # every step is flat over its last 3 windows
    for k, end in enumerate(ends):
        assert np.interp(end - 3e-9, times, values) == pytest.approx(p1db.STEP_SOURCE_V[k])
        assert np.interp(end, times, values) == pytest.approx(p1db.STEP_SOURCE_V[k])


def test_prepare_writes_the_steps_and_the_core_sum(tmp_path) -> None:
    probes = ".save @q.xdut.x1.qnpn13g2[ic] @q.xdut.x1.qnpn13g2[ib] @q.xdut.x2.qnpn13g2[ic] @q.xdut.xr.qnpn13g2[ib]\n"
    ends = p1db.prepare(tmp_path, probes)
    text = (tmp_path / p1db.STEPS_FILE).read_text()
    assert "set p1db_icore = ( @q.xdut.x1.qnpn13g2[ic] + @q.xdut.x2.qnpn13g2[ic] )" in text
    assert [e for e, _ in p1db.read_steps(tmp_path)] == ends


def test_no_collector_probe_fails(tmp_path) -> None:
    with pytest.raises(BenchError, match="no core collector-current probe"):
        p1db.prepare(tmp_path, ".save @q.xdut.xr.qnpn13g2[ib]\n")


@pytest.mark.parametrize("text, match", [
    (None, "the run's steps are missing"),
    ("", "fewer than 2 steps, or their ends do not rise"),
    ("130000 0.002\n", "fewer than 2 steps, or their ends do not rise"),
    ("130000 0.002\n150000\n", "garbled steps file at '150000'"),
    ("130000 0.002\nx 0.016\n", "garbled steps file at 'x 0.016'"),
    ("130000 0.002\n150000 0.016 1\n", "garbled steps file at '150000 0.016 1'"),
    ("150000 0.002\n130000 0.016\n", "fewer than 2 steps, or their ends do not rise"),
    ("130000 0.002\n130000 0.016\n", "fewer than 2 steps, or their ends do not rise"),
])
def test_a_garbled_or_short_steps_file_fails(tmp_path, text: str | None, match: str) -> None:
    if text is not None:
        (tmp_path / p1db.STEPS_TABLE).write_text(text)
    with pytest.raises(BenchError, match=re.escape(match)):
        p1db.read_steps(tmp_path)


def test_a_missing_step_file_fails(tmp_path) -> None:
    p1db.prepare(tmp_path, ".save @q.xdut.x1.qnpn13g2[ic]\n")
    with pytest.raises(BenchError, match="waveform file missing"):
        p1db.measure(tmp_path, None, tau_s=20e-9)


# ------------------------------------------------------------------------------
# the model
# ------------------------------------------------------------------------------

def exponential() -> ModelParams:
    return ModelParams(gp=ideal(), shape=fitfile.load(FIXTURE).shape)


def bessel_gain(a_r_v: float, vt: float) -> float:
    """gm_c of an exponential device with its DC current held, over the small-signal value: 2 I1(x) / (x I0(x))."""
    x = a_r_v / vt
    return 2 * iv(1, x) / (x * iv(0, x))


def test_held_dc_on_an_exponential_device_is_the_bessel_form() -> None:
    # I_DC = Is e^(V_b/V_T) I0(a_L) I0(a_R), I_IF = 2 Is e^(V_b/V_T) I1(a_L) I1(a_R)
    p = exponential()
    vt, i_dc, v_c = p.gp.vt_v, 0.55e-3, 0.9
    a_r = np.array([0.002, 0.02, 0.045, 0.08])
    h = linearity.held(p, a_r, i_dc, v_c)
    a_l = linearity.A_L_V / vt
    v_b = vt * np.log(i_dc / (p.gp.is_a * iv(0, a_l) * iv(0, a_r / vt)))
    gmc = 2 * i_dc * iv(1, a_l) * iv(1, a_r / vt) / (iv(0, a_l) * iv(0, a_r / vt) * a_r)
    assert h.v_b_v == pytest.approx(v_b, abs=2e-6)
    assert h.gmc_s == pytest.approx(gmc, rel=2e-4)
    assert h.i_dc_a == pytest.approx(i_dc, rel=1e-6)


def test_the_model_ip1db_of_an_exponential_device() -> None:
    p = exponential()
    vt = p.gp.vt_v
    load = mixer.IfLoad(r_ohm=300.0, c_farad=300e-15)
    i_dc = 0.55e-3
    expected = brentq(lambda a: 20 * math.log10(bessel_gain(a, vt) / bessel_gain(0.002, vt)) + 1.0, 0.01, 0.2)
    got = linearity.ip1db(p, load, i_dc)
    assert got.refined_v == pytest.approx(expected, rel=1e-3)
    assert got.v_c_v == pytest.approx(1.08 - i_dc * 300.0)
    # at V_b held the same device expands: 2 I1(x)/x over 1
    fixed = linearity.fixed(p, np.array([0.002, 0.045]), got.v_b_v, got.v_c_v)
    assert 20 * math.log10(fixed.gmc_s[1] / fixed.gmc_s[0]) > 0.5


def test_a_small_rf_gives_the_quasi_static_gm_c() -> None:
    # the static drive reproduces each sample's internal V_be, so with no RF the DC current is the
    # periodic solution's, and a small RF gives the quasi-static g1/2 of those DC points
    p = fitfile.load(FIXTURE)
    solution = p1db.device.lo_periodic(p.gp, 0.55, 0.3, tones.F_LO_HZ)
    static = linearity.static_drive(p.gp, solution)
    nodes = p1db.device.static_point(p.gp, static.v_be_v, static.v_ce_v, static.nodes)
    _, g = p1db.device.quasi_static(p.gp, nodes)
    steps = g.shape[-1]
    g1_half = abs(np.mean(g * np.exp(-2j * math.pi * np.arange(steps) / steps)))
    two = linearity.with_rf(p.gp, solution, 1e-5)
    assert two.i_if_a / 1e-5 == pytest.approx(g1_half, rel=1e-4)
    assert linearity.with_rf(p.gp, solution, 0.0).i_dc_a == pytest.approx(float(solution.i_dc_a), rel=1e-6)
    # the quasi-static gm_c stands within a few per cent of the conversion matrix's
    assert g1_half == pytest.approx(float(mixer.gmc_refined(solution)), rel=0.05)


def test_a_model_that_never_compresses_fails() -> None:
    p = exponential()
    load = mixer.IfLoad(r_ohm=300.0, c_farad=300e-15)
    with pytest.raises(p1db.device.ModelError, match="never 1 dB under"):
        linearity.ip1db(p, load, 0.55e-3, scan_v=np.array([0.004, 0.008, 0.012]))


def test_the_command_prints_both_ip1db(capsys) -> None:
    from pickmixbias import cli

    fit = str(ROOT / "data" / "fits" / "npn13g2_nx1x8_typ_27c.toml")
    assert cli.main(["ip1db", fit, "--idc", "0.55e-3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 30 < float(printed["ip1db_refined_mv"]) < 55 < 70 < float(printed["ip1db_paper_mv"])
    assert cli.main(["ip1db", fit, "--idc=-1e-3"]) == 2
    assert "held DC current must be finite and > 0" in capsys.readouterr().err
