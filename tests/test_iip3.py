# ------------------------------------------------------------------------------
# test_iip3.py
# The two-tone bench's extrapolation, steps and files
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from pickmixbias.benches import iip3, p1db
from pickmixbias.benches.benchpost import BenchError, tone_phasor
from pickmixbias.benches.peak import Corners
from pickmixbias.model import tones

from conftest import ROOT

G1_S = 0.012
IIP3_V = 0.22
G3_S_PER_V2 = -4 * G1_S / (3 * IIP3_V ** 2)     # compressive, IIP3^2 = 4 g1 / (3 |g3|)
STEPS_A_R = (0.008, 0.011, 0.015)
ENDS_S = (130e-9, 150e-9, 170e-9)
TAU_S = 20e-9
RUN_PROBES = ".save @q.xdut.xqm0.qnpn13g2[ic] @q.xdut.xqm0.qnpn13g2[ib] @q.xdut.xqr0.qnpn13g2[ib]\n"


# ------------------------------------------------------------------------------
# made-up steps: a cubic in front of an ideal multiplier
# ------------------------------------------------------------------------------

def cubic_step(end_s: float, a_r1_v: float, a_r2_v: float | None = None, g3: float = G3_S_PER_V2,
               ramp_a_per_s: float = 0.0, a_l_v: float = 0.3, drift_v_per_s: float = 0.0):
    """Three windows and one sample before end_s: the RF tones through i = g1 x + g3 x^3, then times
    2 cos(LO), so that each RF product lands at its IF with its own amplitude."""
    a_r2_v = a_r1_v if a_r2_v is None else a_r2_v
    n = 3 * tones.samples_per_window() + 1
    t = end_s - (n - 1 - np.arange(n)) * tones.STEP_S
    w = 2 * math.pi * t
    x = a_r1_v * np.cos(w * tones.F_RF_HZ) + a_r2_v * np.cos(w * iip3.F_RF2_HZ)
    i_rf = G1_S * x + g3 * x ** 3
    i_core = 0.55e-3 + 2 * i_rf * np.cos(w * tones.F_LO_HZ) + ramp_a_per_s * (t - t[0])
    return t, {
        "v(rfin)": 0.545 + drift_v_per_s * (t - t[0]) + a_l_v * np.cos(w * tones.F_LO_HZ) + x,
        "v(ifout)": 0.9 - 80.0 * i_core,
        "v(xdut.vbias)": np.full(n, 0.7),
        "icore": i_core,
    }


def cubic_reading(a_v: float, g3: float = G3_S_PER_V2) -> float:
    """One step's intercept by hand: the fundamental g1 A + 9/4 g3 A^3 and IM3 3/4 |g3| A^3."""
    fundamental = G1_S * a_v + 9 / 4 * g3 * a_v ** 3
    return math.sqrt(fundamental * a_v * a_v / (3 / 4 * abs(g3) * a_v ** 3))


def cubic_steps(amplitudes=STEPS_A_R, **kw) -> list[dict]:
    return [iip3.step_figures(*cubic_step(end, a, **kw), end, TAU_S) for end, a in zip(ENDS_S, amplitudes)]


def test_a_cubic_of_known_iip3_is_read_back() -> None:
    f = iip3.figures(cubic_steps())
    by_hand = math.exp(np.mean([math.log(cubic_reading(a)) for a in STEPS_A_R]))
    assert f["iip3_low_mv"] == pytest.approx(by_hand * 1e3, rel=1e-9)
    assert f["iip3_high_mv"] == pytest.approx(by_hand * 1e3, rel=1e-9)
    # the fundamental's compression at 15 mV takes 0.7 % off the cubic's own intercept
    assert f["iip3_mv"] == pytest.approx(IIP3_V * 1e3, rel=0.01)
    assert f["fundamental_slope_low"] == pytest.approx(1.0, abs=0.02)
    assert f["im3_slope_low"] == pytest.approx(3.0, abs=1e-9)
    im3, fundamental = 3 / 4 * abs(G3_S_PER_V2) * 0.008 ** 3, G1_S * 0.008 + 9 / 4 * G3_S_PER_V2 * 0.008 ** 3
    assert f["im3_low_dbc_0"] == pytest.approx(20 * math.log10(im3 / fundamental), abs=1e-9)


def test_a_factor_of_two_in_the_cubic_moves_iip3_by_3_db() -> None:
    single = iip3.figures(cubic_steps())["iip3_mv"]
    double = iip3.figures(cubic_steps(g3=2 * G3_S_PER_V2))["iip3_mv"]
    assert 20 * math.log10(single / double) == pytest.approx(3.01, abs=0.05)


def test_the_port_is_printed_beside_and_does_not_decide() -> None:
    steps = cubic_steps()
    f = iip3.figures(steps)
    assert f["im3_slope_ifout_low"] == pytest.approx(3.0, abs=1e-9)
    assert f["im3_low_ifout_dbc_2"] == pytest.approx(f["im3_low_dbc_2"], abs=1e-9)
    # the port's 7 GHz product rising as A_R^3.2, as at wcs, leaves the collector's intercept
    for s in steps:
        p = s["ifout"]
        s["ifout"] = iip3.Tones(p.a_r1_v, p.a_r2_v, p.fundamental_low, p.fundamental_high, p.im3_low,
                                p.im3_high * (p.a_r1_v / STEPS_A_R[0]) ** 0.2)
    changed = iip3.figures(steps)
    assert changed["im3_slope_ifout_high"] == pytest.approx(3.2, abs=0.01)
    assert changed["iip3_mv"] == f["iip3_mv"]


def test_a_port_level_that_is_no_number_fails() -> None:
    steps = cubic_steps()
    p = steps[1]["ifout"]
    steps[1]["ifout"] = iip3.Tones(p.a_r1_v, p.a_r2_v, p.fundamental_low, p.fundamental_high, 0j, p.im3_high)
    with pytest.raises(BenchError, match="not all finite and above zero"):
        iip3.figures(steps)


def test_tones_a_little_unequal_give_the_same_intercept() -> None:
    steps = [iip3.step_figures(*cubic_step(end, a, a * 1.008), end, TAU_S) for end, a in zip(ENDS_S, STEPS_A_R)]
    assert iip3.figures(steps)["iip3_mv"] == pytest.approx(iip3.figures(cubic_steps())["iip3_mv"], rel=0.005)


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_tones_unequal_past_1_pct_fail(ratio: float, passes: bool) -> None:
    t, w = cubic_step(150e-9, 0.011, 0.011 * ratio)
    if passes:
        assert iip3.step_figures(t, w, 150e-9, TAU_S)["collector"].a_r2_v == pytest.approx(0.011 * ratio, rel=1e-9)
    else:
        with pytest.raises(BenchError, match="not equal within 1 %"):
            iip3.step_figures(t, w, 150e-9, TAU_S)


def test_the_loops_drift_in_the_window_is_taken_out() -> None:
    # 1 uA a ns, a move of the DC current well within the settling rule's 0.5 %
    ramp = 1e-6 / 1e-9
    steps = cubic_steps(ramp_a_per_s=ramp)
    assert iip3.figures(steps)["iip3_mv"] == pytest.approx(iip3.figures(cubic_steps())["iip3_mv"], rel=1e-6)
    t, w = cubic_step(130e-9, 0.008, ramp_a_per_s=ramp)
    newest = slice(t.size - 1 - tones.samples_per_window(), t.size - 1)
    raw = abs(tone_phasor(w["icore"][newest], iip3.F_IM3_LOW_HZ))
    assert raw > 1.1 * abs(steps[0]["collector"].im3_low)


# ------------------------------------------------------------------------------
# the slopes
# ------------------------------------------------------------------------------

def power_law(fundamental_slope: float = 1.0, im3_slope: float = 3.0):
    a = np.array(STEPS_A_R)
    return a, a, G1_S * (a / a[0]) ** fundamental_slope * a[0], 1e-7 * (a / a[0]) ** im3_slope


@pytest.mark.parametrize("change, passes", [
    (+0.0499, True), (-0.0499, True), (+0.0501, False), (-0.0501, False),
])
def test_the_fundamental_slope_is_1_within_0p05(change: float, passes: bool) -> None:
    args = power_law(fundamental_slope=1 + change)
    if passes:
        assert iip3.intercept(*args).fundamental_slope == pytest.approx(1 + change, abs=1e-9)
    else:
        with pytest.raises(BenchError, match=f"fundamental rises with slope {1 + change:.3f}, not 1 within 0.05"):
            iip3.intercept(*args)


@pytest.mark.parametrize("change, passes", [
    (+0.1499, True), (-0.1499, True), (+0.1501, False), (-0.1501, False),
])
def test_the_im3_slope_is_3_within_0p15(change: float, passes: bool) -> None:
    args = power_law(im3_slope=3 + change)
    if passes:
        assert iip3.intercept(*args).im3_slope == pytest.approx(3 + change, abs=1e-9)
    else:
        with pytest.raises(BenchError, match=f"IM3 rises with slope {3 + change:.3f}, not 3 within 0.15"):
            iip3.intercept(*args)


def test_steps_too_large_for_the_extrapolation_fail_the_run() -> None:
    # at 40 to 80 mV the cubic's fundamental compresses by a slope of more than 0.05
    with pytest.raises(BenchError, match="4 GHz side's fundamental rises with slope"):
        iip3.figures(cubic_steps((0.040, 0.060, 0.080)))


def test_the_intercept_is_the_steps_geometric_mean() -> None:
    a_own, a_other, f, d = power_law()
    d = d * np.array([1.0, 1.02, 0.98])
    each = np.sqrt(f * a_own * a_other / d)
    assert iip3.intercept(a_own, a_other, f, d).iip3_v == pytest.approx(float(np.prod(each) ** (1 / 3)), rel=1e-12)


@pytest.mark.parametrize("low, high", [(1.0, 1.2), (1.2, 1.0)])
def test_iip3_is_the_lesser_side_in_either_order(low: float, high: float) -> None:
    steps = cubic_steps()
    for s in steps:
        c = s["collector"]
        s["collector"] = iip3.Tones(c.a_r1_v, c.a_r2_v, c.fundamental_low, c.fundamental_high,
                                    c.im3_low * low ** 2, c.im3_high * high ** 2)
    f = iip3.figures(steps)
    assert f["iip3_low_mv"] / f["iip3_high_mv"] == pytest.approx(high / low, rel=1e-9)
    assert f["iip3_mv"] == pytest.approx(min(f["iip3_low_mv"], f["iip3_high_mv"]), rel=1e-12)
    assert f["iip3_mv"] < max(f["iip3_low_mv"], f["iip3_high_mv"])


@pytest.mark.parametrize("args, match", [
    ((STEPS_A_R[:2], STEPS_A_R[:2], [1e-4, 2e-4], [1e-8, 2e-8]), "2 steps, need 3"),
    ((STEPS_A_R, STEPS_A_R, [1e-4, 2e-4], [1e-8, 2e-8, 3e-8]), "unequal counts"),
    ((STEPS_A_R, STEPS_A_R, [1e-4, math.nan, 2e-4], [1e-8, 2e-8, 3e-8]), "not all finite and above zero"),
    ((STEPS_A_R, STEPS_A_R, [1e-4, 1.5e-4, 2e-4], [1e-8, 0.0, 3e-8]), "not all finite and above zero"),
    (((0.011, 0.008, 0.015), (0.011, 0.008, 0.015), [1e-4, 1.5e-4, 2e-4], [1e-8, 2e-8, 3e-8]), "does not rise"),
])
def test_garbled_steps_fail(args, match: str) -> None:
    with pytest.raises(BenchError, match=match):
        iip3.intercept(*args)


def test_the_paper_error_is_paper_over_bench_in_db() -> None:
    f = iip3.figures(cubic_steps(), paper_v=2 * IIP3_V)
    assert f["iip3_paper_error_db"] == pytest.approx(20 * math.log10(2 * IIP3_V * 1e3 / f["iip3_mv"]), abs=1e-12)
    assert f["iip3_paper_error_db"] > 5.9


# ------------------------------------------------------------------------------
# one step's checks
# ------------------------------------------------------------------------------

def test_a_step_still_moving_fails() -> None:
    t, w = cubic_step(150e-9, 0.011, drift_v_per_s=0.03e-3 / 1e-9)
    with pytest.raises(BenchError, match="not settled"):
        iip3.step_figures(t, w, 150e-9, TAU_S)


@pytest.mark.parametrize("a_l_v, passes", [(0.3 * 1.009, True), (0.3 * 0.991, True), (0.3 * 1.011, False),
                                           (0.3 * 0.989, False)])
def test_a_step_off_a_l_fails(a_l_v: float, passes: bool) -> None:
    t, w = cubic_step(150e-9, 0.011, a_l_v=a_l_v)
    if passes:
        assert iip3.step_figures(t, w, 150e-9, TAU_S)["a_l_v"] == pytest.approx(a_l_v, rel=1e-9)
    else:
        with pytest.raises(BenchError, match="A_L at rfin"):
            iip3.step_figures(t, w, 150e-9, TAU_S)


@pytest.mark.parametrize("end_s", [150e-9 - 0.26e-12, 150e-9 + 0.26e-12])
def test_a_step_that_ends_elsewhere_fails(end_s: float) -> None:
    t, w = cubic_step(150e-9, 0.011)
    with pytest.raises(BenchError, match="not at its end"):
        iip3.step_figures(t, w, end_s, TAU_S)


def test_a_step_without_a_net_fails() -> None:
    t, w = cubic_step(150e-9, 0.011)
    del w["icore"]
    with pytest.raises(BenchError, match="vector icore missing"):
        iip3.step_figures(t, w, 150e-9, TAU_S)


# ------------------------------------------------------------------------------
# the deck and its files
# ------------------------------------------------------------------------------

def test_the_window_holds_every_tone_and_product() -> None:
    assert [tones.bin_of(f) for f in (iip3.F_IM3_LOW_HZ, tones.F_IF_HZ, iip3.F_IF2_HZ, iip3.F_IM3_HIGH_HZ)] == [4, 5, 6, 7]


def test_the_deck_drives_the_tones_the_post_script_reads() -> None:
    deck = (ROOT / "benches" / "iip3.sp").read_text()
    line = next(l for l in deck.splitlines() if l.startswith("brf "))
    assert [float(f) for f in re.findall(r"sin\(2 \* pi \* (\S+) \* time\)", line)] == [tones.F_RF_HZ, iip3.F_RF2_HZ]
    assert "wrdata iip3_{$t_end}.txt v(rfin) v(ifout) v(xdut.vbias) icore" in deck


def write_run(folder: Path, amplitudes=STEPS_A_R, **kw) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    ends = iip3.prepare(folder, RUN_PROBES, [a / 0.987 for a in amplitudes])
    for end, a in zip(ends, amplitudes):
        t, w = cubic_step(float(end) * 1e-12, a, **kw)
        np.savetxt(iip3.step_file(folder, end), np.column_stack([x for n in iip3.STEP_NETS for x in (t, w[n])]))


SECOND_END = f"{round(iip3.step_ends_s()[1] * 1e12)}"   # the second step's end in ps, as its file is named


def test_the_schedule_and_the_steps_file_agree(tmp_path: Path) -> None:
    ends = iip3.prepare(tmp_path, RUN_PROBES)
    assert ends == [f"{round(t * 1e12)}" for t in iip3.step_ends_s()] == iip3.read_steps(tmp_path)
    text = (tmp_path / iip3.STEPS_FILE).read_text()
    assert "set iip3_icore = ( @q.xdut.xqm0.qnpn13g2[ic] )" in text
    keep = float(re.search(r"set iip3_keep = (\S+)", text).group(1))   # the deck keeps data from the first read
    assert keep == pytest.approx(iip3.step_ends_s()[0] - p1db.WINDOWS_S, rel=1e-6)
    assert keep < iip3.step_ends_s()[0] - 3 * tones.WINDOW_S
    words = [float(x) for x in re.search(r"pwl\((.*)\)", text).group(1).split()]
    times, values = np.array(words[0::2]), np.array(words[1::2])
    for end, amplitude in zip(iip3.step_ends_s(), iip3.STEP_SOURCE_V):
        held = (times > end - 3 * tones.WINDOW_S - 1e-15) & (times <= end + 1e-15)
        assert np.all(values[held] == amplitude) and np.interp(end - 3 * tones.WINDOW_S, times, values) == amplitude


def test_a_run_folder_is_read(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    write_run(tmp_path)
    monkeypatch.chdir(ROOT)
    f = iip3.measure(tmp_path, Corners("typ", "typ", "typ", 27.0), TAU_S)
    assert f["iip3_mv"] == pytest.approx(iip3.figures(cubic_steps())["iip3_mv"], rel=1e-9)
    assert 100 < f["iip3_paper_mv"] < 400 and 500 < f["vb_model_mv"] < 600


@pytest.mark.parametrize("mangle, match", [
    (lambda d: (d / iip3.STEPS_TABLE).unlink(), "steps are missing"),
    (lambda d: (d / iip3.STEPS_TABLE).write_text("130000 0.008\n150000 x\n170000 0.015\n"), "garbled steps file"),
    (lambda d: (d / iip3.STEPS_TABLE).write_text("130000 0.008\n170000 0.011\n150000 0.015\n"), "do not rise"),
    (lambda d: (d / iip3.STEPS_TABLE).write_text("130000 0.008\n150000 0.011\n"), "fewer than 3 steps"),
    (lambda d: iip3.step_file(d, SECOND_END).unlink(), "waveform file missing"),
    (lambda d: iip3.step_file(d, SECOND_END).write_text("0 1 2\n"), "columns"),
    (lambda d: iip3.step_file(d, SECOND_END).write_text("0 x\n"), "garbled waveform file"),
])
def test_a_garbled_or_missing_run_file_fails(tmp_path: Path, mangle, match: str) -> None:
    write_run(tmp_path)
    mangle(tmp_path)
    with pytest.raises(BenchError, match=match):
        iip3.measure(tmp_path, Corners("typ", "typ", "typ", 27.0), TAU_S)


def test_the_paper_side_against_pickmixbias_model(capsys: pytest.CaptureFixture[str],
                                                  monkeypatch: pytest.MonkeyPatch) -> None:
    from pickmixbias.cli import main

    monkeypatch.chdir(ROOT)
    paper_v, v_b = iip3.model_iip3(Corners("typ", "typ", "typ", 27.0))
    fit = ROOT / "data" / "fits" / "npn13g2_nx1x8_typ_27c.toml"
    assert main(["model", str(fit), "--vb", f"{v_b:.6f}", "--al", "0.3",
                 "--design", str(ROOT / "designs" / "mixer.toml"), "--corner", "typ"]) == 0
    printed = float(re.search(r"^iip3_paper_mv = (\S+)$", capsys.readouterr().out, re.M).group(1))
    assert printed == pytest.approx(paper_v * 1e3, rel=0.01)


def test_the_bench_is_registered_and_its_deck_ends_its_analyses() -> None:
    from pickmixbias.benches import benchrun

    assert benchrun.BENCHES["iip3"] is iip3.run_iip3 and benchrun.PREPARE["iip3"] is iip3.prepare
    control = (ROOT / "benches" / "iip3.sp").read_text().split(".control\n")[1].split(".endc")[0]
    assert control.strip().splitlines()[-1] == f"echo {benchrun.DONE_LINE}"
