# ------------------------------------------------------------------------------
# test_layout_diff.py
# Drawn pair: centroids, equal buses, pins, IF capacitance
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
VIA2 = (29, 0)
VIA3 = (49, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL3 = (30, 0)
FF = 1e-15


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
