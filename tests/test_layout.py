# ------------------------------------------------------------------------------
# test_layout.py
# Drawn block: pins, labels, unit devices, emitter straps
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses

import klayout.db as db
import pytest

from pickmixbias.cell import Hbt, MixerCell
from pickmixbias.design import load
from pickmixbias.emit import layout, netlist, routing

from conftest import ROOT

DESIGN = ROOT / "designs" / "mixer.toml"
VIA2 = (29, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)


@pytest.fixture(scope="module")
def cell() -> MixerCell:
    return load(DESIGN)


@pytest.fixture(scope="module")
def drawn(cell: MixerCell) -> db.Layout:
    return layout.draw(cell)


def _texts(ly: db.Layout, top: db.Cell, layer: int, datatype: int) -> list[db.Text]:
    idx = ly.find_layer(layer, datatype)
    return [] if idx is None else [s.text for s in top.shapes(idx).each(db.Shapes.STexts)]


def _npns(ly: db.Layout) -> list[db.Instance]:
    top = ly.cell("mixer")
    return [i for i in top.each_inst() if i.is_pcell() and i.pcell_declaration().name() == "npn13G2"]


def _with_replica(cell: MixerCell, units: int) -> MixerCell:
    """The cell with another replica size, iref scaled so that the mirror still sets i_dc_a."""
    ratio = cell.core.nx_total / (cell.core.nx * units)
    loop = dataclasses.replace(cell.loop, replica=Hbt(nx=cell.core.nx, units=units), iref_a=cell.loop.i_dc_a / ratio)
    return dataclasses.replace(cell, loop=loop)


# ------------------------------------------------------------------------------
# Cell, pins and labels
# ------------------------------------------------------------------------------


def test_top_cell_is_mixer_at_the_origin(drawn: db.Layout) -> None:
    assert [c.name for c in drawn.top_cells()] == ["mixer"]
    box = drawn.cell("mixer").bbox()
    assert (box.left, box.bottom) == (0, 0) and box.width() > 0 and box.height() > 0


def test_every_port_is_labelled_once_on_its_pin_metal(drawn: db.Layout) -> None:
    top = drawn.cell("mixer")
    assert set(layout.PORTS) == set(netlist.PORTS)
    for port, metal in layout.PORTS.items():
        everywhere = [
            name for name, number in routing.METAL_LAYER.items()
            for t in _texts(drawn, top, number, routing.LABEL_DT) if t.string == port
        ]
        assert everywhere == [metal], f"{port}: labels on {everywhere}"


def test_every_port_label_sits_on_one_pin_inside_its_metal(drawn: db.Layout) -> None:
    top = drawn.cell("mixer")
    for port, metal in layout.PORTS.items():
        number = routing.METAL_LAYER[metal]
        (label,) = [t for t in _texts(drawn, top, number, routing.LABEL_DT) if t.string == port]
        pins = [s.bbox() for s in top.shapes(drawn.find_layer(number, routing.PIN_DT)).each()]
        holding = [b for b in pins if b.contains(label.position())]
        assert len(holding) == 1, f"{port}: {len(holding)} pin shapes hold its label"
        metal_shapes = top.shapes(drawn.find_layer(number, 0)).each_overlapping(holding[0])
        assert any((s.bbox() & holding[0]) == holding[0] for s in metal_shapes), f"{port}: pin not inside one metal shape"


def test_every_pin_touches_the_block_edge(drawn: db.Layout) -> None:
    top = drawn.cell("mixer")
    box = top.bbox()
    for metal in set(layout.PORTS.values()):
        for s in top.shapes(drawn.find_layer(routing.METAL_LAYER[metal], routing.PIN_DT)).each():
            b = s.bbox()
            assert b.left == box.left or b.right == box.right or b.bottom == box.bottom or b.top == box.top


@pytest.mark.parametrize("net", ["vbias", "nd"])
def test_internal_net_is_labelled_without_a_pin(drawn: db.Layout, net: str) -> None:
    top = drawn.cell("mixer")
    number = routing.METAL_LAYER[layout.INTERNAL_LABELS[net]]
    labels = [t for t in _texts(drawn, top, number, routing.LABEL_DT) if t.string == net]
    assert len(labels) == 1
    pins = top.shapes(drawn.find_layer(number, routing.PIN_DT)).each()
    assert not any(s.bbox().contains(labels[0].position()) for s in pins)


# ------------------------------------------------------------------------------
# Unit devices
# ------------------------------------------------------------------------------


def test_one_npn13g2_instance_per_unit_device(cell: MixerCell, drawn: db.Layout) -> None:
    assert layout.core_units(cell) == cell.core.units
    assert layout.replica_units(cell) == cell.loop.replica.units
    assert len(_npns(drawn)) == cell.core.units + cell.loop.replica.units


def test_every_npn13g2_is_unrotated(drawn: db.Layout) -> None:
    assert {i.trans.rot for i in _npns(drawn)} == {db.Trans.R0.rot}


def test_replica_unit_count_follows_the_cell(cell: MixerCell) -> None:
    more = _with_replica(cell, cell.loop.replica.units + 1)
    assert len(_npns(layout.draw(more))) == cell.core.units + cell.loop.replica.units + 1


def test_fewer_replica_units_draw_fewer(cell: MixerCell) -> None:
    two = _with_replica(cell, 2)
    one = _with_replica(cell, 1)
    assert len(_npns(layout.draw(two))) - len(_npns(layout.draw(one))) == 1


def test_core_units_drives_the_drawn_count(cell: MixerCell, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(layout, "core_units", lambda c: 2 * c.core.units)
    assert len(_npns(layout.draw(cell))) == 2 * cell.core.units + cell.loop.replica.units


def test_replica_units_drives_the_drawn_count(cell: MixerCell, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(layout, "replica_units", lambda c: c.loop.replica.units + 2)
    assert len(_npns(layout.draw(cell))) == cell.core.units + cell.loop.replica.units + 2


@pytest.mark.parametrize("count", [1, 2])
def test_one_cmim_instance_per_c_int_unit_and_c_lo(cell: MixerCell, count: int) -> None:
    other = dataclasses.replace(cell, loop=dataclasses.replace(cell.loop, c_int_count=count))
    ly = layout.draw(other)
    caps = [i for i in ly.cell("mixer").each_inst() if i.is_pcell() and i.pcell_declaration().name() == "cmim"]
    assert len(caps) == count + 1


# ------------------------------------------------------------------------------
# Emitter straps
# ------------------------------------------------------------------------------


def _straps(ly: db.Layout) -> list[tuple[db.Region, db.Box, int]]:
    """For each npn13G2, left to right: its emitter strap (the top cell's Metal2 on its emitter pin),
    the strap's box relative to the instance origin, and the Via2 count on it."""
    top = ly.cell("mixer")
    metal2 = db.Region(top.shapes(ly.find_layer(*METAL2))).merged()
    vias = db.Region(top.shapes(ly.find_layer(*VIA2)))
    out = []
    for inst in sorted(_npns(ly), key=lambda i: i.trans.disp.x):
        (pin,) = [s.bbox() for s in inst.cell.shapes(ly.find_layer(*METAL2_PIN)).each()]
        strap = metal2.interacting(db.Region(pin.transformed(inst.trans)))
        assert strap.count() == 1
        out.append((strap, strap.bbox().transformed(db.Trans(-inst.trans.disp)), vias.inside(strap).count()))
    return out


def test_core_and_replica_emitter_straps_are_identical(drawn: db.Layout) -> None:
    straps = _straps(drawn)
    assert len({box for _, box, _ in straps}) == 1
    assert len({count for _, _, count in straps}) == 1
    assert straps[0][2] > 0


def test_emitter_straps_are_identical_with_more_replica_units(cell: MixerCell) -> None:
    straps = _straps(layout.draw(_with_replica(cell, 2)))
    assert len(straps) == cell.core.units + 2
    assert len({(box, count) for _, box, count in straps}) == 1


def test_every_emitter_via_lands_on_the_vss_plane(drawn: db.Layout) -> None:
    top = drawn.cell("mixer")
    vss = routing.METAL_LAYER[layout.PORTS["vss"]]
    (pin,) = [s.bbox() for s in top.shapes(drawn.find_layer(vss, routing.PIN_DT)).each()]
    plane = db.Region(top.shapes(drawn.find_layer(vss, 0))).merged().interacting(db.Region(pin))
    vias = db.Region(top.shapes(drawn.find_layer(*VIA2)))
    for strap, _, _ in _straps(drawn):
        assert (vias.inside(strap) - plane).is_empty()
