# ------------------------------------------------------------------------------
# test_diff_bench.py
# The mixer_diff pair's conv and loop benches
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from pickmixbias.benches import benchpost, benchrun, blocks, pairpost, start
from pickmixbias.benches.benchpost import BenchError, read_raw
from pickmixbias.benches.pairpost import PairSetup, conv_figures, pair_loop_figures
from pickmixbias.benches.peak import Corners
from pickmixbias.cell import Hbt
from pickmixbias.design import load
from pickmixbias.emit import netlist, views
from pickmixbias.model import tones
from pickmixbias.model.mixer import IfLoad

from conftest import ROOT, ngspice_header, run_ngspice, write_start

CASES = ROOT / "tests" / "cases" / "mixer_diff"
N = tones.samples_per_window()
SETUP = PairSetup(gmc_min_ms=10.0, iref_a=136e-6, mirror_ratio=8.0, tau_s=20e-9)
UNITS = {"p": ["xqp0", "xqp1"], "n": ["xqn0", "xqn1"], "replica_p": ["xqrp0"], "replica_n": ["xqrn0"]}
IF_GAIN_OHM = 150.0  # differential IF voltage over differential IF current in the made-up runs
IB_CORE_A = 0.1e-6
IB_REPLICA_A = 0.05e-6


# ------------------------------------------------------------------------------
# Made-up conv runs
# ------------------------------------------------------------------------------

def synth(gmc_s: float = 13e-3, a_lp: float = 0.3, a_ln: float = 0.3, a_rd: float = 4e-3,
          idc_p: float = 0.56e-3, idc_n: float = 0.56e-3, idc_step_p: float = 0.0, idc_step_n: float = 0.0,
          vb_p: float = 0.546, vb_n: float = 0.546, vb_step_p: float = 0.0, vb_step_n: float = 0.0,
          lo_common_v: float = 27e-3, lo_diff_v: float = 1e-3, offset_v: float = 5e-3,
          v_iref: float = 0.525) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Three windows and one sample of the pair's conv vectors with known tones.

    Each window steps a half's DC current and its base's V_b by the given amounts. At the IF ports,
    the LO is lo_common_v in common mode and lo_diff_v between them, at another phase, and the
    ports stand offset_v apart at DC.
    """
    t = np.arange(3 * N + 1) * tones.STEP_S + 30e-9
    window = np.minimum(np.arange(t.size) // N, 2)
    phase = 2 * math.pi * (t - t[0])
    lo, rf, if_ = (np.cos(phase * f) for f in (tones.F_LO_HZ, tones.F_RF_HZ, tones.F_IF_HZ))
    i_if = gmc_s * a_rd
    v_rfp = vb_p + vb_step_p * window + a_lp * lo + a_rd / 2 * rf
    v_rfn = vb_n + vb_step_n * window + a_ln * lo - a_rd / 2 * rf
    icp = idc_p * (1 + idc_step_p * window) + i_if / 2 * if_
    icn = idc_n * (1 + idc_step_n * window) - i_if / 2 * if_
    lo_d = np.cos(phase * tones.F_LO_HZ + 0.7)
    if_d = np.cos(phase * tones.F_IF_HZ + 0.4)
    v_ifd = i_if * IF_GAIN_OHM
    v_ifp = 0.9 + offset_v / 2 + lo_common_v * lo + lo_diff_v / 2 * lo_d + v_ifd / 2 * if_d
    v_ifn = 0.9 - offset_v / 2 + lo_common_v * lo - lo_diff_v / 2 * lo_d - v_ifd / 2 * if_d
    w = {"v(rfp)": v_rfp, "v(rfn)": v_rfn, "v(ifp)": v_ifp, "v(ifn)": v_ifn,
         "v(iref)": np.full(t.size, v_iref), "v(vdd)": np.full(t.size, 1.08)}
    for group, devices in UNITS.items():
        ic = icp if group == "p" else icn if group == "n" else np.full(t.size, 68e-6)
        ib = IB_REPLICA_A if group.startswith("replica") else IB_CORE_A
        for d in devices:
            w[pairpost.probe(d, "ic")] = ic / len(devices)
            w[pairpost.probe(d, "ib")] = np.full(t.size, ib)
    return t, w


def figures(**kw: float) -> dict[str, float]:
    t, w = synth(**kw)
    return conv_figures(t, w, UNITS, SETUP)


def swapped(w: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """The same run with the IF ports' vectors exchanged."""
    out = dict(w)
    out["v(ifp)"], out["v(ifn)"] = w["v(ifn)"], w["v(ifp)"]
    return out


def test_known_figures_come_back() -> None:
    f = figures()
    assert f["gmc_ms"] == pytest.approx(13.0, rel=1e-9)
    assert f["icc_ma"] == pytest.approx(1.12, rel=1e-9)
    assert (f["icc_p_ma"], f["icc_n_ma"]) == (pytest.approx(0.56), pytest.approx(0.56))
    assert f["gc_db"] == pytest.approx(20 * math.log10(13e-3 * IF_GAIN_OHM), abs=1e-9)
    assert f["ard_mv"] == pytest.approx(4.0, rel=1e-9)
    assert f["al_mv"] == f["alp_mv"] == f["aln_mv"] == pytest.approx(300.0, rel=1e-9)
    assert (f["vbp_mv"], f["vbn_mv"]) == (pytest.approx(546.0), pytest.approx(546.0))
    assert f["iref_headroom_mv"] == pytest.approx(555.0, rel=1e-9)
    assert f["dc_over_iref"] == pytest.approx(1.12e-3 / 136e-6, rel=1e-9)
    assert f["ratio_error_pct"] == pytest.approx(abs(1.12e-3 / 136e-6 / 8 - 1) * 100, rel=1e-9)
    assert f["ib_ua"] == pytest.approx((4 * IB_CORE_A + 2 * IB_REPLICA_A) * 1e6, rel=1e-9)
    assert f["vb_residual_mv"] == pytest.approx(0.0, abs=1e-9)
    assert all(math.isfinite(v) for v in f.values())


def test_lo_figures_against_the_closed_form() -> None:
    # 27 mV common mode over 1 mV differential: 20 log10(27) = 28.627 dB
    f = figures(lo_common_v=27e-3, lo_diff_v=1e-3, offset_v=5e-3)
    assert f["lo_rejection_db"] == pytest.approx(20 * math.log10(27.0), abs=1e-9)
    assert f["lo_rejection_db"] == pytest.approx(28.627, abs=1e-3)
    assert f["lo_leak_mv"] == pytest.approx(1.0, rel=1e-9)
    assert f["lo_common_mv"] == pytest.approx(27.0, rel=1e-9)
    assert f["if_offset_mv"] == pytest.approx(5.0, rel=1e-9)
    assert f["lo_rejection_pass"] == 1.0


@pytest.mark.parametrize("lo_diff_v, offset_v", [(1e-3, 5e-3), (3e-3, -12e-3), (0.2e-3, 30e-3)])
def test_swapping_the_if_ports_leaves_the_figures(lo_diff_v: float, offset_v: float) -> None:
    t, w = synth(lo_diff_v=lo_diff_v, offset_v=offset_v)
    straight = conv_figures(t, w, UNITS, SETUP)
    crossed = conv_figures(t, swapped(w), UNITS, SETUP)
    for name in ("lo_rejection_db", "lo_leak_mv", "if_offset_mv", "gc_db", "gmc_ms"):
        assert crossed[name] == pytest.approx(straight[name], rel=1e-12), name
    assert straight["if_offset_mv"] == pytest.approx(abs(offset_v) * 1e3, rel=1e-9)


def test_an_offset_of_either_sign_reads_alike() -> None:
    assert figures(offset_v=8e-3)["if_offset_mv"] == pytest.approx(figures(offset_v=-8e-3)["if_offset_mv"], rel=1e-12)


@pytest.mark.parametrize("rejection_db, passes", [(19.99, 0.0), (20.0, 1.0), (20.01, 1.0)])
def test_lo_rejection_pass_at_20_db(rejection_db: float, passes: float) -> None:
    f = figures(lo_common_v=27e-3, lo_diff_v=27e-3 / 10 ** (rejection_db / 20))
    assert f["lo_rejection_db"] == pytest.approx(rejection_db, abs=1e-9)
    assert f["lo_rejection_pass"] == passes


@pytest.mark.parametrize("gmc_ms, passes", [(9.99, 0.0), (10.0, 1.0), (10.01, 1.0)])
def test_gmc_pass_at_the_limit(gmc_ms: float, passes: float) -> None:
    assert figures(gmc_s=gmc_ms * 1e-3)["gmc_pass"] == passes


def test_gmc_is_the_differential_current_over_a_rd() -> None:
    # Half the differential RF and the same IF current: twice the transconductance
    assert figures(gmc_s=13e-3, a_rd=2e-3)["gmc_ms"] == pytest.approx(13.0, rel=1e-9)
    t, w = synth()
    for d in UNITS["n"]:
        w[pairpost.probe(d, "ic")] = np.full(t.size, 0.28e-3)  # half n carries no IF
    assert conv_figures(t, w, UNITS, SETUP)["gmc_ms"] == pytest.approx(6.5, rel=1e-9)


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("a_l, fails", [(0.2969, True), (0.2971, False), (0.3029, False), (0.3031, True)])
def test_lo_amplitude_at_each_base_must_be_0p3_v_within_1_pct(side: str, a_l: float, fails: bool) -> None:
    kw = {f"a_l{side}": a_l}
    if fails:
        with pytest.raises(BenchError, match=f"A_L at rf{side}"):
            figures(**kw)
    else:
        assert figures(**kw)[f"al{side}_mv"] == pytest.approx(a_l * 1e3, rel=1e-9)


@pytest.mark.parametrize("a_lp, a_ln", [(0.298, 0.301), (0.301, 0.298)])
def test_al_is_the_smaller_base_in_both_orders(a_lp: float, a_ln: float) -> None:
    assert figures(a_lp=a_lp, a_ln=a_ln)["al_mv"] == pytest.approx(298.0, rel=1e-9)


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("step, fails", [(0.0049, False), (0.0051, True), (-0.0051, True)])
def test_dc_current_drift_rule_on_each_half(side: str, step: float, fails: bool) -> None:
    kw = {f"idc_step_{side}": step}
    if fails:
        with pytest.raises(BenchError, match=f"rf{side}: not settled: collector DC current moved"):
            figures(**kw)
    else:
        figures(**kw)


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("step_mv, fails", [(0.0249, False), (0.0251, True), (-0.0251, True)])
def test_vb_residual_rule_on_each_base(side: str, step_mv: float, fails: bool) -> None:
    kw = {f"vb_step_{side}": step_mv * 1e-3}
    if fails:
        with pytest.raises(BenchError, match=f"rf{side}: not settled: V_b drifts"):
            figures(**kw)
    else:
        assert figures(**kw)["vb_residual_mv"] == pytest.approx(abs(step_mv) * 20, rel=1e-3)


@pytest.mark.parametrize("step_p, step_n", [(0.0249e-3, 0.01e-3), (0.01e-3, 0.0249e-3)])
def test_vb_residual_is_the_larger_base_in_both_orders(step_p: float, step_n: float) -> None:
    assert figures(vb_step_p=step_p, vb_step_n=step_n)["vb_residual_mv"] == pytest.approx(0.498, rel=1e-3)


@pytest.mark.parametrize("vb_p, vb_n", [(0.540, 0.552), (0.552, 0.540)])
def test_each_base_reads_its_own_vb(vb_p: float, vb_n: float) -> None:
    f = figures(vb_p=vb_p, vb_n=vb_n)
    assert (f["vbp_mv"], f["vbn_mv"]) == (pytest.approx(vb_p * 1e3), pytest.approx(vb_n * 1e3))


def test_no_differential_rf_fails() -> None:
    with pytest.raises(BenchError, match="no differential RF"):
        figures(a_rd=0.0)


def test_ports_equal_at_the_lo_fail() -> None:
    t, w = synth()
    w["v(ifn)"] = w["v(ifp)"].copy()
    with pytest.raises(BenchError, match="no LO at the IF ports"):
        conv_figures(t, w, UNITS, SETUP)


@pytest.mark.parametrize("name", list(pairpost.CONV_NETS))
def test_a_missing_vector_fails(name: str) -> None:
    t, w = synth()
    del w[name]
    with pytest.raises(BenchError, match=rf"{re.escape(name)} missing"):
        conv_figures(t, w, UNITS, SETUP)


@pytest.mark.parametrize("device, terminal", [("xqp1", "ic"), ("xqn0", "ib"), ("xqrn0", "ib")])
def test_a_missing_probe_fails(device: str, terminal: str) -> None:
    t, w = synth()
    del w[pairpost.probe(device, terminal)]
    with pytest.raises(BenchError, match=re.escape(device)):
        conv_figures(t, w, UNITS, SETUP)


def test_too_short_a_run_fails() -> None:
    t, w = synth()
    with pytest.raises(BenchError, match="samples"):
        conv_figures(t[N:], {k: v[N:] for k, v in w.items()}, UNITS, SETUP)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def write_raw(path: Path, t: np.ndarray, cols: dict[str, np.ndarray]) -> None:
    """An ngspice ASCII rawfile of one real plot, as `write` makes it."""
    names = list(cols)
    head = ["Title: made up for the tests", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names) + 1}", f"No. Points: {t.size}", "Variables:", "\t0\ttime\ttime"]
    head += [f"\t{i + 1}\t{n}\t{'voltage' if n.startswith('v(') else 'current'}" for i, n in enumerate(names)]
    body = ["Values:"]
    for k in range(t.size):
        body.append(f" {k}\t{t[k]:.15e}")
        body += [f"\t{cols[n][k]:.15e}" for n in names]
    path.write_text("\n".join(head + body) + "\n")


def conv_folder(folder: Path) -> None:
    """A run folder as the pair's conv leaves it: the rawfile, the units table and the start."""
    t, w = synth()
    write_raw(folder / "conv.raw", t, w)
    shutil.copy(CASES / "units_good.txt", folder / "conv_units.txt")
    (folder / "conv_start.txt").write_text("v_b_v 0.5462\nmodel_v_b_v 0.5462\niref_a 2.36e-08\nratio 5786\nib_a 1.67e-06\n")


@pytest.fixture
def at_root(monkeypatch: pytest.MonkeyPatch) -> Path:
    monkeypatch.chdir(ROOT)
    return ROOT


def test_a_run_folder_gives_the_figures(tmp_path: Path, at_root: Path) -> None:
    conv_folder(tmp_path)
    f = pairpost.run_conv(tmp_path)
    assert f["gmc_ms"] == pytest.approx(13.0, rel=1e-6) and f["gmc_pass"] == 1.0
    assert (f["vb_start_mv"], f["vb_model_mv"]) == (pytest.approx(546.2), pytest.approx(546.2))
    cell = load(ROOT / "designs" / "mixer_diff.toml")
    assert f["dc_over_iref"] == pytest.approx(1.12e-3 / cell.loop.iref_a, rel=1e-5)


def test_the_setup_reads_the_pairs_limits_and_the_loop_bound(at_root: Path) -> None:
    setup = pairpost.setup_of(blocks.MIXER_DIFF)
    cell = load(ROOT / "designs" / "mixer_diff.toml")
    assert setup.gmc_min_ms == 10.0 and setup.tau_s == pytest.approx(20e-9)
    assert (setup.iref_a, setup.mirror_ratio) == (cell.loop.iref_a, 8.0)


def test_a_setup_without_its_rows_fails(tmp_path: Path, at_root: Path) -> None:
    (tmp_path / "limits.toml").write_text("[[spec]]\nname = 'idc'\nmax = 3\n")
    block = dataclasses.replace(blocks.MIXER_DIFF, limits=tmp_path / "limits.toml")
    with pytest.raises(BenchError, match="no row 'gmc'"):
        pairpost.setup_of(block)
    block = dataclasses.replace(blocks.MIXER_DIFF, tau_config=tmp_path / "limits.toml")
    with pytest.raises(BenchError, match="no row 'loop_tau'"):
        pairpost.setup_of(block)


@pytest.mark.parametrize("missing", ["conv.raw", "conv_units.txt", "conv_start.txt"])
def test_a_run_folder_without_a_file_fails(tmp_path: Path, at_root: Path, missing: str) -> None:
    conv_folder(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(BenchError, match="missing"):
        pairpost.run_conv(tmp_path)


@pytest.mark.parametrize("mangle", [
    lambda s: s[: len(s) // 2],
    lambda s: s.replace("e-", "x-", 7),
    lambda s: s.replace("No. Points:", "No. Pts:"),
    lambda s: "",
], ids=["cut", "not_a_number", "header", "empty"])
def test_a_garbled_rawfile_fails(tmp_path: Path, at_root: Path, mangle) -> None:  # type: ignore[no-untyped-def]
    conv_folder(tmp_path)
    path = tmp_path / "conv.raw"
    path.write_text(mangle(path.read_text()))
    with pytest.raises(BenchError):
        pairpost.run_conv(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("units_twice.txt", "garbled line"),
    ("units_short.txt", "no devices of"),
    ("units_unknown.txt", "garbled line"),
    ("units_shared.txt", "two groups"),
    ("units_empty.txt", "garbled line"),
    ("units_binary.txt", "garbled line"),
])
def test_a_garbled_units_table_fails(tmp_path: Path, at_root: Path, case: str, message: str) -> None:
    conv_folder(tmp_path)
    shutil.copy(CASES / case, tmp_path / "conv_units.txt")
    with pytest.raises(BenchError, match=message):
        pairpost.run_conv(tmp_path)


def test_units_table_round_trip(tmp_path: Path) -> None:
    pairpost.write_units(tmp_path / "conv_units.txt", UNITS)
    assert pairpost.read_units(tmp_path / "conv_units.txt") == UNITS


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

T_STEP = 150e-9


def loop_run(tau_s: float = 8e-9, step_v: float = 2e-3, split_v: float = 0.01, a_lp: float = 0.3,
             a_ln: float = 0.3) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Both bases and the iref source at uneven time points at most 2 ps apart, a first-order step of
    V_b after T_STEP; the bases stand split_v either side of their mean."""
    steps = np.resize(np.array([2.0, 1.3, 0.7, 1.9, 1.1]) * 1e-12, 70000)
    t = 140e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    t = np.append(t[t < 230e-9], 230e-9)
    x = np.where(t >= T_STEP, t - T_STEP, 0.0)
    vb = 0.55 + np.where(t >= T_STEP, step_v * (1 - np.exp(-x / tau_s)), 0.0)
    lo = np.sin(2 * math.pi * tones.F_LO_HZ * t)
    iref = np.where(t >= T_STEP, 136e-6 * 1.05, 136e-6)
    return t, {"v(rfp)": vb + split_v + a_lp * lo, "v(rfn)": vb - split_v + a_ln * lo, "i(@iref[current])": iref}


def test_loop_figures_of_the_bases_mean() -> None:
    f = pair_loop_figures(*loop_run(split_v=0.01))
    assert f["vb_mv"] == pytest.approx(550.0, abs=0.01)
    assert f["tau_ns"] == pytest.approx(8.0, rel=0.06)
    assert f["overshoot_pct"] == pytest.approx(0.0, abs=0.3)
    assert f["al_mv"] == f["alp_mv"] == f["aln_mv"] == pytest.approx(300.0, rel=1e-6)
    unsplit = pair_loop_figures(*loop_run(split_v=0.0))
    assert f["step_mv"] == pytest.approx(unsplit["step_mv"], rel=1e-9)


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("a_l, fails", [(0.2969, True), (0.2971, False), (0.3029, False), (0.3031, True)])
def test_loop_lo_amplitude_at_each_base(side: str, a_l: float, fails: bool) -> None:
    run = loop_run(**{f"a_l{side}": a_l})
    if fails:
        with pytest.raises(BenchError, match=f"A_L at rf{side}"):
            pair_loop_figures(*run)
    else:
        assert pair_loop_figures(*run)[f"al{side}_mv"] == pytest.approx(a_l * 1e3, rel=1e-6)


@pytest.mark.parametrize("a_lp, a_ln", [(0.298, 0.301), (0.301, 0.298)])
def test_loop_al_is_the_smaller_base_in_both_orders(a_lp: float, a_ln: float) -> None:
    assert pair_loop_figures(*loop_run(a_lp=a_lp, a_ln=a_ln))["al_mv"] == pytest.approx(298.0, rel=1e-6)


@pytest.mark.parametrize("name", list(pairpost.LOOP_NETS))
def test_loop_missing_vector_fails(name: str) -> None:
    t, w = loop_run()
    del w[name]
    with pytest.raises(BenchError, match=rf"{re.escape(name)} missing"):
        pair_loop_figures(t, w)


def test_loop_the_mixers_rules_hold_on_the_mean() -> None:
    with pytest.raises(BenchError, match="not holding"):
        pair_loop_figures(*loop_run(step_v=-2e-3))
    with pytest.raises(BenchError, match="within the run"):
        pair_loop_figures(*loop_run(tau_s=60e-9))


def test_loop_run_folder(tmp_path: Path) -> None:
    with pytest.raises(BenchError, match="missing"):
        pairpost.run_loop(tmp_path)
    t, w = loop_run()
    write_raw(tmp_path / "loop.raw", t, w)
    assert pairpost.run_loop(tmp_path)["tau_ns"] == pytest.approx(8.0, rel=0.06)
    (tmp_path / "loop.raw").write_text((tmp_path / "loop.raw").read_text()[:5000])
    with pytest.raises(BenchError):
        pairpost.run_loop(tmp_path)


def test_the_loop_drive_takes_the_netlists_base_capacitors(tmp_path: Path) -> None:
    extracted = (CASES / "extracted.spice").read_text()
    # rfp: 6.5 + 1.5 fF to vss and 2 fF to rfn; rfn: 7 fF and those 2 fF. The capacitor between the
    # bases carries no LO, so the larger base is rfp's 8 fF.
    typ = pairpost.BASE_DEVICES_F["typ"]
    assert pairpost.prepare_loop(tmp_path, extracted, hbt="typ") == pytest.approx(typ + 8e-15, rel=1e-9)
    assert ".param c_in_f = 5.000000e-14" in (tmp_path / pairpost.LOOP_DRIVE_FILE).read_text()
    schematic = netlist.subckt(load(ROOT / "designs" / "mixer_diff.toml"))
    assert pairpost.prepare_loop(tmp_path, schematic, hbt="typ") == pytest.approx(typ, rel=1e-12)
    with pytest.raises(BenchError, match="no .subckt mixer_diff"):
        pairpost.prepare_loop(tmp_path, "* nothing\n", hbt="typ")
    with pytest.raises(BenchError, match="not a SPICE number"):
        pairpost.prepare_loop(tmp_path, extracted.replace("6.5f", "6.x5f"), hbt="typ")


@pytest.mark.parametrize("hbt, more", [("bcs", False), ("wcs", True)])
def test_the_drive_follows_the_hbt_corner(tmp_path: Path, hbt: str, more: bool) -> None:
    extracted = (CASES / "extracted.spice").read_text()
    typ = pairpost.prepare_loop(tmp_path, extracted, hbt="typ")
    assert (pairpost.prepare_loop(tmp_path, extracted, hbt=hbt) > typ) is more


def test_a_drive_without_the_runs_hbt_corner_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    extracted = (CASES / "extracted.spice").read_text()
    monkeypatch.delenv("SIGNOFF_HBT", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HBT"):
        pairpost.prepare_conv(tmp_path, extracted)
    with pytest.raises(BenchError, match="no base capacitance for HBT corner 'nokit'"):
        pairpost.prepare_conv(tmp_path, extracted, hbt="nokit")
    monkeypatch.setenv("SIGNOFF_HBT", "wcs")
    assert pairpost.prepare_conv(tmp_path, extracted) == pytest.approx(pairpost.BASE_DEVICES_F["wcs"] + 8e-15)


def test_the_conv_drive_takes_the_netlists_base_capacitors(tmp_path: Path) -> None:
    extracted = (CASES / "extracted.spice").read_text()
    assert pairpost.prepare_conv(tmp_path, extracted, hbt="typ") == pytest.approx(42e-15 + 8e-15, rel=1e-9)
    assert ".param c_in_f = 5.000000e-14" in (tmp_path / pairpost.CONV_DRIVE_FILE).read_text()
    with pytest.raises(BenchError, match="no .subckt mixer_diff"):
        pairpost.prepare_conv(tmp_path, "* nothing\n", hbt="typ")


# ------------------------------------------------------------------------------
# benchrun and the start
# ------------------------------------------------------------------------------

def pair_netlist(cell=None) -> str:
    return netlist.subckt(cell or load(ROOT / "designs" / "mixer_diff.toml"), "designs/mixer_diff.toml")


def test_units_of_the_schematic() -> None:
    units = benchrun.pair_units(pair_netlist())
    assert units == {"p": [f"xqp{i}" for i in range(8)], "n": [f"xqn{i}" for i in range(8)],
                     "replica_p": ["xqrp0"], "replica_n": ["xqrn0"]}


def test_units_of_an_extracted_netlist() -> None:
    units = benchrun.pair_units((CASES / "extracted.spice").read_text())
    assert units == {"p": ["x4", "x5"], "n": ["x6", "x7"], "replica_p": ["x11"], "replica_n": ["x12"]}


def test_a_netlist_without_a_group_fails() -> None:
    text = (CASES / "extracted.spice").read_text().replace("X12 iref rfn__label1xt4", "X12 nd rfn__label1xt4")
    with pytest.raises(benchrun.RunError, match="collector iref and base rfn"):
        benchrun.pair_units(text)


def test_pair_probes_name_every_unit() -> None:
    text = benchrun.pair_probes_include(UNITS)
    for devices in UNITS.values():
        for d in devices:
            assert f"@q.xdut.{d}.qnpn13g2[ic]" in text and f"@q.xdut.{d}.qnpn13g2[ib]" in text


def test_the_mixers_probes_are_unchanged() -> None:
    text = (ROOT / "cells" / "mixer.spice").read_text()
    probes = benchrun.netlist_probes(text)
    assert "@q.xdut.xqm7.qnpn13g2[ic]" in probes and "@q.xdut.xqr0.qnpn13g2[ib]" in probes
    assert "xqr0.qnpn13g2[ic]" not in probes


@pytest.mark.parametrize("argv, block", [(["conv"], blocks.MIXER), (["conv", "mixer"], blocks.MIXER),
                                         (["loop", "mixer_diff"], blocks.MIXER_DIFF)])
def test_main_takes_the_block(monkeypatch: pytest.MonkeyPatch, tmp_path: Path, argv: list[str],
                              block: blocks.Block) -> None:
    seen = []
    monkeypatch.setattr(benchrun, "run_bench", lambda *a: seen.append(a) or {"x": 1.0})
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(k, str(tmp_path))
    assert benchrun.main(argv) == 0
    assert seen[0][0] == argv[0] and seen[0][4] == block


@pytest.mark.parametrize("argv", [["conv", "lna"], ["conv", "mixer_diff", "typ"], []])
def test_main_refuses_an_unknown_block(argv: list[str]) -> None:
    assert benchrun.main(argv) == 2


def test_a_void_run_exits_non_zero(monkeypatch: pytest.MonkeyPatch, tmp_path: Path,
                                   capsys: pytest.CaptureFixture[str]) -> None:
    def void(*a: object) -> dict[str, float]:
        raise BenchError("A_L at rfn is 296.90 mV, not 300 mV within 1 %")
    monkeypatch.setattr(benchrun, "run_bench", void)
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(k, str(tmp_path))
    assert benchrun.main(["conv", "mixer_diff"]) == 1
    assert "A_L at rfn" in capsys.readouterr().err


def test_a_bench_the_pair_lacks_fails(monkeypatch: pytest.MonkeyPatch, tmp_path: Path,
                                      capsys: pytest.CaptureFixture[str]) -> None:
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(k, str(tmp_path))
    assert benchrun.main(["peak", "mixer_diff"]) == 1
    assert "mixer_diff has no bench 'peak'" in capsys.readouterr().err


def prepared_run(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, bench: str) -> Path:
    """A run folder of a pair's bench, composed and prepared as signoff would have it, ngspice left out."""
    monkeypatch.chdir(ROOT)
    for name, value in {"HBT": "typ", "RES": "typ", "CAP": "typ", "TEMP": "27", "VDD": "1.08"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(pair_netlist())
    monkeypatch.setattr(benchrun, "run_ngspice", lambda deck, folder, name: (folder / f"{name}.sp").write_text(deck))
    monkeypatch.setitem(benchrun.PAIR_BENCHES, bench, lambda folder, block: {"done": 1.0})
    assert benchrun.run_bench(bench, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                              blocks.MIXER_DIFF) == {"done": 1.0}
    return tmp_path


@pytest.mark.parametrize("bench", ["conv", "loop"])
def test_a_pair_bench_starts_from_the_half_circuits_vb(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                       bench: str) -> None:
    folder = prepared_run(tmp_path, monkeypatch, bench)
    deck = (folder / f"{bench}.sp").read_text()
    assert deck.splitlines()[0].startswith(f"{bench}: ") and "xdut rfp rfn ifp ifn iref vdd 0 mixer_diff" in deck
    assert f".include {bench}_start.spice" in deck and "min(time" not in deck
    text = (folder / f"{bench}_start.spice").read_text()
    for name in ("iref_start_a", "ibp_start_a", "ibn_start_a"):
        assert f".param {name} = " in text
    assert pairpost.read_units(folder / f"{bench}_units.txt")["replica_n"] == ["xqrn0"]
    told = start.read(folder, bench)
    half = start.start(load(ROOT / "designs" / "mixer_diff.toml").half_cell("p"), Corners("typ", "typ", "typ", 27.0))
    assert told["iref_a"] == pytest.approx(2 * half.iref_a, rel=1e-9)
    assert told["ib_a"] == pytest.approx(2 * half.ib_a, rel=1e-9)
    assert told["v_b_v"] == pytest.approx(half.v_b_v, rel=1e-8)
    assert (folder / pairpost.LOOP_DRIVE_FILE).is_file() == (bench == "loop")


def test_the_start_of_unequal_halves_draws_each_halfs_base_current() -> None:
    cell = load(ROOT / "designs" / "mixer_diff.toml")
    loop = dataclasses.replace(cell.loop, i_dc_a=cell.loop.iref_a * 7.5)
    unequal = dataclasses.replace(cell, half_n=Hbt(nx=1, units=7), loop=loop)
    s = start.pair_start(unequal, Corners("typ", "typ", "typ", 27.0))
    # core and replica: 7 + 1 units on rfn against 8 + 1 on rfp
    assert s.halves["n"].ib_a / s.halves["p"].ib_a == pytest.approx(8 / 9, rel=0.02)
    assert s.iref_a == pytest.approx(unequal.loop.iref_a / s.halves["p"].ratio, rel=1e-12)
    text = start.pair_include(s, "a test")
    assert f".param ibn_start_a = {s.halves['n'].ib_a:.6e}" in text


# ------------------------------------------------------------------------------
# Second calculations in ngspice (schematic, typ)
# ------------------------------------------------------------------------------

CORNER = "typ"


def pair_deck(folder: Path, cell) -> str:
    """benches/mixer_diff/conv.sp as benchrun composes it, on the schematic of `cell`."""
    folder.mkdir(parents=True, exist_ok=True)
    text = pair_netlist(cell)
    (folder / "cells.spice").write_text(text)
    units = benchrun.pair_units(text)
    (folder / "conv_probes.spice").write_text(benchrun.pair_probes_include(units))
    pairpost.write_units(folder / "conv_units.txt", units)
    pairpost.prepare_conv(folder, text, hbt=CORNER)
    s = start.pair_start(cell, Corners(CORNER, CORNER, CORNER, 27.0), folder=ROOT / "data" / "fits")
    start.write_pair(folder, "conv", s, f"{CORNER}, 27 C, a test")
    header = "\n".join([ngspice_header(CORNER), ".param vdd=1.08", views.bench_include(cell, "designs/mixer_diff.toml")])
    return benchrun.compose((ROOT / "benches" / "mixer_diff" / "conv.sp").read_text(), header, folder / "cells.spice")


def half_deck(folder: Path, cell) -> str:
    """The mixer's benches/conv.sp on half p of the pair (cell mixer_diff_p, half of iref, A_R = A_Rd / 2)."""
    folder.mkdir(parents=True, exist_ok=True)
    half = cell.half_cell("p")
    text = netlist.subckt(half)
    (folder / "cells.spice").write_text(text)
    probes = benchrun.probes_include(benchrun.core_devices(text, half.name), benchrun.replica_devices(text, half.name))
    (folder / "conv_probes.spice").write_text(probes)
    write_start(folder, "conv", half, CORNER)
    deck = (ROOT / "benches" / "conv.sp").read_text()
    instance = "xdut rfin ifout iref vdd 0 mixer\n"
    if instance not in deck:
        pytest.fail(f"benches/conv.sp has no line {instance!r}")
    deck = deck.replace(instance, f"xdut rfin ifout iref vdd 0 {half.name}\n")
    header = "\n".join([ngspice_header(CORNER), ".param vdd=1.08", f".param mixer_iref_a = {half.loop.iref_a:.9g}"])
    return benchrun.compose(deck, header, folder / "cells.spice")


def unequal_pair():
    """The pair with half n one unit short: 8 and 7 units, the drawn ratio 7.5."""
    cell = load(ROOT / "designs" / "mixer_diff.toml")
    loop = dataclasses.replace(cell.loop, i_dc_a=cell.loop.iref_a * 7.5)
    return dataclasses.replace(cell, half_n=Hbt(nx=1, units=7), loop=loop)


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> Path:
    base = tmp_path_factory.mktemp("diff")
    cell = load(ROOT / "designs" / "mixer_diff.toml")
    decks = {"pair": pair_deck(base / "pair", cell), "half": half_deck(base / "half", cell),
             "unequal": pair_deck(base / "unequal", unequal_pair())}
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda kv: run_ngspice(kv[1], base / kv[0], timeout_s=900), decks.items()))
    return base


def pair_figures(folder: Path, cell) -> dict[str, float]:
    setup = PairSetup(gmc_min_ms=10.0, iref_a=cell.loop.iref_a, mirror_ratio=cell.mirror_ratio, tau_s=20e-9)
    t, w = read_raw(folder / "conv.raw")
    return conv_figures(t, w, pairpost.read_units(folder / "conv_units.txt"), setup)


@pytest.mark.ngspice
def test_pair_gmc_against_the_half_circuit(runs: Path) -> None:
    cell = load(ROOT / "designs" / "mixer_diff.toml")
    half = cell.half_cell("p")
    pair = pair_figures(runs / "pair", cell)
    t, w = read_raw(runs / "half" / "conv.raw")
    setup = benchpost.ConvSetup(gmc_min_ms=10.0, if_node=IfLoad.of_cell(half, CORNER, wiring_f=0.0),
                                iref_a=half.loop.iref_a, mirror_ratio=half.mirror_ratio, tau_s=20e-9)
    _, op = benchpost.read_wrdata(runs / "half" / "conv_op.txt", benchpost.CONV_OP_COLUMNS)
    alone = benchpost.conv_figures(t, w, op, setup)
    print(f"\ngm_c {pair['gmc_ms']:.4f} mS pair, {alone['gmc_ms']:.4f} mS half circuit; DC {pair['icc_p_ma']:.4f} and "
          f"{alone['icc_ma']:.4f} mA a half; A_Rd {pair['ard_mv']:.4f} mV, A_R {alone['ar_mv']:.4f} mV")
    assert pair["gmc_ms"] == pytest.approx(alone["gmc_ms"], rel=0.02)


@pytest.mark.ngspice
def test_unequal_halves_lo_and_offset_by_hand(runs: Path) -> None:
    """lo_rejection, lo_leak and if_offset from the probes' device currents and the IF node's impedance.

    Each IF port is R_IF from vdd in parallel with C_LO, the bench's 20 fF and its half's collector
    junctions (the card's, at the run's levels). The probes hold no charge current, so the LO that the
    base drives through the collector-base junctions is added at each port.
    """
    cell = unequal_pair()
    f = pair_figures(runs / "unequal", cell)
    t, w = read_raw(runs / "unequal" / "conv.raw")
    units = pairpost.read_units(runs / "unequal" / "conv_units.txt")
    sl = slice(-N - 1, -1)
    port = {}
    for side in ("p", "n"):
        ic = pairpost.group_current(w, units[side], "ic")[sl]
        v_c, v_b = float(np.mean(w[f"v(if{side})"][sl])), float(np.mean(w[f"v(rf{side})"][sl]))
        node = IfLoad.of_cell(cell.half_cell(side), CORNER, wiring_f=0.0)
        r_if = cell.r_if.r_ohm(CORNER)
        terms = node.terms_f(v_c, v_b)
        c_bc = float(terms["collector_base"]) + float(terms.get("collector_base_overlap", 0.0))
        omega = 2 * math.pi * tones.F_LO_HZ
        z = r_if / (1 + 1j * omega * r_if * float(node.capacitance_f(v_c, v_b)))
        v_base = benchpost.tone_phasor(w[f"v(rf{side})"][sl], tones.F_LO_HZ)
        i_lo = benchpost.tone_phasor(ic, tones.F_LO_HZ)
        port[side] = {"dc": 1.08 - float(np.mean(ic)) * r_if, "lo": (1j * omega * c_bc * v_base - i_lo) * z}
    offset_mv = abs(port["p"]["dc"] - port["n"]["dc"]) * 1e3
    leak_mv = abs(port["p"]["lo"] - port["n"]["lo"]) * 1e3
    common_mv = abs(port["p"]["lo"] + port["n"]["lo"]) / 2 * 1e3
    print(f"\nif_offset {f['if_offset_mv']:.3f} mV, from the currents {offset_mv:.3f}; lo_leak {f['lo_leak_mv']:.4f} mV, "
          f"from the currents {leak_mv:.4f}; LO common {f['lo_common_mv']:.3f} mV, from the currents {common_mv:.3f}; "
          f"lo_rejection {f['lo_rejection_db']:.3f} dB, from the currents {20 * math.log10(common_mv / leak_mv):.3f}")
    assert f["if_offset_mv"] == pytest.approx(offset_mv, rel=0.1)
    assert f["lo_leak_mv"] == pytest.approx(leak_mv, rel=0.1)
    assert 10 ** (f["lo_rejection_db"] / 20) == pytest.approx(common_mv / leak_mv, rel=0.1)
    # one unit short in eight: an offset of about a unit's current through R_IF
    assert 10 < f["if_offset_mv"] < 40
