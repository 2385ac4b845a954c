# ------------------------------------------------------------------------------
# test_layout_diff.py
# Drawn pair: centroids, equal buses, vdd feeds, pins, IF capacitance
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses

import klayout.db as db
import pytest

from pickmixbias.cell import Hbt, MixerDiffCell
from pickmixbias.design import load
from pickmixbias.emit import layout, layout_diff, lef, netlist, routing, wiring

from conftest import ROOT

DESIGN = ROOT / "designs" / "mixer_diff.toml"
EXTRACTED = ROOT / "tests" / "fixtures" / "mixer_diff_if_extracted.spice"
VDD_EXTRACTED = ROOT / "tests" / "fixtures" / "mixer_diff_vdd_extracted.spice"
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL3 = (30, 0)
FF = 1e-15
FEED_MISMATCH_MAX_OHM = 0.5  # 0.28 mV of IF offset at 0.557 mA a load
FEED_MAX_OHM = 5.0
PLATE_ROWS_MAX = 2  # the Via4 rows that the top vss strip holds


@pytest.fixture(scope="module")
def cell() -> MixerDiffCell:
    return load(DESIGN)


@pytest.fixture(scope="module")
def drawn(cell: MixerDiffCell) -> db.Layout:
    return layout_diff.draw(cell)


@pytest.fixture(scope="module")
def units(drawn: db.Layout) -> list[wiring.PairUnit]:
    return wiring.pair_units(drawn)


def _texts(ly: db.Layout, top: db.Cell, layer: int, datatype: int) -> list[db.Text]:
    idx = ly.find_layer(layer, datatype)
    return [] if idx is None else [s.text for s in top.shapes(idx).each(db.Shapes.STexts)]


def _npns(ly: db.Layout) -> list[db.Instance]:
    top = ly.top_cell()
    return [i for i in top.each_inst() if i.is_pcell() and i.pcell_declaration().name() == "npn13G2"]


def _with_halves(cell: MixerDiffCell, p: int, n: int, replicas: int | None = None) -> MixerDiffCell:
    """The pair with other unit counts, iref kept and the loop's DC current set by the drawn mirror ratio."""
    replica = Hbt(nx=1, units=cell.loop.replica.units if replicas is None else replicas)
    i_dc = cell.loop.iref_a * (p + n) / (2 * replica.units)
    loop = dataclasses.replace(cell.loop, replica=replica, i_dc_a=i_dc)
    return dataclasses.replace(cell, half_p=Hbt(nx=1, units=p), half_n=Hbt(nx=1, units=n), loop=loop)


def _centroid(boxes: list[db.Box]) -> tuple[float, float]:
    return (sum(b.center().x for b in boxes) / len(boxes), sum(b.center().y for b in boxes) / len(boxes))


# ------------------------------------------------------------------------------
# Cell, pins and labels
# ------------------------------------------------------------------------------


def test_top_cell_is_mixer_diff_at_the_origin(drawn: db.Layout) -> None:
    assert [c.name for c in drawn.top_cells()] == ["mixer_diff"]
    box = drawn.cell("mixer_diff").bbox()
    assert (box.left, box.bottom) == (0, 0) and box.width() > 0 and box.height() > 0


def test_every_port_is_labelled_once_on_its_pin_metal(drawn: db.Layout) -> None:
    top = drawn.top_cell()
    assert list(layout_diff.PORTS) == list(netlist.DIFF_PORTS)
    for port, metal in layout_diff.PORTS.items():
        everywhere = [
            name for name, number in routing.METAL_LAYER.items()
            for t in _texts(drawn, top, number, routing.LABEL_DT) if t.string == port
        ]
        assert everywhere == [metal], f"{port}: labels on {everywhere}"


def test_every_port_label_sits_on_one_pin_inside_its_metal_at_the_edge(drawn: db.Layout) -> None:
    top = drawn.top_cell()
    edge = top.bbox()
    for port, metal in layout_diff.PORTS.items():
        number = routing.METAL_LAYER[metal]
        (label,) = [t for t in _texts(drawn, top, number, routing.LABEL_DT) if t.string == port]
        pins = [s.bbox() for s in top.shapes(drawn.find_layer(number, routing.PIN_DT)).each()]
        holding = [b for b in pins if b.contains(label.position())]
        assert len(holding) == 1, f"{port}: {len(holding)} pin shapes hold its label"
        pin = holding[0]
        metal_shapes = top.shapes(drawn.find_layer(number, 0)).each_overlapping(pin)
        assert any((s.bbox() & pin) == pin for s in metal_shapes), f"{port}: pin not inside one metal shape"
        assert pin.left == edge.left or pin.right == edge.right or pin.bottom == edge.bottom or pin.top == edge.top


@pytest.mark.parametrize("net", ["vbias", "nd"])
def test_internal_net_is_labelled_without_a_pin(drawn: db.Layout, net: str) -> None:
    top = drawn.top_cell()
    number = routing.METAL_LAYER[layout_diff.INTERNAL_LABELS[net]]
    labels = [t for t in _texts(drawn, top, number, routing.LABEL_DT) if t.string == net]
    assert len(labels) == 1
    pins = top.shapes(drawn.find_layer(number, routing.PIN_DT)).each()
    assert not any(s.bbox().contains(labels[0].position()) for s in pins)


def test_lef_has_every_port_in_the_subcircuits_order(drawn: db.Layout) -> None:
    text = lef.from_layout(drawn, "mixer_diff", "designs/mixer_diff.toml", netlist.DIFF_PORTS)
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == list(netlist.DIFF_PORTS)
    assert "LAYER Metal4 ;" in text.split("  PIN vss")[1].split("  END vss")[0]


def test_lef_with_ports_the_layout_has_not_fails(drawn: db.Layout) -> None:
    with pytest.raises(lef.LefError, match="rfin"):
        lef.from_layout(drawn, "mixer_diff")
    with pytest.raises(lef.LefError, match="without a direction"):
        lef.from_layout(drawn, "mixer_diff", ports=(*netlist.DIFF_PORTS, "lo"))


def test_lef_without_a_ports_label_fails(cell: MixerDiffCell) -> None:
    ly = layout_diff.draw(cell)
    top = ly.top_cell()
    shapes = top.shapes(ly.find_layer(routing.METAL_LAYER["Metal3"], routing.LABEL_DT))
    for shape in [s for s in shapes.each(db.Shapes.STexts) if s.text.string == "ifn"]:
        shapes.erase(shape)
    with pytest.raises(lef.LefError, match="ifn"):
        lef.from_layout(ly, "mixer_diff", ports=netlist.DIFF_PORTS)


# ------------------------------------------------------------------------------
# Unit devices and their order
# ------------------------------------------------------------------------------


def test_one_unrotated_npn13g2_per_unit_device(cell: MixerDiffCell, drawn: db.Layout) -> None:
    found = _npns(drawn)
    assert len(found) == cell.half_p.units + cell.half_n.units + 2 * cell.loop.replica.units
    assert {i.trans.rot for i in found} == {db.Trans.R0.rot}
    assert not any(i.trans.is_mirror() for i in found)


def test_the_row_interleaves_the_halves_abba_about_the_replicas(cell: MixerDiffCell) -> None:
    half = ["p", "n", "n", "p", "p", "n", "n", "p"]
    assert layout_diff.arrangement(cell) == half[::-1] + ["rp", "rn"] + half


def test_units_are_named_and_wired_as_the_netlist(cell: MixerDiffCell, units: list[wiring.PairUnit]) -> None:
    lines = netlist.instances_diff(cell)
    wired = {line.split()[0]: tuple(line.split()[1:3]) for line in lines if "npn13G2" in line}
    assert {u.name: (u.collector_net, u.base_net) for u in units} == wired


def test_the_halves_share_one_centroid(units: list[wiring.PairUnit]) -> None:
    p = _centroid([u.bbox for u in units if u.collector_net == "ifp"])
    n = _centroid([u.bbox for u in units if u.collector_net == "ifn"])
    assert p == n


def test_the_replica_units_sit_at_the_rows_centre(units: list[wiring.PairUnit]) -> None:
    ordered = sorted(units, key=lambda u: u.bbox.center().x)
    middle = len(ordered) // 2
    assert {u.name for u in ordered[middle - 1 : middle + 1]} == {"xqrp0", "xqrn0"}
    replicas = _centroid([u.bbox for u in units if u.collector_net == "iref"])
    assert replicas == _centroid([u.bbox for u in units])


def test_rfp_and_rfn_buses_are_equal_and_hold_their_pins(drawn: db.Layout, units: list[wiring.PairUnit]) -> None:
    buses = wiring.pair_buses(drawn, units)
    pins = {name: found[0][1] for name, found in lef.pins(drawn, drawn.top_cell(), netlist.DIFF_PORTS).items()}
    for a, b in (("rfp", "rfn"), ("ifp", "ifn")):
        assert (buses[a].box.width(), buses[a].box.height()) == (buses[b].box.width(), buses[b].box.height())
    for net in ("rfp", "rfn"):
        assert pins[net].inside(buses[net].box)
    # Mirror images about the block's centre line
    centre = drawn.top_cell().bbox().center().x
    for a, b in (("rfp", "rfn"), ("ifp", "ifn")):
        assert buses[a].box.left + buses[b].box.right == 2 * centre
        assert buses[a].box.right + buses[b].box.left == 2 * centre


def test_unequal_halves_draw_interleaved_as_far_as_the_smaller_goes(cell: MixerDiffCell) -> None:
    unequal = _with_halves(cell, 8, 4)
    assert layout_diff.arrangement(unequal) == ["p", "p", "p", "n", "n", "p", "rp", "rn", "p", "n", "n", "p", "p", "p"]
    ly = layout_diff.draw(unequal)
    assert len(_npns(ly)) == 8 + 4 + 2
    found = wiring.pair_units(ly)
    assert sum(u.collector_net == "ifn" for u in found) == 4
    p = _centroid([u.bbox for u in found if u.collector_net == "ifp"])
    n = _centroid([u.bbox for u in found if u.collector_net == "ifn"])
    assert p == n


def test_the_larger_half_may_be_either(cell: MixerDiffCell) -> None:
    assert layout_diff.arrangement(_with_halves(cell, 2, 4)) == ["n", "n", "p", "rp", "rn", "p", "n", "n"]


def test_replica_units_follow_the_cell(cell: MixerDiffCell) -> None:
    two = _with_halves(cell, 8, 8, replicas=2)
    assert layout_diff.arrangement(two)[8:12] == ["rp", "rp", "rn", "rn"]
    found = wiring.pair_units(layout_diff.draw(two))
    assert sorted(u.name for u in found if u.collector_net == "iref") == ["xqrn0", "xqrn1", "xqrp0", "xqrp1"]


def test_half_units_drive_the_drawn_count(cell: MixerDiffCell, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(layout_diff, "half_units", lambda c, side: 2 * c.half(side).units)
    assert len(_npns(layout_diff.draw(cell))) == 2 * 16 + 2


def test_replica_units_drive_the_drawn_count(cell: MixerDiffCell, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(layout_diff, "replica_units", lambda c: c.loop.replica.units + 1)
    assert len(_npns(layout_diff.draw(cell))) == 16 + 2 * 2


# ------------------------------------------------------------------------------
# Emitter straps and the vss band
# ------------------------------------------------------------------------------


def test_every_unit_has_the_mixers_emitter_strap(drawn: db.Layout) -> None:
    mixer = layout.draw(load(ROOT / "designs" / "mixer.toml"))
    straps = set()
    for ly in (drawn, mixer):
        top = ly.top_cell()
        metal2 = db.Region(top.shapes(ly.find_layer(*METAL2))).merged()
        vias = db.Region(top.shapes(ly.find_layer(*VIA2)))
        for inst in _npns(ly):
            (pin,) = [s.bbox() for s in inst.cell.shapes(ly.find_layer(*METAL2_PIN)).each()]
            strap = metal2.interacting(db.Region(pin.transformed(inst.trans)))
            assert strap.count() == 1
            straps.add((strap.bbox().transformed(db.Trans(-inst.trans.disp)), vias.inside(strap).count()))
    assert len(straps) == 1


def test_every_emitter_via_lands_on_the_band_with_its_own_via3(units: list[wiring.PairUnit]) -> None:
    assert len({u.band for u in units}) == 1
    assert len({(u.emitter_cuts, u.band_cuts) for u in units}) == 1
    assert units[0].band_cuts == 13 * 5


# ------------------------------------------------------------------------------
# C_INT's plate on the vss plane
# ------------------------------------------------------------------------------


def _plate_cuts(ly: db.Layout, cell: MixerDiffCell) -> list[db.Box]:
    """The Via4 cuts that join the vss plane to C_INT's Metal5 plate."""
    plane = wiring.net_regions(ly, "vss")["Metal4"]
    c_int = cell.loop.c_int
    plates = db.Region([i.bbox() for i in _instances(ly, "cmim", w=routing.si_um(c_int.w_m),
                                                      l=routing.si_um(c_int.l_m))])
    assert plates.count() == cell.loop.c_int_count
    cuts = db.Region(ly.top_cell().shapes(ly.find_layer(*VIA4))).inside(plane).inside(plates)
    return [cut.bbox() for cut in cuts.each()]


def _plate_rows(ly: db.Layout, cell: MixerDiffCell) -> list[int]:
    return sorted({cut.center().y for cut in _plate_cuts(ly, cell)})


def _plate_rows_hold(rows: list[int]) -> bool:
    return 1 <= len(rows) <= PLATE_ROWS_MAX


def _with_plate_cuts(ly: db.Layout, cell: MixerDiffCell, dy: int | None) -> db.Layout:
    """The layout with its plate's top row of Via4 drawn again dy lower, or with every plate cut gone (None)."""
    cuts = _plate_cuts(ly, cell)
    shapes = ly.top_cell().shapes(ly.find_layer(*VIA4))
    if dy is None:
        for shape in [s for s in shapes.each() if s.bbox() in cuts]:
            shapes.erase(shape)
    else:
        highest = max(cut.top for cut in cuts)
        for cut in [cut for cut in cuts if cut.top == highest]:
            shapes.insert(cut.moved(db.Vector(0, -dy)))
    return ly


@pytest.mark.parametrize(("p", "n"), [(8, 8), (8, 4), (4, 8), (4, 4), (16, 16)])
def test_c_ints_plate_joins_the_plane_in_few_rows_of_via4(cell: MixerDiffCell, p: int, n: int) -> None:
    # With Via4 over the whole plate (the layout of 2773b7d), signoff's extracted netlist of 8 and 4
    # units held 5910 vss resistors, and of 8 and 8 units 61.
    pair = _with_halves(cell, p, n)
    rows = _plate_rows(layout_diff.draw(pair), pair)
    assert _plate_rows_hold(rows), rows


def test_plate_rows_just_past_the_limit_or_missing_fail(cell: MixerDiffCell) -> None:
    pitch = routing.VIAS["Metal4"].size_nm + routing.VIAS["Metal4"].space_nm
    rows = _plate_rows(layout_diff.draw(cell), cell)
    assert len(rows) == PLATE_ROWS_MAX and _plate_rows_hold(rows)
    assert _plate_rows_hold(rows[:1]) and not _plate_rows_hold([])
    one_more = _plate_rows(_with_plate_cuts(layout_diff.draw(cell), cell, PLATE_ROWS_MAX * pitch), cell)
    assert len(one_more) == PLATE_ROWS_MAX + 1 and not _plate_rows_hold(one_more)
    none = _plate_rows(_with_plate_cuts(layout_diff.draw(cell), cell, None), cell)
    assert none == [] and not _plate_rows_hold(none)


def test_plate_rows_without_the_vss_pin_fail(cell: MixerDiffCell) -> None:
    ly = layout_diff.draw(cell)
    ly.top_cell().shapes(ly.find_layer(routing.METAL_LAYER["Metal4"], routing.PIN_DT)).clear()
    with pytest.raises(wiring.WiringError, match="vss"):
        _plate_rows(ly, cell)


# ------------------------------------------------------------------------------
# vdd feeds of the IF loads
# ------------------------------------------------------------------------------


def _instances(ly: db.Layout, kind: str, **params: str) -> list[db.Instance]:
    found = [i for i in ly.top_cell().each_inst() if i.is_pcell() and i.pcell_declaration().name() == kind]
    return [i for i in found if all(i.pcell_parameters_by_name()[k] == v for k, v in params.items())]


def _feed_netlist(ifp_ohm: float, ifn_ohm: float) -> str:
    return "\n".join([
        ".subckt mixer_diff rfp rfn ifp ifn iref vdd vss",
        "Rw0 vdd vdd__tap 0.5",
        f"Rw1 vdd__tap vdd__p {ifp_ohm - 0.5}",
        f"Rw2 vdd__tap vdd__n {ifn_ohm - 0.5}",
        "X1 vdd__p ifp__a vss rppd l=3.4u w=3u b=0",
        "X2 vdd__n ifn__a vss rppd l=3.4u w=3u b=0",
        ".ends",
    ])


def _feeds_hold(feeds: dict[str, float]) -> bool:
    return abs(feeds["ifp"] - feeds["ifn"]) < FEED_MISMATCH_MAX_OHM and max(feeds.values()) <= FEED_MAX_OHM


def test_the_vdd_pin_sits_on_the_centre_line_at_the_top_edge(drawn: db.Layout) -> None:
    top = drawn.top_cell()
    ((_, pin),) = lef.pins(drawn, top, netlist.DIFF_PORTS)["vdd"]
    assert pin.left + pin.right == top.bbox().left + top.bbox().right
    assert pin.top == top.bbox().top


def test_the_vdd_branches_to_both_r_if_are_mirror_images(cell: MixerDiffCell, drawn: db.Layout) -> None:
    top = drawn.top_cell()
    edge = top.bbox()
    ((_, pin),) = lef.pins(drawn, top, netlist.DIFF_PORTS)["vdd"]
    feed = db.Region(db.Box(pin.left, edge.bottom, pin.right, edge.top))
    loads = db.Region([i.bbox() for i in _instances(drawn, "rppd", w=routing.si_um(cell.r_if.w_m),
                                                      l=routing.si_um(cell.r_if.l_m))])
    loop = db.Region([i.bbox() for kind in ("pmos", "ntap1") for i in _instances(drawn, kind)])
    assert loads.count() == 2 and loop.count() == 3
    mirror = db.Trans(db.Trans.M90, edge.left + edge.right, 0)

    # Each metal of vdd off the feed: the pieces on R_IF_p's side mirror those on R_IF_n's
    vdd = wiring.net_regions(drawn, "vdd")
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        branches = (vdd[metal] - feed).merged().interacting(loads)
        assert branches.count() == 2, metal
        assert (branches ^ branches.transformed(mirror)).is_empty(), metal
        assert branches.interacting(loop).is_empty(), metal


def test_the_extracted_vdd_feeds_of_both_r_if_are_equal() -> None:
    # the fixture's 22 vdd resistors: 3.832 Ohm from the vdd port to each R_IF
    feeds = wiring.supply_to_loads(VDD_EXTRACTED.read_text(), "mixer_diff")
    print(f"\nvdd to R_IF_p {feeds['ifp']:.4f} Ohm, to R_IF_n {feeds['ifn']:.4f} Ohm")
    assert feeds == pytest.approx({"ifp": 3.8317, "ifn": 3.8317}, abs=1e-4)
    assert _feeds_hold(feeds)


@pytest.mark.parametrize(("ifp", "ifn", "holds"), [
    (3.0, 3.49, True), (3.49, 3.0, True),
    (3.0, 3.51, False), (3.51, 3.0, False),
    (4.99, 4.9, True), (4.9, 4.99, True),
    (5.01, 4.9, False), (4.9, 5.01, False),
])
def test_feeds_just_inside_and_past_each_limit(ifp: float, ifn: float, holds: bool) -> None:
    feeds = wiring.supply_to_loads(_feed_netlist(ifp, ifn), "mixer_diff")
    assert feeds == pytest.approx({"ifp": ifp, "ifn": ifn}, rel=1e-12)
    assert _feeds_hold(feeds) is holds


def test_nodal_solve_against_hand_calculations() -> None:
    r1, r2, r3, r4, r5 = 1.0, 2.0, 3.0, 4.0, 5.0
    text = "\n".join([
        ".subckt other vdd", "R0 vdd vdd__c 100", ".ends",
        ".subckt mixer_diff ifp ifn vdd vss",
        # a bridge from the port to c: r1 vdd-a, r2 vdd-b, r3 a-c, r4 b-c, r5 a-b
        f"Rw1 vdd vdd__a {r1}", f"Rw2 vdd__b vdd {r2}", f"Rw3 vdd__a vdd__c {r3}", f"Rw4 VDD__C vdd__b {r4}",
        "Rw5 vdd__a vdd__b",
        f"+ {r5}",
        # two in parallel and one in series beyond c
        "Rw6 vdd__c vdd__d 2", "Rw7 vdd__d vdd__c 2k", "Rw8 vdd__d vdd__e 0.25",
        # off the net or not joined to the port
        "Rw9 vdd__e ifp__x 1", "Rw10 vddx vddx__a 1", "Rw11 vdd__far1 vdd__far2 1",
        "X1 vdd__e ifp vss rppd l=3.4u w=3u b=0",
        ".ends",
    ])
    bridge = ((r1 * r2 * (r3 + r4) + r3 * r4 * (r1 + r2) + r5 * (r1 + r3) * (r2 + r4))
              / ((r1 + r2) * (r3 + r4) + r5 * (r1 + r2 + r3 + r4)))
    assert wiring.netlist_resistance(text, "vdd", "vdd__c", "mixer_diff") == pytest.approx(bridge, rel=1e-12)
    beyond = bridge + 2 * 2000 / 2002 + 0.25
    assert wiring.netlist_resistance(text, "vdd", "vdd__e", "mixer_diff") == pytest.approx(beyond, rel=1e-12)
    assert wiring.netlist_resistance(text, "VDD", "vdd", "mixer_diff") == 0
    assert wiring.supply_to_loads(text, "mixer_diff", loads=("ifp",)) == pytest.approx({"ifp": beyond}, rel=1e-12)
    with pytest.raises(wiring.WiringError, match="not joined"):
        wiring.netlist_resistance(text, "vdd", "vdd__far2", "mixer_diff")
    with pytest.raises(wiring.WiringError, match="not joined"):
        wiring.netlist_resistance(text, "vdd", "vdd__nowhere", "mixer_diff")
    with pytest.raises(wiring.WiringError, match="not a node of vdd"):
        wiring.netlist_resistance(text, "vdd", "ifp__x", "mixer_diff")


def test_the_schematic_feeds_its_loads_from_the_port() -> None:
    text = (ROOT / "cells" / "mixer_diff.spice").read_text()
    assert wiring.supply_to_loads(text, "mixer_diff") == {"ifp": 0.0, "ifn": 0.0}


@pytest.mark.parametrize(("old", "new", "message"), [
    ("Rw1 vdd__tap vdd__p 2.5", "Rw1 vdd__tap vdd__p", "resistor line not understood"),
    ("Rw1 vdd__tap vdd__p 2.5", "Rw1 vdd__tap vdd__p 2,5", "not a SPICE number"),
    ("Rw1 vdd__tap vdd__p 2.5", "Rw1 vdd__tap vdd__p 0", "no positive value"),
    ("Rw1 vdd__tap vdd__p 2.5", "Rw1 vdd__tap vdd__p -2.5", "no positive value"),
    ("Rw1 vdd__tap vdd__p 2.5", "", "not joined"),
    ("Rw0 vdd vdd__tap 0.5", "Rw0 vdd__top vdd__tap 0.5", "ends at the port vdd"),
    ("X1 vdd__p ifp__a vss rppd l=3.4u w=3u b=0", "", "0 rppd instances"),
    ("X1 vdd__p ifp__a vss rppd l=3.4u w=3u b=0", "X1 vdd__p rppd", "rppd line not understood"),
    ("X2 vdd__n ifn__a vss", "X2 vdd__n ifp__a vss", "2 rppd instances"),
    ("X1 vdd__p ifp__a", "X1 vss__p ifp__a", "not a node of vdd"),
    (".ends", "", "no .subckt mixer_diff"),
])
def test_a_garbled_or_missing_feed_fails(old: str, new: str, message: str) -> None:
    text = _feed_netlist(3.0, 3.0)
    assert old in text
    with pytest.raises(wiring.WiringError, match=message):
        wiring.supply_to_loads(text.replace(old, new), "mixer_diff")


# ------------------------------------------------------------------------------
# IF node capacitance
# ------------------------------------------------------------------------------


def test_extracted_capacitance_at_ifp_and_ifn() -> None:
    # the fixture's 61 capacitors: 69.815 fF at ifp, 69.094 fF at ifn
    text = EXTRACTED.read_text()
    assert wiring.netlist_capacitance(text, "ifp", "mixer_diff") == pytest.approx(69.815 * FF, rel=1e-4, abs=0)
    assert wiring.netlist_capacitance(text, "ifn", "mixer_diff") == pytest.approx(69.094 * FF, rel=1e-4, abs=0)


@pytest.mark.parametrize("net", ["ifp", "ifn"])
def test_wiring_estimate_within_20_percent_of_the_extraction(cell: MixerDiffCell, net: str) -> None:
    estimate = wiring.if_node_capacitance(cell, net=net).total_f
    extracted = wiring.netlist_capacitance(EXTRACTED.read_text(), net, "mixer_diff")
    print(f"\n{net} wiring: estimate {estimate / FF:.2f} fF, extracted {extracted / FF:.2f} fF")
    assert abs(estimate / extracted - 1) <= 0.20


def test_the_pairs_if_node_must_be_named(cell: MixerDiffCell) -> None:
    with pytest.raises(wiring.WiringError, match="ifp, ifn"):
        wiring.if_node_capacitance(cell)
    with pytest.raises(wiring.WiringError, match="not ifout"):
        wiring.if_node_capacitance(cell, net="ifout")
    with pytest.raises(wiring.WiringError, match="not ifp"):
        wiring.if_node_capacitance(load(ROOT / "designs" / "mixer.toml"), net="ifp")


def test_the_halves_if_nodes_within_2_percent(cell: MixerDiffCell) -> None:
    p, n = (wiring.if_node_capacitance(cell, net=net).total_f for net in ("ifp", "ifn"))
    assert abs(p / n - 1) <= 0.02


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------


def test_the_mixers_views_are_the_committed_ones() -> None:
    mixer = load(ROOT / "designs" / "mixer.toml")
    text = netlist.subckt(mixer, "designs/mixer.toml")
    assert text == (ROOT / "cells" / "mixer.spice").read_text()
    drawn = lef.from_layout(layout.draw(mixer), "mixer", "designs/mixer.toml", netlist.ports(text, "mixer"))
    assert drawn == (ROOT / "lef" / "mixer.lef").read_text()


def test_the_pairs_views_are_the_committed_ones(cell: MixerDiffCell, drawn: db.Layout) -> None:
    text = netlist.subckt(cell, "designs/mixer_diff.toml")
    assert text == (ROOT / "cells" / "mixer_diff.spice").read_text()
    abstract = lef.from_layout(drawn, "mixer_diff", "designs/mixer_diff.toml", netlist.DIFF_PORTS)
    assert abstract == (ROOT / "lef" / "mixer_diff.lef").read_text()
