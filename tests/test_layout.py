"""The drawn block: top cell and origin, one labelled pin a port, one npn13G2 instance a unit device."""

from __future__ import annotations

import dataclasses

import klayout.db as db
import pytest

from pickmixbias.cell import Hbt, MixerCell
from pickmixbias.design import load
from pickmixbias.emit import layout, netlist

from conftest import ROOT

DESIGN = ROOT / "designs" / "mixer.toml"


@pytest.fixture(scope="module")
def cell() -> MixerCell:
    return load(DESIGN)


@pytest.fixture(scope="module")
def drawn(cell: MixerCell) -> db.Layout:
    return layout.draw(cell)


def _texts(ly: db.Layout, top: db.Cell, layer: int, datatype: int) -> list[db.Text]:
    idx = ly.find_layer(layer, datatype)
    return [] if idx is None else [s.text for s in top.shapes(idx).each(db.Shapes.STexts)]


def _npn_count(ly: db.Layout) -> int:
    top = ly.cell("mixer")
    return sum(1 for inst in top.each_inst() if inst.is_pcell() and inst.pcell_declaration().name() == "npn13G2")


def test_top_cell_is_mixer_at_the_origin(drawn: db.Layout) -> None:
    assert [c.name for c in drawn.top_cells()] == ["mixer"]
    box = drawn.cell("mixer").bbox()
    assert (box.left, box.bottom) == (0, 0) and box.width() > 0 and box.height() > 0


def test_every_port_has_one_labelled_pin(drawn: db.Layout) -> None:
    top = drawn.cell("mixer")
    assert set(layout.PORTS) == set(netlist.PORTS)
    for port, metal in layout.PORTS.items():
        number = layout.METAL_LAYER[metal]
        labels = [t for t in _texts(drawn, top, number, layout.LABEL_DT) if t.string == port]
        assert len(labels) == 1, f"{port}: {len(labels)} labels on {metal}"
        pins = [s.bbox() for s in top.shapes(drawn.find_layer(number, layout.PIN_DT)).each()]
        holding = [b for b in pins if b.contains(labels[0].position())]
        assert len(holding) == 1, f"{port}: {len(holding)} pin shapes hold its label"
        metal_shapes = top.shapes(drawn.find_layer(number, 0)).each_overlapping(holding[0])
        assert any((s.bbox() & holding[0]) == holding[0] for s in metal_shapes), f"{port}: pin not inside one metal shape"


def test_vbias_is_labelled_without_a_pin(drawn: db.Layout) -> None:
    top = drawn.cell("mixer")
    number = layout.METAL_LAYER[layout.INTERNAL_LABELS["vbias"]]
    labels = [t for t in _texts(drawn, top, number, layout.LABEL_DT) if t.string == "vbias"]
    assert len(labels) == 1
    pins = top.shapes(drawn.find_layer(number, layout.PIN_DT)).each()
    assert not any(s.bbox().contains(labels[0].position()) for s in pins)


def test_one_npn13g2_instance_per_unit_device(cell: MixerCell, drawn: db.Layout) -> None:
    assert _npn_count(drawn) == cell.core.units + cell.mirror.replica.units


def test_replica_unit_count_follows_the_cell(cell: MixerCell) -> None:
    fewer = dataclasses.replace(cell.mirror, replica=Hbt(nx=cell.core.nx, units=cell.mirror.replica.units - 1))
    other = dataclasses.replace(cell, mirror=fewer)
    assert _npn_count(layout.draw(other)) == cell.core.units + cell.mirror.replica.units - 1
