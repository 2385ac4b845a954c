# ------------------------------------------------------------------------------
# layout_diff.py
# GDS layout of the differential pair from kit PCells
# ------------------------------------------------------------------------------
"""GDS layout of the differential pair (mixer_diff), drawn from the typed cell with the kit's SG13_dev PCells.

The unit device, its emitter strap, the bias loop's transistors, C_INT and the nz island are drawn
as in the mixer (pickmixbias.emit.routing). One npn13G2 instance is one unit device, unrotated.

Floorplan, x to the right; the block is mirrored about its centre line except for the loop, R_Z
and the iref pin:

    ifp column        | R_B_p | the row, the loop above it,  | R_B_n | ifn column
    island, R_IF_p,   |       | C_INT over both               |       | island, R_IF_n,
    C_LO_p            |       |                               |       | C_LO_n, R_Z

The row, from the bottom edge up (Metal3, each band SPACE_NM from the next):

    vss strip    under the vss pin, which is on the Metal4 plane
    rfn          from the rfn pin at the right edge to the row's left end
    vss shield
    rfp          from the rfp pin at the left edge to the row's right end
    vss band     over the units' emitter straps: p n n p p n n p Q_rep_p Q_rep_n p n n p p n n p
    ifp          from its landing under the left column to the row's right end
    vss shield
    ifn          from its landing under the right column to the row's left end
    vss strip    where the loop's vss plates land

Above the row lie the iref track, the loop's transistors and the vbias track across the block to
both R_B. Above the loop, a Metal4 vdd strap spans from R_IF_p's vdd pad to R_IF_n's. It is fed on
the centre line by a Metal4 feed from the vdd pin at the top edge, so both loads see mirror-image
paths from the pin. The feed continues below the strap to the loop's pmos plate, which keeps the
loop's supply current out of the two branches.

Each unit's collector and base bars take Via1 to a Metal2 stub, which reaches the far track and
has its Via2 array on its own half's track only, so that both halves' stubs are alike. rfp and rfn
(and ifp and ifn) are mirror images of one length and width. The emitter straps take Via2 to the
band, and each unit's own Via3 array joins the band to a Metal4 plane over the row, which holds the
vss pin. C_INT's Metal5 plate lands on the plane through Via4 over the top vss strip only. The two
replica units sit at the centre, their collectors on one Metal2 bus with a riser to the iref track,
which crosses R_B_n's columns on Metal3.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from pickmixbias.cell import MixerDiffCell
from pickmixbias.emit.routing import (
    BUS_HEIGHT_NM, EMITTER_TO_BUS_NM, IF_STACK_NM, OVERLAP_NM, PAD_NM, PIN_DEPTH_NM, PTAP_GAP_NM, SPACE_NM,
    TM1_SPACE_NM, TRACK_NM, VERTICAL_NM, VIAS, Canvas, Parts, box, c_int, levels, loop_devices, nz_island, parts,
    place_unit, row_taps,
)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Port -> LEF metal it is pinned on. The LEF writer reads pin rectangles (datatype 2) and their labels.
PORTS: dict[str, str] = {
    "rfp":  "Metal3",
    "rfn":  "Metal3",
    "ifp":  "Metal3",
    "ifn":  "Metal3",
    "iref": "Metal2",
    "vdd":  "Metal4",
    "vss":  "Metal4",
}
# Internal nets named by a label, so that the benches can probe v(xdut.vbias) and v(xdut.nd).
INTERNAL_LABELS: dict[str, str] = {
    "vbias": "Metal2",
    "nd":    "Metal2",
}

SIDES = ("p", "n")
STRIP_NM = PIN_DEPTH_NM  # vss strips of Metal3 along the bottom edge and above the row
BAND_MARGIN_NM = 480  # the vss band reaches one Via3 pitch past the straps above and below
SHIELD_NM = TRACK_NM  # vss strip between the two halves' tracks, one Via3 row onto the plane
VIA3_HALF_SPACE_NM = VIAS["Metal3"].space_nm // 2  # so that neighbouring units' Via3 arrays keep Vn.b1
NEAR = "p"  # the half whose rf and if tracks lie next to the units; the other's lie beyond them
VDD_FEED_NM = 10000  # Metal4 from the vdd pin at the top edge down to the strap and the loop's plate


# ------------------------------------------------------------------------------
# Unit counts and their order in the row
# ------------------------------------------------------------------------------


def half_units(cell: MixerDiffCell, side: str) -> int:
    """Unit npn13G2 devices drawn for one half."""
    return cell.half(side).units


def replica_units(cell: MixerDiffCell) -> int:
    """Unit npn13G2 devices drawn for the replica on each base."""
    return cell.loop.replica.units


def _outward(count_p: int, count_n: int) -> list[str]:
    """One side of the row from the centre outward: p n n p p n n p ..., then the larger half's rest."""
    out: list[str] = []
    remaining = {"p": count_p, "n": count_n}
    k = 0
    while remaining["p"] and remaining["n"]:
        side = "p" if k % 4 in (0, 3) else "n"
        out.append(side)
        remaining[side] -= 1
        k += 1
    return out + ["p"] * remaining["p"] + ["n"] * remaining["n"]


def arrangement(cell: MixerDiffCell) -> list[str]:
    """The row left to right: 'p' or 'n' for a unit of a half, 'rp' or 'rn' for a replica unit on rfp or rfn.

    Each half's units are split between the two sides of the centre, each side ordered as the mirror
    of the other, so that both halves share one centroid; an odd unit goes to the left side.
    """
    p, n = half_units(cell, "p"), half_units(cell, "n")
    left = _outward(p - p // 2, n - n // 2)
    right = _outward(p // 2, n // 2)
    replicas = replica_units(cell)
    centre = ["rp"] * replicas + ["rn"] * replicas
    return left[::-1] + centre + right


# ------------------------------------------------------------------------------
# Heights of the row
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Heights:
    """Bottom and top of each horizontal band of the row, from the block's bottom edge up."""

    strip: tuple[int, int]  # vss, the vss pin
    rf: dict[str, tuple[int, int]]  # track of each half's bases
    rf_shield: tuple[int, int]  # vss between the rf tracks
    unit: int  # y of every unit's origin
    band: tuple[int, int]  # vss over the emitter straps
    if_: dict[str, tuple[int, int]]  # track of each half's collectors
    if_shield: tuple[int, int]  # vss between the if tracks
    top_strip: tuple[int, int]  # vss, where the loop's plates land

    @property
    def top(self) -> int:
        return self.top_strip[1]


def heights(p: Parts) -> Heights:
    def above(below: tuple[int, int], height: int) -> tuple[int, int]:
        return below[1] + SPACE_NM, below[1] + SPACE_NM + height

    e = p.npn.emitter
    far = "n" if NEAR == "p" else "p"
    strip = (0, STRIP_NM)
    rf_far = above(strip, BUS_HEIGHT_NM)
    rf_shield = above(rf_far, SHIELD_NM)
    rf_near = above(rf_shield, BUS_HEIGHT_NM)
    band = above(rf_near, e.height() + 2 * BAND_MARGIN_NM)
    unit = band[0] + BAND_MARGIN_NM - e.bottom
    if_near = above(band, BUS_HEIGHT_NM)
    if_shield = above(if_near, SHIELD_NM)
    if_far = above(if_shield, BUS_HEIGHT_NM)
    top_strip = above(if_far, STRIP_NM)
    return Heights(strip, {NEAR: rf_near, far: rf_far}, rf_shield, unit, band, {NEAR: if_near, far: if_far},
                   if_shield, top_strip)


# ------------------------------------------------------------------------------
# Transistor row
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Row:
    """The units centred on x = 0, a ptap1 at each end."""

    tags: list[str]
    replica_bus: db.Box  # iref, Metal2, over the replica units' collector bars
    half: int  # half the units' width
    end: int  # half the row's width out to the ptap1's Activ plus its gap


def _row(c: Canvas, p: Parts, tags: list[str], y: Heights) -> Row:
    npn, e = p.npn, p.npn.emitter
    pitch = npn.bbox.width()
    x_left = -len(tags) * pitch // 2

    # Stubs reach the far track, with vias on their own
    collector_bottom, collector_top = y.unit + e.top + EMITTER_TO_BUS_NM, max(t[1] for t in y.if_.values())
    base_bottom, base_top = min(t[0] for t in y.rf.values()), y.unit + e.bottom - EMITTER_TO_BUS_NM
    replica_bars = []
    for i, tag in enumerate(tags):
        at = db.Vector(x_left + i * pitch - npn.bbox.left, y.unit)
        place_unit(c, npn, at)

        # Via3 from the band to the plane, an array of the unit's own
        c.vias("Metal3", box(at.x + npn.bbox.left + VIA3_HALF_SPACE_NM, y.band[0],
                             at.x + npn.bbox.right - VIA3_HALF_SPACE_NM, y.band[1]))

        # Base stub down to its half's rf track
        base = npn.base.moved(at)
        low, high = y.rf[tag[-1]]
        c.metal("Metal2", box(base.left, base_bottom, base.right, base_top))
        c.vias("Metal2", box(base.left, low, base.right, high))

        # Collector stub up to its half's if track, or onto the replica bus
        collector = npn.collector.moved(at)
        if tag in SIDES:
            low, high = y.if_[tag]
            c.metal("Metal2", box(collector.left, collector_bottom, collector.right, collector_top))
            c.vias("Metal2", box(collector.left, low, collector.right, high))
        else:
            replica_bars.append(collector)

    replica_bus = c.metal("Metal2", box(min(b.left for b in replica_bars), collector_bottom,
                                        max(b.right for b in replica_bars), collector_bottom + TRACK_NM))
    end = row_taps(c, p, x_left, -x_left, y.unit)
    return Row(tags, replica_bus, -x_left, end)


# ------------------------------------------------------------------------------
# Columns: C_LO, R_IF and the island of each half
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Column:
    rif_minus: db.Box  # R_IF's Metal1 bar at vdd, stacked up to the vdd strap by draw()
    plate: db.Box  # C_LO's Metal5 plate
    top: db.Box  # C_LO's TopMetal1 plate


def _column(c: Canvas, p: Parts, x_inner: int, sign: int, landing: db.Box, int_plate: db.Box) -> Column:
    """The island on the landing with R_IF beyond it and C_LO above, from x_inner outward."""
    island = box(x_inner, landing.bottom, x_inner + sign * IF_STACK_NM, landing.bottom + IF_STACK_NM)
    c.stack(island, "Metal3", "TopMetal1")

    # R_IF above the landing
    r = p.r_if
    x = x_inner + sign * (IF_STACK_NM + SPACE_NM) - (r.bbox.left if sign > 0 else r.bbox.right)
    y = landing.top + SPACE_NM + PAD_NM - r.plus.bottom
    c.place(r.cell, x, y)
    plus, minus = r.plus.moved(db.Vector(x, y)), r.minus.moved(db.Vector(x, y))
    plus = box(plus.left, plus.bottom - PAD_NM, plus.right, plus.top)
    c.stack(plus, "Metal1", "Metal3")
    c.metal("Metal3", box(plus.left, landing.top - OVERLAP_NM, plus.right, plus.top))  # R_IF to its if track

    # C_LO, its top plate's inner edge on the island's, its plate joined to C_INT's
    cap = p.c_lo
    x = x_inner - (cap.top.left if sign > 0 else cap.top.right)
    y = island.top + SPACE_NM - cap.bottom.bottom
    c.place(cap.cell, x, y)
    plate, top = cap.bottom.moved(db.Vector(x, y)), cap.top.moved(db.Vector(x, y))
    c.metal("TopMetal1", box(island.left, island.bottom, island.right, top.bottom + OVERLAP_NM))
    if sign > 0:
        c.metal("Metal5", box(int_plate.right - OVERLAP_NM, plate.bottom, plate.left + OVERLAP_NM, plate.top))
    else:
        c.metal("Metal5", box(plate.right - OVERLAP_NM, plate.bottom, int_plate.left + OVERLAP_NM, plate.top))
    return Column(minus, plate, top)


# ------------------------------------------------------------------------------
# The block
# ------------------------------------------------------------------------------


def draw(cell: MixerDiffCell) -> db.Layout:
    """Draw the differential pair; the top cell is cell.name with its bbox at (0, 0)."""
    c = Canvas(cell.name)
    p = parts(c.layout, cell.half_p.nx, cell.loop, cell.r_if, cell.c_lo)
    y = heights(p)
    row = _row(c, p, arrangement(cell), y)
    lv = levels(p, y.top)

    # Bias loop right of the replicas' riser
    rep = row.replica_bus
    x_rep = rep.center().x
    devices = loop_devices(c, p, lv, x_rep + TRACK_NM // 2 + SPACE_NM)

    # iref from the replicas to the hop onto Metal3, past the loop
    c.metal("Metal2", box(x_rep - TRACK_NM // 2, rep.bottom, x_rep + TRACK_NM // 2, lv.iref + TRACK_NM))
    hop = box(devices.right + SPACE_NM, lv.iref, devices.right + SPACE_NM + VERTICAL_NM, lv.iref + TRACK_NM)
    c.metal("Metal2", box(x_rep - TRACK_NM // 2, lv.iref, hop.right, hop.top))
    c.metal("Metal3", hop)
    c.vias("Metal2", hop)

    # The plane's half width: the R_B columns beyond the row's ptap1, and beyond the hop
    reach = max(row.half + PTAP_GAP_NM + p.ptap.bbox.width() + SPACE_NM + VERTICAL_NM, hop.right + SPACE_NM + VERTICAL_NM)

    # C_INT centred over the row
    count = cell.loop.c_int_count
    int_plate, int_top = c_int(c, p, count, -count * p.c_int.bottom.width() // 2)

    # Columns TM1.b clear of C_INT's top plates, with room for the iref vertical on the right
    x_col = max(int_top.right + TM1_SPACE_NM, int_plate.right + SPACE_NM, reach + 2 * SPACE_NM + VERTICAL_NM,
                hop.right + 2 * SPACE_NM + VERTICAL_NM)
    width = x_col - p.c_lo.top.left + p.c_lo.bottom.right  # C_LO's plate outer edge

    # rf and if tracks, and each if track's landing under its column
    end = row.end
    far = "n" if NEAR == "p" else "p"
    low, high = y.if_[NEAR][0], y.if_[far][1]
    landing = {"p": c.metal("Metal3", box(-width, low, -reach, high)), "n": c.metal("Metal3", box(reach, low, width, high))}
    rf = {}
    for side, x0, x1 in (("p", -width, end), ("n", -end, width)):
        rf[side] = c.metal("Metal3", box(x0, y.rf[side][0], x1, y.rf[side][1]))
        c.metal("Metal3", box(x0, y.if_[side][0], x1, y.if_[side][1]))

    # vss: strips, band and the Metal4 plane
    # The if shield stops SPACE_NM short of the landings.
    plane = c.metal("Metal4", box(-reach, 0, reach, y.top))
    c.metal("Metal3", box(-reach, y.band[0], reach, y.band[1]))
    for (low, high), inset in ((y.strip, 0), (y.rf_shield, 0), (y.if_shield, SPACE_NM), (y.top_strip, 0)):
        c.vias("Metal3", c.metal("Metal3", box(-reach + inset, low, reach - inset, high)))

    # C_INT's plate onto the plane
    # Via4 is placed over the top strip only. Magic extracted an array over the whole overlap with
    # every row of cuts linked to every column, and the netlist of a row of 4 and 4, 8 and 4 or 16 and
    # 16 units kept thousands of vss resistors (signoff run --only lvs,pex on the layout of 2773b7d).
    c.vias("Metal4", plane & int_plate & box(-reach, y.top_strip[0], reach, y.top_strip[1]))

    # R_B of each half: its rf column up from its track, its vbias column up to the vbias track
    y_vbias = lv.drain + PAD_NM + SPACE_NM
    r_b = p.r_b
    for side, x_column in (("p", -reach), ("n", reach - VERTICAL_NM)):
        x = x_column + VERTICAL_NM // 2 - r_b.bbox.center().x
        y_rb = lv.iref - r_b.plus.bottom
        c.place(r_b.cell, x, y_rb)
        plus, minus = r_b.plus.moved(db.Vector(x, y_rb)), r_b.minus.moved(db.Vector(x, y_rb))
        track = rf[side]
        c.metal("Metal2", box(x_column, min(t.bottom for t in rf.values()), x_column + VERTICAL_NM, plus.top))
        c.vias("Metal2", box(x_column, track.bottom, x_column + VERTICAL_NM, track.top))
        c.vias("Metal1", plus)
        c.metal("Metal2", box(x_column, minus.bottom, x_column + VERTICAL_NM, y_vbias + PAD_NM))
        c.vias("Metal1", minus)

    # vbias track across the block, fed from M4's drain
    vbias_track = c.metal("Metal2", box(-reach, y_vbias, reach, y_vbias + PAD_NM))
    drain = devices.m_down.drain_bar
    c.metal("Metal2", box(drain.left, lv.drain, drain.right, y_vbias + PAD_NM))

    # Columns
    columns = {"p": _column(c, p, -x_col, -1, landing["p"], int_plate),
               "n": _column(c, p, x_col, 1, landing["n"], int_plate)}

    # R_Z and the nz island above C_LO_n
    top, plate = columns["n"].top, columns["n"].plate
    nz_bottom = max(top.top + TM1_SPACE_NM, plate.top + SPACE_NM)
    rz = nz_island(c, p, x_col, nz_bottom, int_top)

    # iref on Metal3 over R_B_n, up beside the column, out past R_Z on Metal2
    x_iv = x_col - SPACE_NM - VERTICAL_NM
    c.metal("Metal3", box(hop.left, hop.bottom, x_iv + VERTICAL_NM, hop.top))
    c.metal("Metal3", box(x_iv, hop.bottom, x_iv + VERTICAL_NM, rz.top))
    iref_stub = c.metal("Metal2", box(x_iv, rz.bottom, width, rz.top))
    c.vias("Metal2", box(x_iv, rz.bottom, x_iv + VERTICAL_NM, rz.top))

    # vdd strap over both R_IF, fed down the centre line from the top edge
    # The feed runs on below the strap to the loop's pmos plate, so that the loop's supply current
    # stays out of both R_IF branches.
    loop_plate = devices.vdd_plate
    bars = {side: column.rif_minus for side, column in columns.items()}
    vdd_strap = c.metal("Metal4", box(bars["p"].left, loop_plate.top + SPACE_NM, bars["n"].right, nz_bottom - SPACE_NM))
    block_top = c.top.bbox().top
    vdd_feed = c.metal("Metal4", box(-VDD_FEED_NM // 2, loop_plate.bottom, VDD_FEED_NM // 2, block_top))
    c.metal("Metal4", box(0, loop_plate.bottom, loop_plate.left + OVERLAP_NM, loop_plate.top))

    # R_IF's vdd pads up into the strap
    # Both stop short of the iref stub over R_IF_n, so that the two pads stay mirror images.
    pad_top = min(vdd_strap.top, iref_stub.bottom - SPACE_NM)
    for bar in bars.values():
        c.stack(box(bar.left, bar.bottom, bar.right, pad_top), "Metal1", "Metal4")

    # Pins and labels
    edge = PIN_DEPTH_NM
    c.pin("rfp", PORTS["rfp"], box(-width, rf["p"].bottom, -width + edge, rf["p"].top))
    c.pin("rfn", PORTS["rfn"], box(width - edge, rf["n"].bottom, width, rf["n"].top))
    c.pin("ifp", PORTS["ifp"], box(-width, landing["p"].bottom, -width + edge, landing["p"].top))
    c.pin("ifn", PORTS["ifn"], box(width - edge, landing["n"].bottom, width, landing["n"].top))
    c.pin("iref", PORTS["iref"], box(width - edge, iref_stub.bottom, width, iref_stub.top))
    c.pin("vdd", PORTS["vdd"], box(vdd_feed.left, block_top - edge, vdd_feed.right, block_top))
    c.pin("vss", PORTS["vss"], box(-reach, 0, reach, y.strip[1]))
    c.label("vbias", INTERNAL_LABELS["vbias"], vbias_track.center())
    c.label("nd", INTERNAL_LABELS["nd"], devices.nd_link.center())

    bbox = c.top.bbox()
    c.top.transform(db.Trans(db.Vector(-bbox.left, -bbox.bottom)))
    return c.layout
