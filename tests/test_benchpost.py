# ------------------------------------------------------------------------------
# test_benchpost.py
# Post scripts on synthetic waveforms of known figures
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from pickmixbias.benches import benchpost
from pickmixbias.model import tones
from pickmixbias import kit
from pickmixbias.benches.benchpost import BenchError, ConvSetup, conv_figures, loop_figures, read_raw, read_wrdata
from pickmixbias.model.mixer import IfLoad

N = tones.samples_per_window()
C_NODE_F = 316e-15
R_IF_OHM = 317.0
IREF_A = 92e-6
RATIO = 8.0
TAU_S = 20e-9
NODE = IfLoad(r_ohm=R_IF_OHM, c_farad=C_NODE_F)
SETUP = ConvSetup(gmc_min_ms=10.0, if_node=NODE, iref_a=IREF_A, mirror_ratio=RATIO, tau_s=TAU_S)


def synth(
    gmc_s: float = 14e-3,
    a_l_v: float = 0.3,
    a_r_v: float = 2e-3,
    idc_a: float = 0.7e-3,
    idc_step: float = 0.0,
    vb_v: float = 0.56,
    vb_step_v: float = 0.0,
    v_iref_v: float = 0.55,
    c_node_f: float = C_NODE_F,
) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Three windows plus one sample; each window steps the DC current and V_b by the given amounts."""
    t = np.arange(3 * N + 1) * tones.STEP_S + 30e-9
    window = np.minimum((np.arange(t.size) // N), 2)  # 0, 1, 2 from oldest to newest
    w = 2 * math.pi * (t - t[0])
    v_rfin = vb_v + vb_step_v * window + a_l_v * np.cos(w * tones.F_LO_HZ) + a_r_v * np.cos(w * tones.F_RF_HZ)
    i_if = gmc_s * a_r_v  # collector IF current amplitude
    ic = idc_a * (1 + idc_step * window) + i_if * np.cos(w * tones.F_IF_HZ)
    # IF at ifout: the collector's current into R_IF || C: v = -i_c * Z
    z = 1 / (1 / R_IF_OHM + 1j * 2 * math.pi * tones.F_IF_HZ * c_node_f)
    v_if_ph = -i_if * z
    v_ifout = 0.9 + abs(v_if_ph) * np.cos(w * tones.F_IF_HZ + np.angle(v_if_ph))
    i_rif_ph = -v_if_ph / R_IF_OHM  # R_IF current from vdd into ifout
    i_vdd = -(idc_a + abs(i_rif_ph) * np.cos(w * tones.F_IF_HZ + np.angle(i_rif_ph)))
    ib = np.full(t.size, idc_a / 800)  # each core unit's base current; the replica's is ib / 16
    cols = {
        "v(rfin)": v_rfin, "v(ifout)": v_ifout, "v(xdut.vbias)": np.full(t.size, vb_v + 1e-3), "i(vdd)": i_vdd,
        "v(iref)": np.full(t.size, v_iref_v), "v(vdd)": np.full(t.size, 1.08),
        "i(@q.xdut.xqm0.qnpn13g2[ic])": ic / 2, "i(@q.xdut.xqm1.qnpn13g2[ic])": ic / 2,
        "i(@q.xdut.xqm0.qnpn13g2[ib])": ib / 2, "i(@q.xdut.xqm1.qnpn13g2[ib])": ib / 2,
        "i(@q.xdut.xqr0.qnpn13g2[ib])": ib / 16,
    }
    return t, cols


OP = {"v_rfin": np.array([0.561]), "v_vbias": np.array([0.561])}


def figures(**kw: float) -> dict[str, float]:
    t, cols = synth(**kw)
    return conv_figures(t, cols, OP, SETUP)


def test_known_figures_come_back() -> None:
    f = figures()
    assert f["gmc_ms"] == pytest.approx(14.0, rel=1e-6)
    assert f["icc_ma"] == pytest.approx(0.7, rel=1e-6)
    assert f["al_mv"] == pytest.approx(300.0, rel=1e-6)
    assert f["ar_mv"] == pytest.approx(2.0, rel=1e-6)
    assert f["vb_shift_mv"] == pytest.approx(1.0, abs=1e-6)
    assert f["ib_ua"] == pytest.approx(0.7e-3 / 800 * (1 + 1 / 16) * 1e6, rel=1e-6)


def test_the_supply_side_second_measurement_agrees() -> None:
    f = figures()
    assert f["gmc_supply_ms"] == pytest.approx(f["gmc_ms"], rel=1e-6)


def test_the_supply_side_measurement_catches_a_wrong_load() -> None:
    t, cols = synth()
    doubled = IfLoad(r_ohm=R_IF_OHM, c_farad=C_NODE_F * 2)
    f = conv_figures(t, cols, OP, dataclasses.replace(SETUP, if_node=doubled))
    assert abs(f["gmc_supply_ms"] / f["gmc_ms"] - 1) > 0.3


def test_the_supply_side_measurement_leaves_the_loops_supply_current_out() -> None:
    # 1.5 uA of IF drawn from vdd by the loop, not through R_IF
    t, cols = synth()
    phase = 2 * math.pi * tones.F_IF_HZ * (t - t[0])
    cols["i(vdd)"] = cols["i(vdd)"] - 1.5e-6 * np.cos(phase + 0.7)
    f = conv_figures(t, cols, OP, SETUP)
    assert f["gmc_supply_ms"] == pytest.approx(f["gmc_ms"], rel=1e-6)
    assert f["loop_if_ua"] == pytest.approx(1.5, rel=1e-6)
    assert figures()["loop_if_ua"] == pytest.approx(0.0, abs=1e-9)


def test_the_supply_side_measurement_catches_a_wrong_resistance() -> None:
    t, cols = synth()
    f = conv_figures(t, cols, OP, dataclasses.replace(SETUP, if_node=IfLoad(r_ohm=R_IF_OHM * 1.1, c_farad=C_NODE_F)))
    assert abs(f["gmc_supply_ms"] / f["gmc_ms"] - 1) > 0.005


def test_the_supply_side_measurement_takes_the_junctions_at_the_run_levels() -> None:
    # 316 fF fixed, a collector-base junction of 14 fF at zero bias (VJ 0.558 V, M 0.12) reverse-biased
    # by V_C - V_B = 0.9 - 0.56 V: 14 / (1 + 0.34 / 0.558)^0.12 = 13.223 fF; a substrate junction of
    # 12 fF (VJ 0.46 V, M 0.23) at 0.9 V: 12 / (1 + 0.9 / 0.46)^0.23 = 9.352 fF. Node 338.575 fF.
    node = IfLoad(r_ohm=R_IF_OHM, c_farad=C_NODE_F,
                  collector_base=kit.JunctionTerms(14e-15, 0.558, 0.12, 0.8),
                  collector_substrate=kit.JunctionTerms(12e-15, 0.46, 0.23, 0.8))
    hand_f = C_NODE_F + 14e-15 / (1 + 0.34 / 0.558) ** 0.12 + 12e-15 / (1 + 0.9 / 0.46) ** 0.23
    assert hand_f == pytest.approx(338.575e-15, rel=1e-5, abs=0)
    t, cols = synth(c_node_f=hand_f)
    f = conv_figures(t, cols, OP, dataclasses.replace(SETUP, if_node=node))
    assert f["c_ifout_ff"] == pytest.approx(hand_f * 1e15, rel=1e-3)
    assert f["gmc_supply_ms"] == pytest.approx(f["gmc_ms"], rel=1e-3)
    # the fixed part alone reads the supply side about 7 % under
    assert f["gmc_supply_ms"] / conv_figures(t, cols, OP, SETUP)["gmc_supply_ms"] > 1.05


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


@pytest.mark.parametrize("step_mv, fails", [(0.0249, False), (0.0251, True), (-0.0251, True)])
def test_vb_residual_rule(step_mv: float, fails: bool) -> None:
    if fails:
        with pytest.raises(BenchError, match="mV left"):
            figures(vb_step_v=step_mv * 1e-3)
    else:
        assert figures(vb_step_v=step_mv * 1e-3)["vb_residual_mv"] == pytest.approx(abs(step_mv) * 20, rel=1e-3)


def test_vb_residual_scales_with_the_loop_bound() -> None:
    t, cols = synth(vb_step_v=0.03e-3)
    with pytest.raises(BenchError, match="mV left"):
        conv_figures(t, cols, OP, SETUP)
    short = dataclasses.replace(SETUP, tau_s=10e-9)
    assert conv_figures(t, cols, OP, short)["vb_residual_mv"] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize(
    "new, old, move",
    [(0.0, 0.0, 0.0), (1e-3, 0.0, math.inf), (-1.1, -1.0, 0.1), (-1.0, -1.1, 0.1 / 1.1), (1.0, 1.1, 0.1 / 1.1)],
    ids=["zero_to_zero", "from_zero", "negative_up", "negative_down", "positive_down"],
)
def test_relative_move_of_zero_and_negative_references(new: float, old: float, move: float) -> None:
    # ngspice gives a supply current as negative; its move must read as large as a positive one's.
    assert benchpost.relative_move(new, old) == pytest.approx(move)


def test_iref_headroom_is_vdd_less_the_port() -> None:
    assert figures(v_iref_v=0.55)["iref_headroom_mv"] == pytest.approx(530.0, rel=1e-9)
    assert figures(v_iref_v=0.881)["iref_headroom_mv"] == pytest.approx(199.0, rel=1e-9)


@pytest.mark.parametrize("idc_ma, error_pct", [(0.736, 0.0), (0.8096, 10.0), (0.6624, 10.0), (0.81, 10.054), (0.662, 10.054)])
def test_ratio_error_both_ways(idc_ma: float, error_pct: float) -> None:
    f = figures(idc_a=idc_ma * 1e-3)
    assert f["dc_over_iref"] == pytest.approx(idc_ma * 1e-3 / IREF_A, rel=1e-9)
    assert f["ratio_error_pct"] == pytest.approx(error_pct, abs=2e-3)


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
        conv_figures(t[N:], {k: v[N:] for k, v in cols.items()}, OP, SETUP)


def test_non_uniform_samples_fail() -> None:
    t, cols = synth()
    t = t.copy()
    t[-5] += 0.2e-12
    with pytest.raises(BenchError, match="uniform"):
        conv_figures(t, cols, OP, SETUP)


@pytest.mark.parametrize("short, fails", [(0, False), (1, True), (2, True)])
def test_windows_need_every_sample(short: int, fails: bool) -> None:
    t = 30e-9 + np.arange(3 * N + 1 - short) * tones.STEP_S
    if fails:
        with pytest.raises(BenchError, match="samples, need"):
            benchpost.last_windows(t, 3)
    else:
        wins = benchpost.last_windows(t, 3)
        assert [w.index for w in wins] == [slice(2 * N, 3 * N), slice(N, 2 * N), slice(0, N)]


def test_a_coarser_step_just_before_the_windows_is_let_through() -> None:
    # A run switches to the fine step where its windows begin: the step before them is not theirs.
    t = 30e-9 + np.arange(3 * N + 1) * tones.STEP_S
    t = np.concatenate([[t[0] - 4 * tones.STEP_S], t])
    assert benchpost.last_windows(t, 3)[-1].index == slice(1, N + 1)
    t[1] += 0.5 * tones.STEP_S  # the first step inside the oldest window
    with pytest.raises(BenchError, match="uniform"):
        benchpost.last_windows(t, 3)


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
    for k in (1, 2):
        three[f"i(@q.xdut.xqm{k}.qnpn13g2[ib])"] = cols["i(@q.xdut.xqm0.qnpn13g2[ib])"]
    a = conv_figures(t, one, OP, SETUP)["gmc_ms"]
    b = conv_figures(t, three, OP, SETUP)["gmc_ms"]
    assert a == pytest.approx(14.0, rel=1e-9) and b == pytest.approx(14.0, rel=1e-9)


def test_the_replica_counts_in_the_base_current_only() -> None:
    t, cols = synth()
    with_replica = conv_figures(t, cols, OP, SETUP)
    cols["i(@q.xdut.xqr0.qnpn13g2[ib])"] = cols["i(@q.xdut.xqr0.qnpn13g2[ib])"] * 3
    tripled = conv_figures(t, cols, OP, SETUP)
    assert tripled["gmc_ms"] == with_replica["gmc_ms"] and tripled["icc_ma"] == with_replica["icc_ma"]
    assert tripled["ib_ua"] - with_replica["ib_ua"] == pytest.approx(2 * 0.7e-3 / 800 / 16 * 1e6, rel=1e-6)


def test_a_run_without_the_replica_probe_fails() -> None:
    t, cols = synth()
    del cols["i(@q.xdut.xqr0.qnpn13g2[ib])"]
    with pytest.raises(BenchError, match="replica"):
        conv_figures(t, cols, OP, SETUP)


def test_a_core_unit_without_its_base_probe_fails() -> None:
    t, cols = synth()
    del cols["i(@q.xdut.xqm1.qnpn13g2[ib])"]
    with pytest.raises(BenchError, match="xqm1"):
        conv_figures(t, cols, OP, SETUP)


def test_a_run_without_core_probes_fails() -> None:
    t, cols = synth()
    cols = {k: v for k, v in cols.items() if "@q" not in k}
    with pytest.raises(BenchError, match="collector-current probe"):
        conv_figures(t, cols, OP, SETUP)


def test_a_run_without_a_net_fails() -> None:
    t, cols = synth()
    del cols["i(vdd)"]
    with pytest.raises(BenchError, match=r"i\(vdd\) missing"):
        conv_figures(t, cols, OP, SETUP)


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


def signoff_env(monkeypatch: pytest.MonkeyPatch, folder: Path) -> None:
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_HBT", "typ")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))


def test_a_run_folder_without_waveforms_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    signoff_env(monkeypatch, tmp_path)
    with pytest.raises(BenchError, match="missing"):
        benchpost.run_conv(tmp_path)


NETLIST = ".subckt mixer rfin ifout iref vdd vss\nCw0 ifout__a vss 30f\nCw1 iref vss 10f\n.ends mixer\n"


def run_folder(folder: Path, netlist: str = NETLIST) -> None:
    """A run folder as conv leaves it: the rawfile, the operating point, the start and the netlist under test."""
    t, cols = synth()
    write_raw(folder / "conv.raw", t, cols)
    np.savetxt(folder / "conv_op.txt", np.array([[1.0, 0.561, 1.0, 0.562]]))
    (folder / "conv_start.txt").write_text("v_b_v 0.5615\nmodel_v_b_v 0.5595\niref_a 1.2e-08\nratio 5700\nib_a 8e-07\n")
    (folder / "cells.spice").write_text(netlist)


@pytest.mark.parametrize("name", ["SIGNOFF_CAP", "SIGNOFF_HBT", "SIGNOFF_RES", "SIGNOFF_NETLIST"])
def test_a_run_folder_needs_its_corners_and_netlist(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, name: str) -> None:
    run_folder(tmp_path)
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    with pytest.raises(BenchError, match=name):
        benchpost.run_conv(tmp_path)


@pytest.mark.parametrize("netlist, message", [
    (None, "can't be read"),
    ("* no cell here\n", "no .subckt mixer"),
    (NETLIST.replace("30f", "3o0f"), "not a SPICE number"),
], ids=["missing", "no_cell", "garbled_value"])
def test_a_run_folder_with_a_bad_netlist_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                               netlist: str | None, message: str) -> None:
    run_folder(tmp_path, netlist or "")
    if netlist is None:
        (tmp_path / "cells.spice").unlink()
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    with pytest.raises(BenchError, match=message):
        benchpost.run_conv(tmp_path)


def test_a_run_folder_gives_the_figures(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    run_folder(tmp_path)
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    f = benchpost.run_conv(tmp_path)
    assert f["gmc_pass"] == 1.0 and f["gmc_ms"] == pytest.approx(14.0, rel=1e-6)
    assert (f["vb_start_mv"], f["vb_model_mv"]) == (pytest.approx(561.5), pytest.approx(559.5))


def test_a_run_folder_without_its_start_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    run_folder(tmp_path)
    (tmp_path / "conv_start.txt").unlink()
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    with pytest.raises(BenchError, match="start is missing"):
        benchpost.run_conv(tmp_path)


def test_the_node_holds_the_netlist_capacitors_and_the_card_junctions(tmp_path: Path,
                                                                      monkeypatch: pytest.MonkeyPatch) -> None:
    # C_LO at typ, 20 fF, the netlist's 30 fF at ifout (its 10 fF at iref left out), and the card's
    # eight units at V_B = 0.56 V, V_C = 0.9 V: (cjc + cjep) 1.2725 fF graded by pc 0.558 V and
    # mc 0.12, cbco 0.59 fF, cjcp 1.5042 fF graded by ps 0.46 V and ms 0.23, each times 8.
    from pickmixbias.design import load

    run_folder(tmp_path)
    signoff_env(monkeypatch, tmp_path)
    root = Path(__file__).resolve().parents[1]
    monkeypatch.chdir(root)
    c_lo = load(root / "designs" / "mixer.toml").c_lo.c_farad("typ")
    junctions = 8 * (1.2725e-15 / (1 + 0.34 / 0.558) ** 0.12 + 0.59e-15 + 1.50424e-15 / (1 + 0.9 / 0.46) ** 0.23)
    hand_f = c_lo + 20e-15 + 30e-15 + junctions
    assert benchpost.run_conv(tmp_path)["c_ifout_ff"] == pytest.approx(hand_f * 1e15, rel=1e-4)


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


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

T_STEP = 150e-9


# ngspice's own time points, as the loop deck writes them: uneven, at most its 2 ps apart
LOOP_STEPS_S = np.array([2.0, 1.3, 0.7, 1.9, 1.1]) * 1e-12


def loop_time(start: float, end: float, steps: np.ndarray = LOOP_STEPS_S) -> np.ndarray:
    """Time points from start to end that cycle through the given steps."""
    n = int((end - start) / steps.mean()) + steps.size + 1
    t = start + np.concatenate([[0.0], np.cumsum(np.resize(steps, n))])
    t = t[t < end]
    return np.append(t, end)


def loop_run(response, step_v: float = 2e-3, start: float = 140e-9, end: float = 230e-9,
             before=lambda t: 0.0, steps: np.ndarray = LOOP_STEPS_S) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """V_b at rfin with the LO on it, and the iref source's current, at the loop deck's time points."""
    t = loop_time(start, end, steps)
    after = t >= T_STEP
    x = np.where(after, t - T_STEP, 0.0)
    vb = 0.55 + np.array([before(v) for v in t])
    vb = vb + np.where(after, step_v * response(x), 0.0)
    lo = 0.3 * np.sin(2 * math.pi * tones.F_LO_HZ * t)
    iref = np.where(after, 92e-6 * 1.05, 92e-6)
    return t, {"v(rfin)": vb + lo, "i(@iref[current])": iref}


def first_order(tau_s: float):
    return lambda x: 1 - np.exp(-x / tau_s)


def second_order(zeta: float, wn: float):
    wd = wn * math.sqrt(1 - zeta**2)
    return lambda x: 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta * wn / wd * np.sin(wd * x))


def test_loop_first_order_gives_its_time_constant() -> None:
    f = loop_figures(*loop_run(first_order(10e-9)))
    assert f["overshoot_pct"] == pytest.approx(0.0, abs=0.2)  # the uneven points leave 0.3 % of the step
    assert f["tau_ns"] == pytest.approx(10.0, rel=0.06)
    # the run ends 80 ns after the step, 8 time constants; the uneven points leave 6 uV peak to peak
    assert f["step_mv"] == pytest.approx(2.0 * (1 - math.exp(-7.75)), abs=0.004)
    assert f["al_mv"] == pytest.approx(300.0, rel=1e-6)
    assert f["settle_ns"] == pytest.approx(10 * math.log(20), abs=0.3)


def test_loop_ringing_gives_its_overshoot_and_envelope() -> None:
    zeta, wn = 0.5, 2 * math.pi * 20e6
    f = loop_figures(*loop_run(second_order(zeta, wn)))
    assert f["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)), abs=0.5)
    envelope_ns = 1e9 / (zeta * wn)
    assert envelope_ns * 0.9 <= f["tau_ns"] <= envelope_ns * 1.3


# The loop at 1 pF of source capacitance rings at about 1.5 ns with about 25 % of overshoot
# (design review R20): the LO's 47.6 ps period is close enough to it that V_b must be read per
# LO period, not as a 1 ns mean.
RING_PERIOD_S = 1.5e-9
RING_OVERSHOOT = 0.25


def damping_for(period_s: float, overshoot: float) -> tuple[float, float]:
    """zeta and omega_n of the second-order step response with this ring period and overshoot."""
    zeta = -math.log(overshoot) / math.sqrt(math.pi**2 + math.log(overshoot) ** 2)
    return zeta, 2 * math.pi / period_s / math.sqrt(1 - zeta**2)


def test_r20_the_ring_at_1_pf_reads_its_overshoot_and_envelope() -> None:
    zeta, wn = damping_for(RING_PERIOD_S, RING_OVERSHOOT)
    f = loop_figures(*loop_run(second_order(zeta, wn)))
    assert f["overshoot_pct"] == pytest.approx(100 * RING_OVERSHOOT, abs=1.0)
    assert f["tau_ns"] == pytest.approx(1e9 / (zeta * wn), rel=0.1)


def test_r20_a_fast_first_order_response_reads_no_overshoot() -> None:
    f = loop_figures(*loop_run(first_order(0.5e-9)))
    assert f["overshoot_pct"] == pytest.approx(0.0, abs=0.5)
    assert f["tau_ns"] == pytest.approx(0.5, rel=0.1)


def test_loop_overshoot_orders_with_damping() -> None:
    low = loop_figures(*loop_run(second_order(0.4, 2 * math.pi * 20e6)))["overshoot_pct"]
    high = loop_figures(*loop_run(second_order(0.6, 2 * math.pi * 20e6)))["overshoot_pct"]
    assert low > high


def test_loop_step_of_the_wrong_sense_fails() -> None:
    with pytest.raises(BenchError, match="not holding"):
        loop_figures(*loop_run(first_order(5e-9), step_v=-2e-3))


@pytest.mark.parametrize("drift_v_per_s, fails", [(0.15e-3 / 8e-9 * 0.1, False), (0.25e-3 / 8e-9, True)])
def test_loop_unsettled_before_the_step_fails(drift_v_per_s: float, fails: bool) -> None:
    run = loop_run(first_order(5e-9), before=lambda t: drift_v_per_s * min(t, T_STEP))
    if fails:
        with pytest.raises(BenchError, match="before the step"):
            loop_figures(*run)
    else:
        loop_figures(*run)


def test_loop_unsettled_at_the_end_fails() -> None:
    with pytest.raises(BenchError, match="within the run"):
        loop_figures(*loop_run(first_order(60e-9)))


def test_loop_without_a_step_fails() -> None:
    t, w = loop_run(first_order(5e-9))
    w["i(@iref[current])"] = np.full(t.size, 92e-6)
    with pytest.raises(BenchError, match="does not step"):
        loop_figures(t, w)


def test_loop_missing_vector_fails() -> None:
    t, w = loop_run(first_order(5e-9))
    with pytest.raises(BenchError, match="missing"):
        loop_figures(t, {"v(rfin)": w["v(rfin)"]})


def test_loop_time_that_does_not_increase_fails() -> None:
    t, w = loop_run(first_order(5e-9))
    t = t.copy()
    t[100] = t[99]
    with pytest.raises(BenchError, match="does not increase"):
        loop_figures(t, w)


@pytest.mark.parametrize("largest_ps, fails", [(2.0, False), (2.01, True)])
def test_loop_time_step_past_the_decks_fails(largest_ps: float, fails: bool) -> None:
    run = loop_run(first_order(5e-9), steps=np.array([largest_ps, 1.0, 0.7]) * 1e-12)
    if fails:
        with pytest.raises(BenchError, match="time step"):
            loop_figures(*run)
    else:
        loop_figures(*run)


@pytest.mark.parametrize("scatter, fails", [(0.019, False), (0.021, True)])
def test_loop_ripple_per_period_rule(scatter: float, fails: bool) -> None:
    # A tone at half the LO frequency before the step: the periods' means alternate by +-a
    a = scatter * 2e-3 / 2
    tone = lambda t: a * math.pi / 2 * math.sin(math.pi * tones.F_LO_HZ * t) if t < T_STEP else 0.0  # noqa: E731
    run = loop_run(first_order(5e-9), before=tone, steps=np.array([0.5e-12]))  # fine: no ripple of its own
    if fails:
        with pytest.raises(BenchError, match="scatters"):
            loop_figures(*run)
    else:
        assert loop_figures(*run)["ripple_pct"] == pytest.approx(100 * scatter, rel=0.02)


@pytest.mark.parametrize("a_l, fails", [(0.2971, False), (0.2969, True), (0.3029, False), (0.3031, True)])
def test_loop_lo_amplitude_must_be_0p3_v_within_1_pct(a_l: float, fails: bool) -> None:
    t, w = loop_run(first_order(5e-9))
    w["v(rfin)"] = w["v(rfin)"] + (a_l - 0.3) * np.sin(2 * math.pi * tones.F_LO_HZ * t)
    if fails:
        with pytest.raises(BenchError, match="A_L at rfin"):
            loop_figures(t, w)
    else:
        assert loop_figures(t, w)["al_mv"] == pytest.approx(a_l * 1e3, rel=1e-6)


def test_period_means_of_a_ramp_and_a_sine() -> None:
    t = loop_time(0.0, 2e-9)
    period = 1 / tones.F_LO_HZ
    centre, means = benchpost.period_means(t, 1e6 * t + 0.3 * np.sin(2 * math.pi * t / period), period)
    assert centre[0] == pytest.approx(period / 2, rel=1e-9)
    assert np.allclose(np.diff(centre), period, rtol=1e-9, atol=0)
    assert np.allclose(means, 1e6 * centre, rtol=0, atol=0.3 * 2e-3)
    with pytest.raises(BenchError, match="no whole LO period"):
        benchpost.period_means(t[:20], t[:20], period)


def test_loop_run_folder_without_waveforms_fails(tmp_path: Path) -> None:
    with pytest.raises(BenchError, match="missing"):
        benchpost.run_loop(tmp_path)


def test_loop_run_folder_gives_the_figures(tmp_path: Path) -> None:
    t, w = loop_run(first_order(8e-9))
    keep = slice(None, None, 1)
    write_raw(tmp_path / "loop.raw", t[keep], {k: v[keep] for k, v in w.items()})
    assert benchpost.run_loop(tmp_path)["tau_ns"] == pytest.approx(8.0, rel=0.06)


def test_the_residual_bound_is_the_loop_tau_row(tmp_path: Path) -> None:
    assert benchpost.spec_max(benchpost.TAU_ROW) > 0
    bad = tmp_path / "config.toml"
    bad.write_text("[[spec]]\nname = 'loop_tau'\nmin = 3\n")
    with pytest.raises(BenchError, match="no row 'loop_tau' with a max"):
        benchpost.spec_max(benchpost.TAU_ROW, bad)
    bad.write_text("[[spec]\nname = ")
    with pytest.raises(BenchError, match="can't read"):
        benchpost.spec_max(benchpost.TAU_ROW, bad)
