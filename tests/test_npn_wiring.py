# ------------------------------------------------------------------------------
# test_npn_wiring.py
# Own estimate of the npn13G2 wiring resistance
# ------------------------------------------------------------------------------

from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime
from pathlib import Path

import klayout.db as db
import pytest

from pickmixbias.benches import benchpost, benchrun
from pickmixbias.emit import wiring
from pickmixbias.design import load
from pickmixbias.emit import layout, layout_diff, netlist, routing

from conftest import ROOT, run_ngspice, schematic_conv_deck

DESIGN = ROOT / "designs" / "mixer.toml"
GMC_TARGET_MS = 10.5
GMC_LOSS_MAX = 0.10
R11_OHM = 1.0
TEMP_C = 85


@pytest.fixture(scope="module")
def drawn() -> db.Layout:
    return layout.draw(load(DESIGN))


@pytest.fixture(scope="module")
def typical(drawn: db.Layout) -> wiring.Wiring:
    return wiring.estimate(drawn, wiring.read_sheet("typical"))


@pytest.fixture(scope="module")
def kit_tech() -> str:
    return wiring.tech_file().read_text()


def _segment(w: wiring.Wiring, a: str, b: str) -> wiring.Segment:
    (seg,) = [s for s in w.segments if {s.a, s.b} == {a, b}]
    return seg


# ------------------------------------------------------------------------------
# Estimate against hand calculations
# ------------------------------------------------------------------------------
# Typical section: Metal2 and Metal3 88 mOhm/sq, Via1 and Via2 9 Ohm a cut.


def test_every_unit_has_the_same_straps(drawn: db.Layout, typical: wiring.Wiring) -> None:
    cell = load(DESIGN)
    found = wiring.units(drawn)
    assert [u.name for u in found] == [f"xqr{i}" for i in range(cell.loop.replica.units)] + [
        f"xqm{i}" for i in range(cell.core.units)]
    assert len({(u.emitter_cuts, u.base_cuts, u.collector_cuts, u.strap.width(), u.strap.height()) for u in found}) == 1
    assert found[0].emitter_cuts >= 20
    assert len(set(typical.units.values())) == 1


def test_emitter_strap_against_a_hand_calculation(typical: wiring.Wiring) -> None:
    # 33 Via2: 9 / 33 = 0.2727. Strap 5.20 x 1.555 um fed at its centre: 0.088 x 5.20 / (12 x 1.555)
    # = 0.0245. Metal3 column 6.70 um wide from the strap's centre (y 3.3225 um) to the vss pin's
    # top (y 1.000 um): 0.088 x 2.3225 / 6.70 = 0.0305. Sum 0.3278 Ohm.
    hand = 9 / 33 + 0.088 * 5.20 / (12 * 1.555) + 0.088 * 2.3225 / 6.70
    assert typical.units["xqm0"].emitter == pytest.approx(hand, rel=0.02)


def test_base_strap_against_a_hand_calculation(typical: wiring.Wiring) -> None:
    # Base bar 1.95 um less 2 x 0.05 um endcap holds (1.85 + 0.29) // 0.48 = 4 Via1: 9 / 4 = 2.25 Ohm.
    assert typical.units["xqm3"].base == pytest.approx(9 / 4, rel=0.02)


def test_collector_strap_against_a_hand_calculation(typical: wiring.Wiring) -> None:
    # Collector bar 1.85 um less 2 x 0.05 um holds (1.75 + 0.29) // 0.48 = 4 Via1: 9 / 4 = 2.25 Ohm.
    assert typical.units["xqr0"].collector == pytest.approx(9 / 4, rel=0.02)


def test_base_bus_segment_against_a_hand_calculation(typical: wiring.Wiring) -> None:
    # Unit pitch 6.70 um along a bus 1.48 um tall: 0.088 x 6.70 / 1.48 = 0.398 Ohm.
    seg = _segment(typical, "rfin__bus_xqm2", "rfin__bus_xqm3")
    assert seg.ohm == pytest.approx(0.088 * 6.70 / 1.48, rel=0.02)


def test_collector_bus_lead_against_a_hand_calculation(typical: wiring.Wiring) -> None:
    # Last core unit at x 60.59 um to the ifout island's left edge at 76.91 um:
    # 0.088 x 16.32 / 1.48 = 0.970 Ohm.
    seg = _segment(typical, "ifout__bus_xqm7", "ifout")
    assert seg.ohm == pytest.approx(0.088 * 16.32 / 1.48, rel=0.02)


def test_replica_bus_against_a_hand_calculation(typical: wiring.Wiring) -> None:
    # Replica at x 6.99 um to the iref vertical's centre at 6.84 um: 0.088 x 0.15 / 1.48 = 8.9 mOhm.
    seg = _segment(typical, "iref__bus_xqr0", "iref")
    assert seg.ohm == pytest.approx(0.088 * 0.15 / 1.48, rel=0.02)


def test_high_end_section(drawn: db.Layout) -> None:
    # High-end: Via1 20 Ohm a cut, Metal2 103 mOhm/sq.
    high = wiring.estimate(drawn, wiring.read_sheet("high"))
    assert high.units["xqm0"].base == pytest.approx(20 / 4, rel=0.02)
    assert _segment(high, "rfin__bus_xqm2", "rfin__bus_xqm3").ohm == pytest.approx(0.103 * 6.70 / 1.48, rel=0.02)


def test_inserted_netlist_keeps_the_core(typical: wiring.Wiring) -> None:
    text = wiring.insert(netlist.subckt(load(DESIGN)), typical)
    assert benchrun.core_devices(text) == [f"xqm{i}" for i in range(8)]
    assert "xqr0 iref__xqr0 rfin__xqr0 vss__xqr0 vss npn13G2" in text
    assert len(re.findall(r"^rw", text, flags=re.M)) == 3 * 9 + 9 + 8 + 1


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------


def test_missing_tech_file_fails(tmp_path: Path) -> None:
    with pytest.raises(wiring.WiringError, match="can't be read"):
        wiring.read_sheet("typical", tmp_path / "absent.tech")


def test_binary_tech_file_fails(tmp_path: Path) -> None:
    path = tmp_path / "binary.tech"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(wiring.WiringError):
        wiring.read_sheet("typical", path)


@pytest.mark.parametrize(
    "pattern, replacement, section",
    [
        (r"(resist \(allm2\)/metal2\s+)88\b", r"\g<1>8x8", "typical"),
        (r"(contact via1\s+)9000\b", r"\g<1>0", "typical"),
        (r"\n contact via2\s+9000\n", "\n", "typical"),
        (r"\nvariants \(hrhc\),\(hrlc\)\n.*?(?=\nvariants )", "", "high"),
        (r"\nextract\n", "\nextraction\n", "typical"),
    ],
    ids=["garbled_value", "zero_value", "missing_line", "missing_section", "missing_extract"],
)
def test_broken_tech_file_fails(tmp_path: Path, kit_tech: str, pattern: str, replacement: str, section: str) -> None:
    broken, count = re.subn(pattern, replacement, kit_tech, count=1, flags=re.S)
    assert count == 1, "the kit's file no longer holds the line this case breaks"
    path = tmp_path / "broken.tech"
    path.write_text(broken)
    with pytest.raises(wiring.WiringError):
        wiring.read_sheet(section, path)


def test_unknown_section_fails() -> None:
    with pytest.raises(wiring.WiringError, match="unknown section"):
        wiring.read_sheet("nominal")


def test_layout_without_npn_fails() -> None:
    ly = layout.draw(load(DESIGN))
    top = ly.cell("mixer")
    for inst in [i for i in top.each_inst() if i.cell.basic_name() == "npn13G2"]:
        inst.delete()
    with pytest.raises(wiring.WiringError, match="no npn13G2"):
        wiring.estimate(ly, wiring.read_sheet("typical"))


def test_unit_without_straps_fails() -> None:
    ly = layout.draw(load(DESIGN))
    ly.cell("mixer").shapes(ly.find_layer(*wiring.VIA2)).clear()
    with pytest.raises(wiring.WiringError, match="no Via2"):
        wiring.estimate(ly, wiring.read_sheet("typical"))


# ------------------------------------------------------------------------------
# The differential pair
# ------------------------------------------------------------------------------
# Typical section: Metal2, Metal3 and Metal4 88 mOhm/sq, Via1, Via2 and Via3 9 Ohm a cut.

PAIR = ROOT / "designs" / "mixer_diff.toml"


@pytest.fixture(scope="module")
def pair_drawn() -> db.Layout:
    return layout_diff.draw(load(PAIR))


@pytest.fixture(scope="module")
def pair(pair_drawn: db.Layout) -> wiring.Wiring:
    return wiring.estimate(pair_drawn, wiring.read_sheet("typical"))


def test_the_pair_is_estimated_unit_by_unit(pair: wiring.Wiring) -> None:
    cell = load(PAIR)
    assert wiring.for_cell(cell) == pair
    assert sorted(pair.units) == sorted([f"xqp{i}" for i in range(8)] + [f"xqn{i}" for i in range(8)] + ["xqrp0", "xqrn0"])
    assert {pair.nets[u] for u in ("xqp0", "xqn0", "xqrp0", "xqrn0")} == {"ifp", "ifn", "iref"}
    assert (pair.bases["xqrp0"], pair.bases["xqrn0"]) == ("rfp", "rfn")
    assert len({pair.units[u].emitter for u in pair.units}) == 1


def test_pair_emitter_against_a_hand_calculation(pair: wiring.Wiring) -> None:
    # Strap as the mixer's: 9 / 33 + 0.088 x 5.20 / (12 x 1.555). The unit's Via3 array on the band,
    # 13 x 5 cuts: 9 / 65. Metal4 column 6.70 um wide from the band's centre (y 8.2175 um) to the vss
    # pin's top (y 1.000 um): 0.088 x 7.2175 / 6.70. Sum 0.5305 Ohm.
    hand = 9 / 33 + 0.088 * 5.20 / (12 * 1.555) + 9 / 65 + 0.088 * 7.2175 / 6.70
    assert pair.units["xqp0"].emitter == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("unit, length_um", [("xqp3", 1.465), ("xqn3", 4.745)])
def test_pair_base_against_a_hand_calculation(pair: wiring.Wiring, unit: str, length_um: float) -> None:
    # 4 Via1 on the bar, the 1.95 um stub from the bar's centre to its track's centre (rfp near, rfn
    # beyond it), and 4 x 3 Via2 on the track.
    hand = 9 / 4 + 0.088 * length_um / 1.95 + 9 / 12
    assert pair.units[unit].base == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("unit, length_um", [("xqp5", 1.460), ("xqn5", 4.740)])
def test_pair_collector_against_a_hand_calculation(pair: wiring.Wiring, unit: str, length_um: float) -> None:
    hand = 9 / 4 + 0.088 * length_um / 1.85 + 9 / 12
    assert pair.units[unit].collector == pytest.approx(hand, rel=0.02)


def test_pair_replica_collector_is_its_via1(pair: wiring.Wiring) -> None:
    assert pair.units["xqrn0"].collector == pytest.approx(9 / 4, rel=0.02)


def test_pair_track_segments_against_a_hand_calculation(pair: wiring.Wiring) -> None:
    # Neighbours 6.70 um apart on a Metal3 track 1.48 um tall; the replicas' Metal2 bus 0.60 um tall
    # from each replica's bar, 3.35 um, to the riser at the centre.
    assert _segment(pair, "rfp__bus_xqp1", "rfp__bus_xqp2").ohm == pytest.approx(0.088 * 6.70 / 1.48, rel=0.02)
    assert _segment(pair, "ifn__bus_xqn0", "ifn__bus_xqn1").ohm == pytest.approx(0.088 * 6.70 / 1.48, rel=0.02)
    assert _segment(pair, "iref__bus_xqrp0", "iref").ohm == pytest.approx(0.088 * 3.35 / 0.60, rel=0.02)


def test_pair_inserted_netlist(pair: wiring.Wiring) -> None:
    text = wiring.insert(netlist.subckt(load(PAIR)), pair, "mixer_diff")
    assert "xqp0 ifp__xqp0 rfp__xqp0 vss__xqp0 vss npn13G2" in text
    assert "xqrn0 iref__xqrn0 rfn__xqrn0 vss__xqrn0 vss npn13G2" in text
    # Three a unit; tracks of 9 (rf), 8 (if) and 2 (iref) segments
    assert len(re.findall(r"^rw", text, flags=re.M)) == 3 * 18 + 2 * 9 + 2 * 8 + 2


def test_pair_netlist_wired_otherwise_fails(pair: wiring.Wiring) -> None:
    text = netlist.subckt(load(PAIR)).replace("xqp0 ifp rfp", "xqp0 ifp rfn")
    with pytest.raises(wiring.WiringError, match="xqp0 is wired ifp rfn vss"):
        wiring.insert(text, pair, "mixer_diff")


def test_pair_collector_on_no_port_fails() -> None:
    ly = layout_diff.draw(load(PAIR))
    found = wiring.pair_units(ly)
    stub = next(u for u in found if u.name == "xqn2").collector.stub
    shapes = ly.top_cell().shapes(ly.find_layer(*wiring.VIA2))
    for cut in [s for s in shapes.each() if s.bbox().inside(stub)]:
        shapes.erase(cut)
    with pytest.raises(wiring.WiringError, match="collector .* on no port"):
        wiring.estimate(ly, wiring.read_sheet("typical"))


def test_pair_without_its_vss_pin_fails() -> None:
    ly = layout_diff.draw(load(PAIR))
    ly.top_cell().shapes(ly.find_layer(routing.METAL_LAYER["Metal4"], routing.PIN_DT)).clear()
    with pytest.raises(wiring.WiringError, match="no vss pin"):
        wiring.estimate(ly, wiring.read_sheet("typical"))


def test_pair_tech_file_without_metal4_fails(tmp_path: Path, kit_tech: str) -> None:
    broken, count = re.subn(r"\n resist \(allm4\)/metal4\s+88\n", "\n", kit_tech, count=1)
    assert count == 1
    path = tmp_path / "broken.tech"
    path.write_text(broken)
    with pytest.raises(wiring.WiringError, match="metal4"):
        wiring.read_sheet("typical", path)


# ------------------------------------------------------------------------------
# conv on the schematic at wcs and 85 C
# ------------------------------------------------------------------------------


def r11_cells() -> str:
    """Bare units, with every core emitter through R11_OHM of common return that the replica has not."""
    cell = load(DESIGN)
    text = netlist.subckt(cell)
    text = re.sub(r"^(xqm\d+) (\S+) rfin vss vss", r"\1 \2 rfin vcore vss", text, flags=re.M)
    return text.replace(f".ends {cell.name}", f"rwcore vcore vss {R11_OHM:g}\n.ends {cell.name}")


def deck(folder: Path, cells: str) -> str:
    return schematic_conv_deck(folder, "wcs", cells, temp_c=TEMP_C)


@pytest.mark.ngspice
def test_wiring_gm_c_and_mirror(tmp_path: Path, drawn: db.Layout) -> None:
    cell = load(DESIGN)
    bare = netlist.subckt(cell)
    # High-end wiring goes with the wcs corner, the pessimistic pairing.
    high = wiring.estimate(drawn, wiring.read_sheet("high"))
    runs = {"bare": bare, "wired": wiring.insert(bare, high), "r11": r11_cells()}

    started = datetime.now()
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda kv: run_ngspice(deck(tmp_path / kv[0], kv[1]), tmp_path / kv[0], timeout_s=900), runs.items()))
    figures = {name: benchpost.measure_conv(tmp_path / name, "wcs") for name in runs}

    print(f"\nconv, schematic, wcs, {TEMP_C} C, started {started:%Y-%m-%d %H:%M}")
    for name, f in figures.items():
        print(f"{name:6s} gm_c {f['gmc_ms']:7.3f} mS   DC {f['icc_ma']:.4f} mA   DC/iref {f['dc_over_iref']:.3f}")
    unit = high.units["xqm0"]
    print(f"high-end per unit: emitter {unit.emitter:.3f}, base {unit.base:.3f}, collector {unit.collector:.3f} Ohm")

    bare_f, wired_f, r11_f = figures["bare"], figures["wired"], figures["r11"]
    assert wired_f["gmc_ms"] >= GMC_TARGET_MS
    assert 1 - wired_f["gmc_ms"] / bare_f["gmc_ms"] < GMC_LOSS_MAX
    assert r11_f["gmc_ms"] < wired_f["gmc_ms"] and r11_f["icc_ma"] < bare_f["icc_ma"]

    # Mirror error, against the limit of the mirror_ratio row
    limit = benchpost.spec_max("mirror_ratio", ROOT / "signoff" / "mixer.toml") / 100
    assert abs(wired_f["dc_over_iref"] / cell.mirror_ratio - 1) <= limit
