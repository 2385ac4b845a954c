# ------------------------------------------------------------------------------
# layout.py
# GDS layout of the mixer block from kit PCells
# ------------------------------------------------------------------------------
"""GDS layout of the mixer block, drawn from the typed cell with the kit's SG13_dev PCells.

Every device is a kit PCell instance (npn13G2, nmos, pmos, rppd with b = 0, cmim, ptap1, ntap1).
The routing, the MOS gate straps and the pins are drawn here. One npn13G2 instance is one unit
device, as in the schematic, and every one is placed unrotated (R0) with the same emitter strap.

Block (the sketch in pickmixbias.cell):

    vdd ──┬───────────┬──────────────┬──────────────┐
          │ iref      M2 (diode) ── M3 (pmos)     R_IF (rppd)
          │  │          │   nd       │              ├──── ifout
          │  ├─ R_Z ─ C_INT   M1 ── vbias ── M4   C_LO (cmim) to vss
          │  │ (nint)   gate nint    │
          │ Q_rep ─ base on rfin     R_B (rppd) ── rfin = base of Q_mix and Q_rep
    vss ──┴── emitters, ptap substrate ties

Floorplan (y up, x to the right). C_INT covers the left part, over the transistor row and the
bias loop, and the right column holds what needs a Metal5 or TopMetal1 plate of its own. The vdd
strap (Metal4) runs from the pmos sources over M1 to R_IF and the vdd pin.

    left part, under C_INT                                             | right column
    -------------------------------------------------------------------+-----------------------------
                                                                       | nz island, TopMetal1 to C_INT
                                                          iref up ─────┼── R_Z ──────────── iref pin
                                                             │         | C_LO, plate joined to C_INT's
    vbias ── M4 | M3 ntap1 M2 (NWell) | nd link ── M1 ptap1  │   ══════╪══ vdd strap ══════ vdd pin
    R_B          nd gate track ───────┘     M1 gate ──┐      │         |
    rfin         iref track from Q_rep's collector ───┴──────┘         |
    ptap1 | Q_rep | Q_mix, core units | ptap1    ifout bus (Metal2) ───┼── ifout island, R_IF ─ ifout pin
    vss plane (Metal3, Metal4 and C_INT's plate above) ── vss pin along the bottom edge

Each unit's emitter strap is a Metal2 bar wider than the PCell's emitter bar, with a Via2 array
up to the Metal3 vss plane. The plane runs straight down from the row to the vss pin.

The canvas, the PCell variants, the unit device, the loop's transistors, C_INT, the nz island and
the rule values are pickmixbias.emit.routing's, which the pair's layout draws with too. Lengths are
integers in nm (the layout's dbu is 1 nm), and their names end in _nm.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from pickmixbias.cell import MixerCell
from pickmixbias.emit.routing import (
    BUS_HEIGHT_NM, EMITTER_TO_BUS_NM, IF_STACK_NM, OVERLAP_NM, PAD_NM, PIN_DEPTH_NM, PTAP_GAP_NM, SPACE_NM, TM1_SPACE_NM,
    TRACK_NM, VERTICAL_NM, Canvas, Parts, box, c_int, levels, loop_devices, nz_island, parts, place_unit, row_taps,
)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Port -> LEF metal it is pinned on. The LEF writer reads pin rectangles (datatype 2) and their labels.
PORTS: dict[str, str] = {
    "rfin":  "Metal2",
    "ifout": "Metal2",
    "iref":  "Metal2",
    "vdd":   "Metal4",
    "vss":   "Metal3",
}
# Internal nets named by a label, so that the benches can probe v(xdut.vbias) and v(xdut.nd).
INTERNAL_LABELS: dict[str, str] = {
    "vbias": "Metal2",
    "nd":    "Metal2",
}


# ------------------------------------------------------------------------------
# Unit counts
# ------------------------------------------------------------------------------


def core_units(cell: MixerCell) -> int:
    """Unit npn13G2 devices drawn for Q_mix."""
    return cell.core.units


def replica_units(cell: MixerCell) -> int:
    """Unit npn13G2 devices drawn for Q_rep."""
    return cell.loop.replica.units



# ------------------------------------------------------------------------------
# Transistor row
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Row:
    """Q_rep then Q_mix, unit devices abutting bbox to bbox, a ptap1 at each end."""

    base_bus: db.Box  # rfin, Metal2, out to the left edge
    collector_bus: db.Box  # ifout, Metal2, over the core units
    replica_bus: db.Box  # iref, Metal2, over the replica units
    top: int  # npn13G2 bbox top
    right: int  # right ptap1's Activ plus its gap


def _row(c: Canvas, p: Parts, x_left: int, replicas: int, cores: int) -> Row:
    npn = p.npn
    pitch = npn.bbox.width()
    y = -npn.bbox.bottom
    for i in range(replicas + cores):
        place_unit(c, npn, db.Vector(x_left + i * pitch - npn.bbox.left, y))

    # Buses
    e = npn.emitter
    x_split = x_left + replicas * pitch
    x_right = x_left + (replicas + cores) * pitch
    c0, c1 = y + e.top + EMITTER_TO_BUS_NM, y + e.top + EMITTER_TO_BUS_NM + BUS_HEIGHT_NM
    replica_bus = c.metal("Metal2", box(x_left, c0, x_split - SPACE_NM // 2, c1))
    collector_bus = box(x_split + SPACE_NM // 2, c0, x_right, c1)
    base_bus = c.metal("Metal2", box(0, y + e.bottom - EMITTER_TO_BUS_NM - BUS_HEIGHT_NM, x_right, y + e.bottom - EMITTER_TO_BUS_NM))

    # ptap1 at both ends
    right = row_taps(c, p, x_left, x_right, y)
    return Row(base_bus, collector_bus, replica_bus, y + npn.bbox.top, right)


# ------------------------------------------------------------------------------
# Bias loop
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Loop:
    """The bias loop's transistors above the row, with their tracks."""

    iref_track: db.Box  # Metal2, from the replica's vertical to the right
    vbias_column: db.Box  # Metal2, R_B's top end up to the vbias track
    nd_link: db.Box  # Metal2, the top nd track down to the gate track
    vdd_plate: db.Box  # Metal4 over the pmos sources and the ntap1
    right: int


def _loop(c: Canvas, p: Parts, row: Row) -> Loop:
    y = levels(p, row.top)

    # R_B between the rfin and vbias columns
    r_b = p.r_b
    x = VERTICAL_NM // 2 - r_b.bbox.center().x
    y_rb = y.iref - r_b.plus.bottom
    c.place(r_b.cell, x, y_rb)
    plus, minus = r_b.plus.moved(db.Vector(x, y_rb)), r_b.minus.moved(db.Vector(x, y_rb))
    c.metal("Metal2", box(0, row.base_bus.bottom, VERTICAL_NM, plus.top))
    c.vias("Metal1", plus)
    vbias_column = c.metal("Metal2", box(0, minus.bottom, VERTICAL_NM, y.drain + PAD_NM))
    c.vias("Metal1", minus)

    # M4 to M1, the vbias track from the column
    devices = loop_devices(c, p, y, VERTICAL_NM + SPACE_NM, vbias_left=0)

    # iref track
    pad = devices.iref_pad
    rep = row.replica_bus
    x_rep = rep.center().x
    c.metal("Metal2", box(x_rep - TRACK_NM // 2, rep.bottom, x_rep + TRACK_NM // 2, y.iref + TRACK_NM))
    iref_track = box(x_rep - TRACK_NM // 2, y.iref, pad.right, y.iref + TRACK_NM)
    return Loop(iref_track, vbias_column, devices.nd_link, devices.vdd_plate, devices.right)


# ------------------------------------------------------------------------------
# Right column: C_LO, R_IF, R_Z
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Column:
    rif_minus: db.Box  # R_IF's pad at vdd, Metal1 to Metal4
    rz_plus: db.Box  # R_Z's pad at iref, Metal1 and Metal2
    right: int


def _column(c: Canvas, p: Parts, x0: int, bus: db.Box, int_plate: db.Box, int_top: db.Box) -> Column:
    """The ifout island on the ifout bus with R_IF beside it, C_LO above, R_Z and the nz island on top."""
    ifs = box(x0, bus.bottom - OVERLAP_NM, x0 + IF_STACK_NM, bus.bottom - OVERLAP_NM + IF_STACK_NM)
    c.stack(ifs, "Metal2", "TopMetal1")

    # R_IF above the ifout bus
    r = p.r_if
    x = ifs.right + SPACE_NM - r.bbox.left
    y = bus.top + SPACE_NM + PAD_NM - r.plus.bottom
    c.place(r.cell, x, y)
    plus, minus = r.plus.moved(db.Vector(x, y)), r.minus.moved(db.Vector(x, y))
    plus = box(plus.left, plus.bottom - PAD_NM, plus.right, plus.top)
    minus = box(minus.left, minus.bottom, minus.right, minus.top + PAD_NM)
    c.stack(plus, "Metal1", "Metal2")
    c.stack(minus, "Metal1", "Metal4")
    c.metal("Metal2", box(plus.left, bus.top - OVERLAP_NM, plus.right, plus.top))  # R_IF to ifout

    # C_LO, its plate joined to C_INT's
    cap = p.c_lo
    x = x0 - (cap.top.left - cap.bottom.left) - cap.bottom.left
    y = ifs.top + SPACE_NM - cap.bottom.bottom
    c.place(cap.cell, x, y)
    plate, top = cap.bottom.moved(db.Vector(x, y)), cap.top.moved(db.Vector(x, y))
    c.metal("TopMetal1", box(ifs.left, ifs.bottom, ifs.right, top.bottom + OVERLAP_NM))
    c.metal("Metal5", box(int_plate.right - OVERLAP_NM, plate.bottom, plate.left + OVERLAP_NM, plate.top))

    # R_Z and the nz island
    island_bottom = max(top.top + TM1_SPACE_NM, plate.top + SPACE_NM)
    rz_pad = nz_island(c, p, x0, island_bottom, int_top)
    return Column(minus, rz_pad, plate.right)


# ------------------------------------------------------------------------------
# The block
# ------------------------------------------------------------------------------


def draw(cell: MixerCell) -> db.Layout:
    """Draw the mixer block; the top cell is cell.name with its bbox at (0, 0)."""
    c = Canvas(cell.name)
    p = parts(c.layout, cell.core.nx, cell.loop, cell.r_if, cell.c_lo)
    x_row = VERTICAL_NM + SPACE_NM + p.ptap.bbox.width() + PTAP_GAP_NM
    row = _row(c, p, x_row, replica_units(cell), core_units(cell))
    loop = _loop(c, p, row)

    # C_INT over the left part
    int_plate, int_top = c_int(c, p, cell.loop.c_int_count)

    # vss plane up to C_INT's plate
    plane = c.metal("Metal3", box(0, 0, row.right, row.top))
    c.metal("Metal4", plane)
    c.vias("Metal3", plane)
    c.vias("Metal4", box(0, 0, min(plane.right, int_plate.right), plane.top))

    # The column starts TM1.b clear of C_INT's top plate. C_LO's top plate is aligned on that edge,
    # so the two TopMetal1 plates keep their spacing.
    x_col = max(int_top.right + TM1_SPACE_NM, int_plate.right + SPACE_NM, plane.right + SPACE_NM,
                loop.right + VERTICAL_NM + 3 * SPACE_NM)
    col = _column(c, p, x_col, row.collector_bus, int_plate, int_top)
    width = col.right

    # ifout bus
    bus = row.collector_bus
    ifout_bus = c.metal("Metal2", box(bus.left, bus.bottom, width, bus.top))

    # iref beside the column, out past R_Z
    x_iv = x_col - SPACE_NM - VERTICAL_NM
    track = loop.iref_track
    c.metal("Metal2", box(track.left, track.bottom, x_iv + VERTICAL_NM, track.top))
    rz = col.rz_plus
    c.metal("Metal2", box(x_iv, track.bottom, x_iv + VERTICAL_NM, rz.top))
    iref_stub = c.metal("Metal2", box(x_iv, rz.bottom, width, rz.top))

    # vdd strap
    plate = loop.vdd_plate
    vdd_strap = c.metal("Metal4", box(plate.left, plate.bottom, width, plate.top))
    m = col.rif_minus
    c.metal("Metal4", box(m.left, m.bottom, m.right, vdd_strap.bottom + OVERLAP_NM))

    # Pins and labels
    edge = PIN_DEPTH_NM
    c.pin("rfin", PORTS["rfin"], box(0, row.base_bus.bottom, edge, row.base_bus.top))
    c.pin("ifout", PORTS["ifout"], box(width - edge, ifout_bus.bottom, width, ifout_bus.top))
    c.pin("iref", PORTS["iref"], box(width - edge, iref_stub.bottom, width, iref_stub.top))
    c.pin("vdd", PORTS["vdd"], box(width - edge, vdd_strap.bottom, width, vdd_strap.top))
    c.pin("vss", PORTS["vss"], box(0, 0, plane.right, edge))
    c.label("vbias", INTERNAL_LABELS["vbias"], loop.vbias_column.center())
    c.label("nd", INTERNAL_LABELS["nd"], loop.nd_link.center())

    bbox = c.top.bbox()
    c.top.transform(db.Trans(db.Vector(-bbox.left, -bbox.bottom)))
    return c.layout
