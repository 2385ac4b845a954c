# ------------------------------------------------------------------------------
# test_cell.py
# Cell description: range checks and values at a corner
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import pytest

from pickmixbias import kit
from pickmixbias.cell import BiasLoop, CapCmim, CellError, Hbt, MixerCell, Mos, Rppd
from pickmixbias.design import DesignError, load

from conftest import ROOT, ngspice_header, run_ngspice

DESIGN = ROOT / "designs" / "mixer.toml"


@pytest.fixture(scope="module")
def cell() -> MixerCell:
    return load(DESIGN)


def test_design_loads_and_reports_its_figures(cell: MixerCell) -> None:
    f = cell.figures()
    assert f["mirror_ratio"] == pytest.approx(8)
    assert f["core_nx"] == 8 and f["replica_nx"] == 1
    assert f["iref_a"] * f["mirror_ratio"] == pytest.approx(f["i_dc_a"], rel=1e-3)
    assert f["c_int_farad"] == pytest.approx(cell.loop.c_int_count * cell.loop.c_int.c_farad(), abs=0)
    assert 0.65 <= f["vbe_peak_v"] <= 0.96


@pytest.mark.parametrize("nx, ok", [(0, False), (1, True), (10, True), (11, False)])
def test_hbt_nx_range(nx: int, ok: bool) -> None:
    if ok:
        assert Hbt(nx=nx, units=1).nx_total == nx
    else:
        with pytest.raises(CellError, match="valid range"):
            Hbt(nx=nx, units=1)


@pytest.mark.parametrize("units", [0, -1, 1.5, True])
def test_hbt_units_must_be_whole_and_positive(units: object) -> None:
    with pytest.raises(CellError):
        Hbt(nx=4, units=units)  # type: ignore[arg-type]


def test_hbt_rated_current_is_3ma_per_nx() -> None:
    assert Hbt(nx=4, units=2).ic_rated_a == pytest.approx(24e-3)


@pytest.mark.parametrize("w_um, ok", [(0.49, False), (0.5, True)])
def test_rppd_min_width(w_um: float, ok: bool) -> None:
    make = lambda: Rppd(w_m=w_um * 1e-6, l_m=2e-6)
    if ok:
        make()
    else:
        with pytest.raises(CellError, match="Rppd.a"):
            make()


@pytest.mark.parametrize("l_um, ok", [(0.49, False), (0.5, True)])
def test_rppd_min_length(l_um: float, ok: bool) -> None:
    make = lambda: Rppd(w_m=1e-6, l_m=l_um * 1e-6)
    if ok:
        make()
    else:
        with pytest.raises(CellError, match="Rppd.e"):
            make()


@pytest.mark.parametrize("i_ma, ok", [(1.2, True), (1.21, False)])
def test_rppd_current_rating_1p2_ma_per_um(i_ma: float, ok: bool) -> None:
    make = lambda: Rppd(w_m=1e-6, l_m=2e-6, i_design_a=i_ma * 1e-3)
    if ok:
        assert make().i_rated_a == pytest.approx(1.2e-3)
    else:
        with pytest.raises(CellError, match="over its rating"):
            make()


@pytest.mark.parametrize("side_um, ok", [(1.13, False), (1.14, True)])
def test_cmim_min_side(side_um: float, ok: bool) -> None:
    make = lambda: CapCmim(w_m=side_um * 1e-6, l_m=5e-6)
    if ok:
        make()
    else:
        with pytest.raises(CellError, match="MIM.a"):
            make()


def test_cmim_min_side_message_gives_the_side_in_um() -> None:
    with pytest.raises(CellError, match=r"cmim side 1\.130 um"):
        CapCmim(w_m=1.13e-6, l_m=5e-6)


def test_cmim_capacitance_against_a_hand_calculation() -> None:
    # Smallest square, where the perimeter is 8.6 % of the total. cap_typ: cap_carea = 1.5e-15 F/um^2
    # (cornerCAP.lib); cmim_core: CJSW = 40e-18 F/um (capacitors_mod.lib).
    # 1.5e-15 x 1.14 x 1.14 + 40e-18 x 2 x (1.14 + 1.14) = 1.9494e-15 + 0.1824e-15 = 2.1318e-15 F
    assert CapCmim(w_m=1.14e-6, l_m=1.14e-6).c_farad("typ") == pytest.approx(2.1318e-15, rel=1e-4, abs=0)


@pytest.mark.parametrize("l_um, ok", [(75.0, True), (75.01, False)])
def test_cmim_max_area(l_um: float, ok: bool) -> None:
    make = lambda: CapCmim(w_m=75e-6, l_m=l_um * 1e-6)
    if ok:
        make()
    else:
        with pytest.raises(CellError, match="MIM.g"):
            make()


@pytest.mark.parametrize("l_um, ok", [(0.12, False), (0.13, True)])
def test_mos_min_length(l_um: float, ok: bool) -> None:
    make = lambda: Mos(channel="n", w_m=1e-6, l_m=l_um * 1e-6, fingers=1)
    if ok:
        make()
    else:
        with pytest.raises(CellError, match="0.13 um"):
            make()


def test_mos_finger_width() -> None:
    Mos(channel="p", w_m=1.5e-6, l_m=0.13e-6, fingers=10)
    with pytest.raises(CellError, match="finger width"):
        Mos(channel="p", w_m=1.4e-6, l_m=0.13e-6, fingers=10)


@pytest.mark.parametrize("channel", ["x", "N", "", None])
def test_mos_channel_is_n_or_p(channel: object) -> None:
    with pytest.raises(CellError, match="channel"):
        Mos(channel=channel, w_m=1e-6, l_m=0.5e-6, fingers=1)  # type: ignore[arg-type]


def test_mos_models_are_the_kits() -> None:
    assert Mos(channel="n", w_m=1e-6, l_m=0.5e-6, fingers=1).model == "sg13_lv_nmos"
    assert Mos(channel="p", w_m=1e-6, l_m=0.5e-6, fingers=1).model == "sg13_lv_pmos"


@pytest.mark.parametrize("field", ["m_in", "m_diode", "m_up", "m_down"])
def test_each_loop_transistor_has_its_channel(cell: MixerCell, field: str) -> None:
    wrong = getattr(cell.loop, field)
    flipped = dataclasses.replace(wrong, channel="p" if wrong.channel == "n" else "n")
    with pytest.raises(CellError, match=f"{field} must be"):
        dataclasses.replace(cell.loop, **{field: flipped})


def test_replica_base_is_the_lo_driven_node(cell: MixerCell) -> None:
    assert BiasLoop.REPLICA_BASE == "rfin"
    from pickmixbias.emit import netlist

    replica = [line for line in netlist.instances(cell) if line.startswith("xqr")]
    assert replica and all(line.split()[2] == "rfin" for line in replica)


@pytest.mark.parametrize("iref", [0.0, -1e-6, math.nan, math.inf, 1.01e-3, "1u", True])
def test_iref_must_be_a_positive_sane_current(cell: MixerCell, iref: object) -> None:
    with pytest.raises(CellError):
        dataclasses.replace(cell.loop, iref_a=iref)


def test_iref_just_under_the_cap_passes(cell: MixerCell) -> None:
    assert dataclasses.replace(cell.loop, iref_a=1e-3).iref_a == 1e-3


@pytest.mark.parametrize("law", ["ptat", "", 1.0])
def test_iref_law_must_be_one_the_benches_feed(cell: MixerCell, law: object) -> None:
    with pytest.raises(CellError, match="iref law"):
        dataclasses.replace(cell.loop, iref_law=law)


@pytest.mark.parametrize("factor, ok", [(1.0009, True), (0.9991, True), (1.0011, False), (0.9989, False)])
def test_iref_is_the_dc_current_over_the_ratio(cell: MixerCell, factor: float, ok: bool) -> None:
    loop = dataclasses.replace(cell.loop, iref_a=cell.loop.i_dc_a / cell.mirror_ratio * factor)
    if ok:
        dataclasses.replace(cell, loop=loop)
    else:
        with pytest.raises(CellError, match="iref x mirror ratio"):
            dataclasses.replace(cell, loop=loop)


@pytest.mark.parametrize("count", [0, -1, 1.5, True])
def test_c_int_count_must_be_whole_and_positive(cell: MixerCell, count: object) -> None:
    with pytest.raises(CellError, match="c_int_count"):
        dataclasses.replace(cell.loop, c_int_count=count)


def _with_op(cell: MixerCell, **kw: float) -> MixerCell:
    return dataclasses.replace(cell, operating=dataclasses.replace(cell.operating, **kw))


def test_peak_current_limit_3ma_per_nx(cell: MixerCell) -> None:
    _with_op(cell, i_pk_a=24e-3)
    with pytest.raises(CellError, match="3 mA x Nx"):
        _with_op(cell, i_pk_a=24.01e-3)


@pytest.mark.parametrize("v_b, ok", [(0.66, True), (0.661, False), (0.35, True), (0.349, False)])
def test_peak_vbe_inside_the_cards_range(cell: MixerCell, v_b: float, ok: bool) -> None:
    if ok:
        _with_op(cell, v_b_v=v_b)
    else:
        with pytest.raises(CellError, match="peak V_be'"):
            _with_op(cell, v_b_v=v_b)


def test_if_load_rating_against_the_dc_current(cell: MixerCell) -> None:
    rated = cell.r_if.i_rated_a
    _with_op(cell, i_dc_a=rated)
    with pytest.raises(CellError, match="R_IF carries"):
        _with_op(cell, i_dc_a=rated * 1.01)


def test_core_and_replica_share_one_unit(cell: MixerCell) -> None:
    with pytest.raises(CellError, match="one unit device"):
        dataclasses.replace(cell, loop=dataclasses.replace(cell.loop, replica=Hbt(nx=2, units=1)))


# --- garbled design files -------------------------------------------------------------

GOOD = DESIGN.read_text()


@pytest.mark.parametrize(
    "text, message",
    [
        ("this is [not toml", "not valid TOML"),
        (GOOD.replace("[c_lo]", "[c_lox]"), r"unknown sections|\[c_lo\] is missing"),
        (re.sub(r"\niref_a\s*=[^\n]*", '\niref_a = "68u"', GOOD), "must be a number"),
        (GOOD.replace("fingers = 4", "fingers = 4\nfinger = 2", 1), "unknown keys"),
        (re.sub(r"\ni_pk_a = [^\n]*", "", GOOD), "lacks"),
        (GOOD.replace("[core]", "[core_old]").replace("[replica]", "[core]\nnx = 12\nunits = 2\n[replica]"), "unknown sections"),
        (re.sub(r"\[core\][^\n]*\nnx\s*=\s*1\n", "[core]\nnx = 12\n", GOOD), "valid range"),
        (re.sub(r"\niref_a\s*=\s*", "\niref_a = -", GOOD), "iref_a must be positive"),
        (GOOD.replace('iref_law = "constant"', 'iref_law = "ptat"'), "iref law"),
        (GOOD.replace("count = 1", "count = 0"), "c_int_count"),
    ],
)
def test_garbled_design_file_fails_clearly(tmp_path: Path, text: str, message: str) -> None:
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        load(path)


def test_missing_design_file_fails(tmp_path: Path) -> None:
    with pytest.raises(DesignError, match="no such design file"):
        load(tmp_path / "absent.toml")


def test_cli_reports_a_garbled_design_and_exits_non_zero(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    from pickmixbias.cli import main

    path = tmp_path / "bad.toml"
    path.write_text("[core]\nnx = 'four'\n")
    assert main(["emit", str(path), "--out", str(tmp_path / "out")]) == 2
    assert "error:" in capsys.readouterr().err


# --- kit values ------------------------------------------------------------------------


def test_a_kit_that_is_not_here_fails() -> None:
    with pytest.raises(kit.KitError, match="nokit"):
        kit.hbt_range("nokit")


def test_a_corner_the_kit_does_not_have_fails() -> None:
    with pytest.raises(kit.KitError, match="corner"):
        kit.rppd_terms("nocorner")


def test_corner_values_come_from_the_kit_in_the_right_sense() -> None:
    assert kit.rppd_terms("bcs").rsh_ohm_sq < kit.rppd_terms("typ").rsh_ohm_sq < kit.rppd_terms("wcs").rsh_ohm_sq
    assert kit.cmim_terms("bcs").carea_f_per_um2 < kit.cmim_terms("typ").carea_f_per_um2 < kit.cmim_terms("wcs").carea_f_per_um2


def test_rppd_and_cmim_values_against_ngspice(tmp_path: Path) -> None:
    """Second simulation: the kit's own subcircuits in ngspice, at wcs (R by op, C by ac at 1 GHz)."""
    r = Rppd(w_m=0.5e-6, l_m=1.8e-6)
    c = CapCmim(w_m=14e-6, l_m=14e-6)
    deck = "\n".join(
        [
            "rppd and cmim values",
            ngspice_header("wcs"),
            "v1 a 0 dc 0.1",
            "xr a 0 0 rppd w=0.5u l=1.8u",
            "v2 b 0 dc 0 ac 1",
            "xc b 0 cap_cmim w=14u l=14u",
            ".control",
            "set num_threads=1",
            "op",
            "let r_meas = 0.1/abs(i(v1))", "print r_meas",
            "ac lin 1 1e9 1e9",
            "let c_meas = abs(imag(i(v2)))/(2*3.141592653589793*1e9)", "print c_meas",
            ".endc",
            ".end",
        ]
    )
    out = run_ngspice(deck, tmp_path)
    r_meas = float(re.search(r"r_meas\s*=\s*([\d.eE+-]+)", out).group(1))
    c_meas = float(re.search(r"c_meas\s*=\s*([\d.eE+-]+)", out).group(1))
    # Tight enough to see the card's own width offset (1 % at w = 0.5 um)
    assert r.r_ohm("wcs") == pytest.approx(r_meas, rel=2e-3)
    assert c.c_farad("wcs") == pytest.approx(c_meas, rel=2e-3, abs=0)


def test_rppd_card_without_its_width_offset_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    models = tmp_path / "nokit" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    real = kit.models_dir()
    (models / "cornerRES.lib").write_text((real / "cornerRES.lib").read_text())
    text, count = re.subn(r"(\.model res_rppd r3_cmc\n(?:\+.*\n)*?)\+xw=.*\n", r"\1", (real / "resistors_mod.lib").read_text())
    assert count == 1, "the kit's rppd card no longer has an xw line"
    (models / "resistors_mod.lib").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="xw"):
        kit.rppd_terms("typ", kit="nokit")
