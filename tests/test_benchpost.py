"""The conv post script on synthetic waveforms of known figures: limits on both sides, bad input."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from pickmixbias import benchpost, tones
from pickmixbias.benchpost import BenchError, conv_figures, read_raw, read_wrdata

N = tones.samples_per_window()
C_NODE_F = 316e-15
R_IF_OHM = 317.0
R_B_OHM = 1065.0


def synth(
    gmc_s: float = 14e-3,
    a_l_v: float = 0.3,
    a_r_v: float = 2e-3,
    idc_a: float = 0.7e-3,
    idc_step: float = 0.0,
    vb_v: float = 0.56,
    vb_step_v: float = 0.0,
) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Three windows plus one sample; each window steps the DC current and V_b by the given amounts."""
    t = np.arange(3 * N + 1) * tones.STEP_S + 30e-9
    window = np.minimum((np.arange(t.size) // N), 2)  # 0, 1, 2 from oldest to newest
    w = 2 * math.pi * (t - t[0])
    v_rfin = vb_v + vb_step_v * window + a_l_v * np.cos(w * tones.F_LO_HZ) + a_r_v * np.cos(w * tones.F_RF_HZ)
    i_if = gmc_s * a_r_v  # collector IF current amplitude
    ic = idc_a * (1 + idc_step * window) + i_if * np.cos(w * tones.F_IF_HZ)
    # IF at ifout: the collector's current into R_IF || C: v = -i_c * Z
    z = 1 / (1 / R_IF_OHM + 1j * 2 * math.pi * tones.F_IF_HZ * C_NODE_F)
    v_if_ph = -i_if * z
    v_ifout = 0.9 + abs(v_if_ph) * np.cos(w * tones.F_IF_HZ + np.angle(v_if_ph))
    i_rif_ph = -v_if_ph / R_IF_OHM  # R_IF current from vdd into ifout
    i_vdd = -(idc_a + abs(i_rif_ph) * np.cos(w * tones.F_IF_HZ + np.angle(i_rif_ph)))
    ib = np.full(t.size, idc_a / 800)
    cols = {
        "v(rfin)": v_rfin, "v(ifout)": v_ifout, "v(xdut.vbias)": np.full(t.size, vb_v + 1e-3), "i(vdd)": i_vdd,
        "i(@q.xdut.xqm0.qnpn13g2[ic])": ic / 2, "i(@q.xdut.xqm1.qnpn13g2[ic])": ic / 2,
        "i(@q.xdut.xqm0.qnpn13g2[ib])": ib / 2, "i(@q.xdut.xqm1.qnpn13g2[ib])": ib / 2,
    }
    return t, cols


OP = {"v_rfin": np.array([0.561]), "v_vbias": np.array([0.561])}


def figures(**kw: float) -> dict[str, float]:
    t, cols = synth(**kw)
    return conv_figures(t, cols, OP, 10.0, C_NODE_F, R_B_OHM)


def test_known_figures_come_back() -> None:
    f = figures()
    assert f["gmc_ms"] == pytest.approx(14.0, rel=1e-6)
    assert f["icc_ma"] == pytest.approx(0.7, rel=1e-6)
    assert f["al_mv"] == pytest.approx(300.0, rel=1e-6)
    assert f["ar_mv"] == pytest.approx(2.0, rel=1e-6)
    assert f["vb_shift_mv"] == pytest.approx(1.0, abs=1e-6)
    assert f["ib_ua"] == pytest.approx(1e-3 / R_B_OHM * 1e6, rel=1e-6)  # the R_B drop is 1 mV
    assert f["ib_probe_ua"] == pytest.approx(0.7e-3 / 800 * 1e6, rel=1e-6)


def test_the_supply_side_second_measurement_agrees() -> None:
    f = figures()
    assert f["gmc_supply_ms"] == pytest.approx(f["gmc_ms"], rel=1e-6)


def test_the_supply_side_measurement_catches_a_wrong_load() -> None:
    t, cols = synth()
    f = conv_figures(t, cols, OP, 10.0, C_NODE_F * 2, R_B_OHM)
    assert abs(f["gmc_supply_ms"] / f["gmc_ms"] - 1) > 0.3


def test_gain_is_the_if_voltage_over_a_r() -> None:
    f = figures()
    z = abs(1 / (1 / R_IF_OHM + 1j * 2 * math.pi * tones.F_IF_HZ * C_NODE_F))
    assert f["gc_db"] == pytest.approx(20 * math.log10(14e-3 * z), abs=1e-6)


@pytest.mark.parametrize("gmc_ms, passes", [(9.99, 0.0), (10.0, 1.0), (10.01, 1.0)])
def test_gmc_pass_at_the_limit(gmc_ms: float, passes: float) -> None:
    assert figures(gmc_s=gmc_ms * 1e-3)["gmc_pass"] == passes


@pytest.mark.parametrize("step, fails", [(0.0049, False), (0.0051, True), (-0.0051, True)])
def test_dc_current_drift_rule(step: float, fails: bool) -> None:
    if fails:
        with pytest.raises(BenchError, match="collector DC current moved"):
            figures(idc_step=step)
    else:
        figures(idc_step=step)


@pytest.mark.parametrize("step_mv, fails", [(0.049, False), (0.051, True), (-0.051, True)])
def test_vb_residual_rule(step_mv: float, fails: bool) -> None:
    if fails:
        with pytest.raises(BenchError, match="mV left"):
            figures(vb_step_v=step_mv * 1e-3)
    else:
        assert figures(vb_step_v=step_mv * 1e-3)["vb_residual_mv"] == pytest.approx(abs(step_mv) * 10, rel=1e-3)


@pytest.mark.parametrize("a_l, fails", [(0.2969, True), (0.2971, False), (0.3029, False), (0.3031, True)])
def test_lo_amplitude_must_be_0p3_v_within_1_pct(a_l: float, fails: bool) -> None:
    if fails:
        with pytest.raises(BenchError, match="A_L at rfin"):
            figures(a_l_v=a_l)
    else:
        figures(a_l_v=a_l)


def test_too_short_a_run_fails() -> None:
    t, cols = synth()
    with pytest.raises(BenchError, match="samples"):
        conv_figures(t[N:], {k: v[N:] for k, v in cols.items()}, OP, 10.0, C_NODE_F, R_B_OHM)


def test_non_uniform_samples_fail() -> None:
    t, cols = synth()
    t = t.copy()
    t[-5] += 0.2e-12
    with pytest.raises(BenchError, match="uniform"):
        conv_figures(t, cols, OP, 10.0, C_NODE_F, R_B_OHM)


def write_raw(path: Path, t: np.ndarray, cols: dict[str, np.ndarray]) -> None:
    """An ngspice ASCII rawfile of one real plot, as `write` makes it."""
    names = list(cols)
    head = ["Title: synthetic", "Plotname: Transient Analysis (linearized)", "Flags: real",
            f"No. Variables: {len(names) + 1}", f"No. Points: {t.size}", "Variables:", "\t0\ttime\ttime"]
    head += [f"\t{i + 1}\t{n}\t{'voltage' if n.startswith('v(') else 'current'}" for i, n in enumerate(names)]
    body = ["Values:"]
    for k in range(t.size):
        body.append(f" {k}\t{t[k]:.15e}")
        body += [f"\t{cols[n][k]:.15e}" for n in names]
    path.write_text("\n".join(head + body) + "\n")


def test_rawfile_round_trip(tmp_path: Path) -> None:
    t, cols = synth()
    write_raw(tmp_path / "conv.raw", t, cols)
    t2, cols2 = read_raw(tmp_path / "conv.raw")
    assert np.allclose(t2, t) and np.allclose(cols2["i(@q.xdut.xqm0.qnpn13g2[ic])"], cols["i(@q.xdut.xqm0.qnpn13g2[ic])"])


def test_one_core_unit_or_three_are_summed_alike() -> None:
    t, cols = synth()
    ic_total = cols["i(@q.xdut.xqm0.qnpn13g2[ic])"] * 2
    one = {k: v for k, v in cols.items() if "xqm1" not in k}
    one["i(@q.xdut.xqm0.qnpn13g2[ic])"] = ic_total
    three = dict(one)
    three["i(@q.xdut.xqm0.qnpn13g2[ic])"] = ic_total / 3
    three["i(@q.xdut.xqm1.qnpn13g2[ic])"] = ic_total / 3
    three["i(@q.xdut.xqm2.qnpn13g2[ic])"] = ic_total / 3
    a = conv_figures(t, one, OP, 10.0, C_NODE_F, R_B_OHM)["gmc_ms"]
    b = conv_figures(t, three, OP, 10.0, C_NODE_F, R_B_OHM)["gmc_ms"]
    assert a == pytest.approx(14.0, rel=1e-9) and b == pytest.approx(14.0, rel=1e-9)


def test_a_run_without_core_probes_fails() -> None:
    t, cols = synth()
    cols = {k: v for k, v in cols.items() if "@q" not in k}
    with pytest.raises(BenchError, match="collector-current probe"):
        conv_figures(t, cols, OP, 10.0, C_NODE_F, R_B_OHM)


def test_a_run_without_a_net_fails() -> None:
    t, cols = synth()
    del cols["i(vdd)"]
    with pytest.raises(BenchError, match=r"i\(vdd\) missing"):
        conv_figures(t, cols, OP, 10.0, C_NODE_F, R_B_OHM)


def test_missing_waveform_file_fails(tmp_path: Path) -> None:
    with pytest.raises(BenchError, match="missing"):
        read_raw(tmp_path / "conv.raw")


@pytest.mark.parametrize(
    "mangle",
    [
        lambda s: s.replace("No. Points:", "No. Pts:"),
        lambda s: s[: len(s) // 2],
        lambda s: s.replace("e-", "x-", 5),
        lambda s: s.replace("Flags: real", "Flags: complex"),
        lambda s: s.replace(" 1\t", " 7\t", 1),
        lambda s: "",
    ],
)
def test_garbled_rawfile_fails(tmp_path: Path, mangle) -> None:  # type: ignore[no-untyped-def]
    t, cols = synth()
    path = tmp_path / "conv.raw"
    write_raw(path, t, cols)
    path.write_text(mangle(path.read_text()))
    with pytest.raises(BenchError):
        read_raw(path)


def test_missing_op_file_fails(tmp_path: Path) -> None:
    with pytest.raises(BenchError, match="missing"):
        read_wrdata(tmp_path / "conv_op.txt", benchpost.CONV_OP_COLUMNS)


@pytest.mark.parametrize("text", ["1.0 2.0 abc\n", "1 2 3\n4 5 6\n", "1 nan 1 0.5\n"])
def test_garbled_op_file_fails(tmp_path: Path, text: str) -> None:
    path = tmp_path / "conv_op.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_wrdata(path, benchpost.CONV_OP_COLUMNS)


def test_a_run_folder_without_waveforms_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    with pytest.raises(BenchError, match="missing"):
        benchpost.run_conv(tmp_path)


def run_folder(folder: Path) -> None:
    """A run folder as conv leaves it: the rawfile and the operating point."""
    t, cols = synth()
    write_raw(folder / "conv.raw", t, cols)
    np.savetxt(folder / "conv_op.txt", np.array([[1.0, 0.561, 1.0, 0.562]]))


def test_a_run_folder_needs_its_corners(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    run_folder(tmp_path)
    monkeypatch.delenv("SIGNOFF_RES", raising=False)
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    with pytest.raises(BenchError, match="SIGNOFF_RES"):
        benchpost.run_conv(tmp_path)


def test_a_run_folder_gives_the_figures(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    f = benchpost.run_conv(tmp_path)
    assert f["gmc_pass"] == 1.0 and f["gmc_ms"] == pytest.approx(14.0, rel=1e-6)


def test_spec_threshold_is_read_from_the_specification(tmp_path: Path) -> None:
    assert benchpost.spec_min("gmc") == 10
    bad = tmp_path / "limits.toml"
    bad.write_text("[[spec]]\nname = 'idc'\nmax = 3\n")
    with pytest.raises(BenchError, match="no row"):
        benchpost.spec_min("gmc", bad)


def test_tones_fit_the_window() -> None:
    assert tones.bin_of(tones.F_LO_HZ) == 21 and tones.bin_of(tones.F_RF_HZ) == 26 and tones.bin_of(tones.F_IF_HZ) == 5
    with pytest.raises(ValueError):
        tones.bin_of(21.5e9)
