# ------------------------------------------------------------------------------
# test_if_load.py
# IF load terms, wiring capacitance and collector level
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from pickmixbias.model import device, mixer
from pickmixbias.fitter import fitfile
from pickmixbias import kit
from pickmixbias.emit import wiring
from pickmixbias.design import load
from pickmixbias.emit import layout as drawing
from pickmixbias.emit import routing
from pickmixbias.model.params import ModelParams
from pickmixbias.model.mixer import IfLoad

from conftest import ROOT, kit_models

FIXTURE = ROOT / "tests" / "cases" / "model_fixture.toml"
EXTRACTED = ROOT / "tests" / "fixtures" / "mixer_ifout_extracted.spice"
V_C, V_B = 0.84, 0.56
FF = 1e-15


@pytest.fixture(scope="module")
def params() -> ModelParams:
    return fitfile.load(FIXTURE)


@pytest.fixture(scope="module")
def cell():
    return load(ROOT / "designs" / "mixer.toml")


@pytest.fixture(scope="module")
def kit_tech() -> str:
    return wiring.tech_file().read_text()


# ------------------------------------------------------------------------------
# Terms against hand calculations
# ------------------------------------------------------------------------------


def test_c_lo_and_bench_terms(cell, params: ModelParams) -> None:
    # cap_cmim 14 x 14 um at typ: 1.5 fF/um^2 x 196 um^2 + 0.04 fF/um x 56 um = 296.24 fF
    terms = IfLoad.of_cell(cell, "typ", fit=params, wiring_f=0.0).terms_f(V_C, V_B)
    assert float(terms["c_lo"]) == pytest.approx(296.24 * FF, rel=1e-9, abs=0)
    assert float(terms["bench"]) == pytest.approx(20 * FF, rel=1e-12, abs=0)
    assert float(terms["wiring"]) == 0.0


def test_collector_base_term_is_the_fits_cjc(cell, params: ModelParams) -> None:
    # fixture CJC 8 fF, VJC 0.56 V, MJC 0.12, reverse-biased by 0.28 V: 8 / 1.5^0.12 = 7.6201 fF
    terms = IfLoad.of_cell(cell, "typ", fit=params, wiring_f=0.0).terms_f(V_C, V_B)
    assert float(terms["collector_base"]) == pytest.approx(7.6201 * FF, rel=1e-4, abs=0)


def test_collector_base_term_past_fc_is_linear(cell, params: ModelParams) -> None:
    # forward 0.6 V, past FC VJ = 0.448 V: CJ (1 - FC)^-(1 + M) (1 - FC (1 + M) + M V / VJ)
    # = 8 x 6.0650 x 0.23257 = 11.284 fF
    load_ = IfLoad.of_cell(cell, "typ", fit=params, wiring_f=0.0)
    assert float(load_.terms_f(0.0, 0.6)["collector_base"]) == pytest.approx(11.284 * FF, rel=1e-4, abs=0)


def test_collector_substrate_term_is_the_cards(cell, params: ModelParams) -> None:
    # cjcp 4.56 fF x (1 x 0.25)^0.8 = 1.50424 fF a unit, 8 units; PS 0.46 V, MS 0.23, at -0.84 V:
    # 12.0339 / (1 + 0.84 / 0.46)^0.23 = 9.4762 fF
    terms = IfLoad.of_cell(cell, "typ", fit=params, wiring_f=0.0).terms_f(V_C, V_B)
    assert float(terms["collector_substrate"]) == pytest.approx(9.4762 * FF, rel=1e-4, abs=0)


def test_card_collector_base_without_a_fit(cell) -> None:
    # cjc 0.3825 fF and cjep 0.89 fF a unit, graded by pc 0.558 V and mc 0.12, plus cbco 0.59 fF:
    # 8 x 1.2725 / (1 + 0.28 / 0.558)^0.12 = 9.6952 fF graded, 4.72 fF fixed
    terms = IfLoad.of_cell(cell, "typ", wiring_f=0.0).terms_f(V_C, V_B)
    assert float(terms["collector_base"]) == pytest.approx(9.6952 * FF, rel=1e-4, abs=0)
    assert float(terms["collector_base_overlap"]) == pytest.approx(4.72 * FF, rel=1e-9, abs=0)


def test_impedance_of_the_whole_node(cell, params: ModelParams) -> None:
    load_ = IfLoad.of_cell(cell, "typ", fit=params, wiring_f=30 * FF)
    c = 296.24 + 20 + 30 + 7.6201 + 9.4762
    z = load_.r_ohm / abs(1 + 2j * math.pi * 5e9 * load_.r_ohm * c * FF)
    assert float(load_.capacitance_f(V_C, V_B)) == pytest.approx(c * FF, rel=1e-5, abs=0)
    assert float(abs(load_.impedance(5e9, V_C, V_B))) == pytest.approx(z, rel=1e-5)


@pytest.mark.parametrize("corner, hbt", [("bcs", "wcs"), ("wcs", "bcs")])
def test_passives_and_junctions_take_their_own_corners(cell, corner: str, hbt: str) -> None:
    load_ = IfLoad.of_cell(cell, corner, hbt_corner=hbt, wiring_f=0.0)
    assert dict(load_.parts_f)["c_lo"] == pytest.approx(cell.c_lo.c_farad(corner), rel=1e-12, abs=0)
    assert load_.r_ohm == pytest.approx(cell.r_if.r_ohm(corner), rel=1e-12)
    assert load_.collector_substrate.cj_f == pytest.approx(8 * kit.collector_substrate(1, hbt).cj_f, rel=1e-12, abs=0)
    assert load_.collector_base.cj_f == pytest.approx(8 * kit.collector_base(1, hbt)[0].cj_f, rel=1e-12, abs=0)


def test_the_fits_corner_sets_the_substrate_junction(cell, params: ModelParams) -> None:
    wcs_fit = ModelParams(params.gp, params.shape, "wcs fixture", corner="wcs")
    load_ = IfLoad.of_cell(cell, "typ", fit=wcs_fit, wiring_f=0.0)
    assert load_.collector_substrate.cj_f == pytest.approx(8 * kit.collector_substrate(1, "wcs").cj_f, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Wiring capacitance
# ------------------------------------------------------------------------------

def strip_layout(net_metal: str = "Metal2", boxes: tuple[tuple[str, db.Box], ...] = ()) -> db.Layout:
    """A 10 x 2 um strip labelled ifout on one metal, and other shapes of no net."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("strip")
    number = routing.METAL_LAYER[net_metal]
    strip = db.Box(0, 0, 10000, 2000)
    top.shapes(ly.layer(number, routing.DRAWING_DT)).insert(strip)
    top.shapes(ly.layer(number, routing.PIN_DT)).insert(db.Box(0, 0, 1000, 2000))
    top.shapes(ly.layer(number, routing.LABEL_DT)).insert(db.Text("ifout", db.Trans(db.Point(500, 1000))))
    for metal, box in boxes:
        top.shapes(ly.layer(routing.METAL_LAYER[metal], routing.DRAWING_DT)).insert(box)
    return ly


def test_wiring_terms_of_a_strip() -> None:
    # Metal2 strip 10 x 2 um over nothing: 20 um^2 x 18.180 = 363.60 aF; its left half under a Metal3
    # plate of another net: 10 um^2 x 67.225 = 672.25 aF; perimeter 24 um x 34.798 = 835.15 aF; a
    # Metal2 neighbour 0.5 um above along 10 um: 10 x 40.981 / (0.5 - 0.033) = 877.54 aF.
    ly = strip_layout(boxes=(("Metal3", db.Box(0, 0, 5000, 2000)), ("Metal2", db.Box(0, 2500, 10000, 3500))))
    c = wiring.net_capacitance(ly, "ifout", wiring.read_capacitance("typical"))
    assert c.area_f == pytest.approx(363.60e-18, rel=1e-4, abs=0)
    assert c.overlap_f == pytest.approx(672.25e-18, rel=1e-4, abs=0)
    assert c.perimeter_f == pytest.approx(835.15e-18, rel=1e-4, abs=0)
    assert c.sidewall_f == pytest.approx(877.54e-18, rel=1e-4, abs=0)
    assert c.total_f == pytest.approx((363.60 + 672.25 + 835.15 + 877.54) * 1e-18, rel=1e-4, abs=0)


@pytest.mark.parametrize("full, half, full_af, half_af", [
    # the nearer Metal2 covers the right half, Metal1 under all: 10 um^2 to each
    ("Metal1", "Metal2", 10 * 23.122, 10 * 67.225),
    # the nearer Metal2 covers all and shields the Metal1 under its right half
    ("Metal2", "Metal1", 20 * 67.225, 0.0),
])
def test_area_goes_to_the_nearest_conductor_below(full: str, half: str, full_af: float, half_af: float) -> None:
    ly = strip_layout("Metal3", ((full, db.Box(0, 0, 10000, 2000)), (half, db.Box(5000, 0, 10000, 2000))))
    c = wiring.net_capacitance(ly, "ifout", wiring.read_capacitance("typical"))
    assert c.area_f == 0.0
    assert c.overlap_f == pytest.approx((full_af + half_af) * 1e-18, rel=1e-4, abs=0)


def test_net_follows_the_vias_up_to_the_cap_plate(cell) -> None:
    net = wiring.net_regions(drawing.draw(cell), "ifout")
    assert net["Metal1"].count() == cell.core.units + 1  # the collector bars and R_IF's pad
    assert not net["MIM"].is_empty() and not net["TopMetal1"].is_empty()


def test_extracted_capacitance_at_ifout() -> None:
    # the 19 capacitors of the fixture, each with one end on ifout: 32.218 fF
    assert wiring.netlist_capacitance(EXTRACTED.read_text(), "ifout") == pytest.approx(32.218 * FF, rel=1e-4, abs=0)


def test_wiring_estimate_within_20_percent_of_the_extraction(cell) -> None:
    estimate = wiring.if_node_capacitance(cell).total_f
    extracted = wiring.netlist_capacitance(EXTRACTED.read_text(), "ifout")
    print(f"\nifout wiring: estimate {estimate / FF:.2f} fF, extracted {extracted / FF:.2f} fF")
    assert abs(estimate / extracted - 1) <= 0.20


def test_netlist_capacitance_counts_capacitors_across_the_net() -> None:
    text = "\n".join([
        ".subckt other ifout vss", "c9 ifout vss 1p", ".ends other",
        ".subckt mixer rfin ifout vss",
        "Cw0 ifout__a vss 20f",
        "Cw1 ifout__a ifout__b 5f",          # inside the net
        "Cw2 vss ifout__b",                   # value on the next line
        "+ 1.5e-15",
        "Cw3 rfin vss 7f",                    # off the net
        "cw4 ifoutx vss 3f",                  # another net whose name starts alike
        "X1 ifout vss cap_cmim w=14u l=14u",  # a device, not a parasitic
        ".ends mixer",
    ])
    assert wiring.netlist_capacitance(text, "ifout") == pytest.approx(21.5 * FF, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Collector level
# ------------------------------------------------------------------------------

LEVEL_LOAD = IfLoad(r_ohm=317.0, c_farad=370 * FF)


def test_collector_level_is_vdd_less_the_dc_drop(params: ModelParams) -> None:
    v_b = np.array([0.50, 0.56, 0.62])
    level = mixer.collector_level(params, 0.3, v_b, LEVEL_LOAD)
    i_dc = level.solution.i_dc_a
    # the load's capacitance carries no DC over a period, BDF2's differences included
    assert np.all(np.abs(level.v_c_v - (1.08 - i_dc * 317.0)) < 1e-6)
    assert level.v_c_v[-1] < 0.5 < level.v_c_v[0]
    assert np.array_equal(level.solution.vce_v, level.v_c_v)


def test_the_collector_swings_as_the_load_gives_it(params: ModelParams) -> None:
    # at f_LO the collector's swing is the load's impedance times the current's fundamental
    c_load = 300 * FF
    level = mixer.collector_level(params, 0.3, np.array([0.56]), IfLoad(r_ohm=317.0, c_farad=c_load))
    steps = level.solution.v_c_v.shape[-1]
    phasor = lambda x: 2 * np.mean(x * np.exp(-2j * np.pi * np.arange(steps) / steps), axis=-1)  # noqa: E731
    z = 317.0 / (1 + 2j * np.pi * 21e9 * 317.0 * c_load)
    swing, current = phasor(level.solution.v_c_v)[0], phasor(level.solution.i_c_a)[0]
    assert abs(swing) == pytest.approx(abs(z * current), rel=0.02)
    assert abs(swing) > 0.02


def test_collector_level_is_vectorised(params: ModelParams) -> None:
    a_l, v_b = np.meshgrid([0.2, 0.3], [0.52, 0.56, 0.6], indexing="ij")
    grid = mixer.collector_level(params, a_l, v_b, LEVEL_LOAD)
    assert grid.v_c_v.shape == (2, 3)
    single = mixer.collector_level(params, 0.3, 0.6, LEVEL_LOAD)
    assert grid.v_c_v[1, 2] == pytest.approx(float(single.v_c_v), abs=2e-6)


def test_prediction_carries_the_level_and_the_node(params: ModelParams, cell) -> None:
    load_ = IfLoad.of_cell(cell, "typ", fit=params, wiring_f=30 * FF)
    p = mixer.predict(params, 0.3, np.array([0.5, 0.6]), load_)
    assert p.v_c_v == pytest.approx(1.08 - p.refined.idc_a * load_.r_ohm, abs=2e-6)
    assert p.c_if_f == pytest.approx(load_.capacitance_f(p.v_c_v, p.v_b_v), rel=1e-12)
    # G_c is the collector's own IF voltage; below the edge it is gm_c across the node's impedance
    # within a few tenths of a dB (the B-C charge current at f_IF flows in the load too)
    z = np.abs(load_.impedance(5e9, p.v_c_v, p.v_b_v))
    assert p.refined.gc_db == pytest.approx(20 * np.log10(p.refined.gmc_s * z), abs=0.5)
    gmc, idc = mixer.refined(params, 0.3, np.array([0.5, 0.6]), load=load_)
    assert idc == pytest.approx(p.refined.idc_a, rel=1e-12)


def test_a_load_past_what_the_supply_carries_saturates_the_core(params: ModelParams) -> None:
    # 10 kOhm can carry 0.1 mA; the core saturates and its collector's mean sits near the emitter (the
    # B-C charge leaving at the LO's fall pulls it under for part of the period)
    level = mixer.collector_level(params, 0.3, np.array([0.6]), IfLoad(r_ohm=10e3, c_farad=0.0))
    assert -0.1 < float(level.v_c_v[0]) < 0.15
    assert float(level.solution.i_dc_a[0]) == pytest.approx((1.08 - float(level.v_c_v[0])) / 10e3, rel=1e-6)


def test_the_level_lowers_the_gain_near_the_supply(params: ModelParams) -> None:
    held, _ = mixer.refined(params, 0.3, 0.66)
    low, _ = mixer.refined(params, 0.3, 0.66, load=IfLoad(r_ohm=260.0, c_farad=0.0))
    assert float(low) < float(held)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------


def test_junctions_need_both_levels(cell, params: ModelParams) -> None:
    load_ = IfLoad.of_cell(cell, "typ", fit=params, wiring_f=0.0)
    for levels in ((None, V_B), (V_C, None)):
        with pytest.raises(device.ModelError, match="DC levels"):
            load_.capacitance_f(*levels)
    with pytest.raises(device.ModelError, match="finite"):
        load_.capacitance_f(float("nan"), V_B)
    with pytest.raises(device.ModelError, match="DC levels"):
        mixer.gc_db(15e-3, load_)


@pytest.mark.parametrize("parts", [
    (("c_lo", 300 * FF), ("bench", 20 * FF)),
    (("c_lo", 340 * FF), ("c_lo", 0.0)),
    (("c_lo", 350 * FF), ("bench", -10 * FF)),
], ids=["short_sum", "name_twice", "negative"])
def test_parts_must_add_up_with_names_of_their_own(parts) -> None:
    with pytest.raises(device.ModelError, match="parts"):
        IfLoad(r_ohm=317.0, c_farad=340 * FF, parts_f=parts)


def test_a_fit_of_another_size_is_refused(cell, params: ModelParams) -> None:
    # the core's Nx is 8: one device of Nx = 8 or two of Nx = 4 stand for it, one of Nx = 4 does not
    for nx, units in ((8, 1), (4, 2)):
        same = ModelParams(params.gp, params.shape, "fixture", corner="typ", device={"nx": nx, "units": units, "dtemp_k": 0})
        IfLoad.of_cell(cell, "typ", fit=same, wiring_f=0.0)
    other = ModelParams(params.gp, params.shape, "nx4x1 fixture", corner="typ", device={"nx": 4, "units": 1, "dtemp_k": 0})
    with pytest.raises(device.ModelError, match="not the core's Nx of 8"):
        IfLoad.of_cell(cell, "typ", fit=other, wiring_f=0.0)


def fake_kit(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, pattern: str, replacement: str) -> str:
    """A copy of the kit's HBT model files under a kit name of its own, one card line changed."""
    name = f"fake-{tmp_path.name}"
    models = tmp_path / name / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    shutil.copy(kit_models() / "cornerHBT.lib", models)
    card = (kit_models() / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    changed, count = re.subn(pattern, replacement, card, count=1, flags=re.M)
    assert count == 1, "the kit's card no longer holds the line this case changes"
    (models / "sg13g2_hbt_mod.lib").write_text(changed)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return name


@pytest.mark.parametrize("pattern, replacement, what", [
    (r"^\+ cjcp = .*\n", "", "no cjcp"),
    (r"^\+ cjcp = '4\.56E-15", "+ cjcp = '4.5x6E-15", "not an arithmetic"),
    (r"^\+ ps = 0\.46$", "+ ps = -0.46", "out of range"),
    (r"^\+ ms = 0\.23$", "+ ms = 1.23", "out of range"),
], ids=["missing", "garbled", "negative_grading_voltage", "grading_over_one"])
def test_a_broken_substrate_junction_on_the_card_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                       pattern: str, replacement: str, what: str) -> None:
    name = fake_kit(tmp_path, monkeypatch, pattern, replacement)
    with pytest.raises(kit.KitError, match=what):
        kit.collector_substrate(1, "typ", kit=name)


def test_a_card_without_cbco_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    name = fake_kit(tmp_path, monkeypatch, r"^\+ cbco = .*\n", "")
    with pytest.raises(kit.KitError, match="no cbco"):
        kit.collector_base(1, "typ", kit=name)


@pytest.mark.parametrize("pattern, replacement", [
    (r"(defaultareacap\s+allm2 metal2\s+)18\.180", r"\g<1>18.1x0"),
    (r"\n defaultperimeter\s+allm3 metal3\s+31\.352\n", "\n"),
    (r"(defaultsidewall\s+allm1 metal1\s+28\.735) -0\.057", r"\g<1>"),
    (r"(defaultoverlap\s+allm3 metal3 allm2 metal2\s+)67\.225", r"\g<1>0"),
    (r"\n sidehalo 8\n", "\n"),
], ids=["garbled_area", "missing_perimeter", "sidewall_without_offset", "zero_overlap", "no_sidehalo"])
def test_a_broken_capacitance_table_fails(tmp_path: Path, kit_tech: str, pattern: str, replacement: str) -> None:
    broken, count = re.subn(pattern, replacement, kit_tech, count=1)
    assert count == 1, "the kit's file no longer holds the line this case breaks"
    path = tmp_path / "broken.tech"
    path.write_text(broken)
    with pytest.raises(wiring.WiringError):
        wiring.read_capacitance("typical", path)


def test_a_missing_tech_file_fails(tmp_path: Path) -> None:
    with pytest.raises(wiring.WiringError, match="can't be read"):
        wiring.read_capacitance("typical", tmp_path / "absent.tech")


def test_a_layout_without_the_net_fails() -> None:
    ly = strip_layout()
    ly.top_cell().shapes(ly.find_layer(routing.METAL_LAYER["Metal2"], routing.LABEL_DT)).clear()
    with pytest.raises(wiring.WiringError, match="0 pins labelled ifout"):
        wiring.net_capacitance(ly, "ifout", wiring.read_capacitance("typical"))


@pytest.mark.parametrize("line, message", [
    ("Cw0 ifout vss 2o0f", "not a SPICE number"),
    ("Cw0 ifout vss", "not understood"),
], ids=["garbled_value", "no_value"])
def test_a_garbled_netlist_capacitor_fails(line: str, message: str) -> None:
    with pytest.raises(wiring.WiringError, match=message):
        wiring.netlist_capacitance(f".subckt mixer ifout vss\n{line}\n.ends mixer\n", "ifout")


def test_a_netlist_without_the_cell_fails() -> None:
    with pytest.raises(wiring.WiringError, match="no .subckt mixer"):
        wiring.netlist_capacitance(".subckt other a b\nc1 a b 1f\n.ends other\n", "ifout")
