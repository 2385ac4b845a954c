"""GDS layout of the mixer block, drawn from the typed cell with the kit's SG13_dev PCells.

Every device is a kit PCell instance (npn13G2, nmos, rppd with b = 0, cmim, ptap1); the routing,
the gate strap of the nmos and the pins are drawn here. One npn13G2 instance is one unit device,
as in the schematic. All npn13G2 instances stay unrotated (R0).

Block (the lead's sketch in pickmixbias.cell):

    vdd ──┬──────────────┬──────────────┐
          │ drain        │            R_IF (rppd)
    iref ─┼─ gate  M_F   │              ├──── ifout
          │ (nmos)       │            C_LO (cmim) to vss
          │  source ── vbias ── R_B (rppd) ── rfin = base of Q_mix (units x npn13G2)
          │              │  C_DEC, R_BL to vss            emitters to vss
          Q_rep (units x npn13G2): collector iref, base vbias, emitter vss
    vss ── ptap substrate ties

Floorplan, bottom to top (x to the right; Metal2 buses run under each row's collector and base bars):

    C_LO (its vss stack over the core's top) | ifout stack (Metal2 to TopMetal1) | R_IF | vdd (Metal4)
    ifout bus: the core's collector bus, Metal2 -------------------------------> ifout pin, right edge
    Q_mix row: core.units unit devices side by side, a ptap1 at each end
    rfin pin, left edge <-- rfin bus: the core's base bus, Metal2 <-- R_B <-- vbias vertical
    Q_rep rows of core.units devices: base bus (vbias) to the vbias vertical (Metal2, left),
      collector bus (iref) to the iref vertical (Metal2, right) --------------> iref pin, right edge
    R_BL along the floor | ptap1 | M_F: gate strap to iref, source bar up to vbias, drains to vdd (Metal4)
    C_DEC over the bottom band and the Q_rep rows: top plate to the vbias vertical, bottom plate to the floor
    vss: Metal3 plane over all rows (Via2 on every emitter bar and ptap1), spine on the left edge
      (vss pin), floor under the bottom band

Rule values are those of the kit's DRC deck (libs.tech/klayout/tech/drc/rule_decks/
sg13g2_tech_default.json, named as in the SG13G2 Layout Rules). Lengths inside this module are
integers in nm (the layout's dbu is 1 nm); names end in _nm.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..cell import MixerCell
from .pcells import new_layout, pcell

# Port -> LEF metal it is pinned on. The LEF writer reads pin rectangles (datatype 2) and their labels.
PORTS: dict[str, str] = {
    "rfin": "Metal2",
    "ifout": "Metal2",
    "iref": "Metal2",
    "vdd": "Metal4",
    "vss": "Metal3",
}
INTERNAL_LABELS: dict[str, str] = {"vbias": "Metal2"}  # probed by the conv bench as v(xdut.vbias)

# GDS layer numbers: libs.tech/klayout/tech/sg13g2.lyp.
METAL_LAYER: dict[str, int] = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
METALS: tuple[str, ...] = tuple(METAL_LAYER)
DRAWING_DT = 0
PIN_DT = 2  # the kit's pin purpose; Magic reads it as metal and a port
LABEL_DT = 25  # the kit's text purpose: read by the kit's LVS deck (metal1_text = 8/25) and by Magic (MET1TXT)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
MIM = (36, 0)

GRID_NM = 5  # SG13G2 off-grid rule: every edge on a 5 nm grid


@dataclass(frozen=True)
class Via:
    layer: int
    size_nm: int
    space_nm: int
    enclosure_nm: int  # by the metal below and above, on every side


# Vn.a/V1.a 0.19 um; V1.b1/Vn.b1 0.29 um in arrays (used everywhere); V1.c1/Vn.c1 endcap 0.05 um on all sides.
# TV1.a 0.42 um, TV1.b 0.42 um, TV1.c 0.10 um (Metal5), TV1.d 0.42 um (TopMetal1): the larger is used.
VIAS: dict[str, Via] = {
    "Metal1": Via(19, 190, 290, 50),
    "Metal2": Via(29, 190, 290, 50),
    "Metal3": Via(49, 190, 290, 50),
    "Metal4": Via(66, 190, 290, 50),
    "Metal5": Via(125, 420, 420, 420),
}  # keyed by the metal below the via

# Contact on GatPoly (Cnt.a 0.16, Cnt.b 0.18, Cnt.d GatPoly enclosure 0.07, Cnt.e 0.14 to Activ).
CNT_NM = 160
CNT_POLY_ENC_NM = 70
CNT_TO_ACTIV_NM = 140
M1_ENDCAP_NM = 50  # M1.c1
TM1_MIN_NM = 1640  # TM1.a
MIM_M5_ENC_NM = 600  # MIM.c, and the PCell's own Metal5 plate margin

# Spacings chosen here; each is at or above the rule named.
SPACE_NM = 600  # between unrelated shapes of one metal: Mn.f 0.60 um (wide metal), covers M1.b/Mn.b/Mn.e
EMITTER_TO_BUS_NM = 250  # Metal2: emitter bar to collector and base buses (Mn.e 0.24 um for wide metal)
BUS_HEIGHT_NM = 1480  # collector and base buses, Metal2
VERTICAL_NM = 1700  # vbias and iref verticals (Metal2), TopMetal1 straps; >= TM1.a
IF_STACK_NM = 3400  # the ifout stack to C_LO: 7 x 7 Via2..Via4 and 3 x 3 TopVia1 (Magic: 9 ohm a Via1..4)
SPINE_NM = 3000  # vss spine and floor, Metal3
ROW_GAP_NM = 1000  # between npn13G2 rows, bbox to bbox
PTAP_GAP_NM = 500  # ptap1 Activ to the npn13G2 bbox (the npn's Activ ring is 0.2 um inside it; Act.b 0.21 um)
DEVICE_GAP_NM = 1000  # between other device bboxes
DRAIN_COLUMN_NM = 300  # M_F drain via columns: Via 0.19 um + 2 x 0.05 um endcap (V1.c1, Vn.c1) + margin
LO_STACK_DEPTH_NM = 1000  # C_LO's vss stack reaches this far down over the core's bbox top
PIN_DEPTH_NM = 1000  # pin rectangles reach this far in from the block's edge
OVERLAP_NM = 100  # a link overlaps the shape it joins by this much
CLEAR_NM = 100  # margin kept above a rule's own value
FLOOR_INSET_NM = 300  # C_DEC's vss stack inside the floor's edges
PAD_NM = 600  # a via pad's height where a PCell's contact bar is too small for Mn.d (0.144 um^2)
BASE_BAR_ENCLOSURE_NM = 25  # Via1 in the npn13G2's 0.24 um base bar: V1.c 0.01 um above and below


def _g(v_nm: float) -> int:
    """Snap to the 5 nm grid."""
    return int(round(v_nm / GRID_NM)) * GRID_NM


def _box(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.Box(_g(min(x0, x1)), _g(min(y0, y1)), _g(max(x0, x1)), _g(max(y0, y1)))


class Canvas:
    """The top cell and the few drawing verbs used on it."""

    def __init__(self, name: str) -> None:
        self.layout = new_layout()
        self.top = self.layout.create_cell(name)

    def rect(self, layer: tuple[int, int], box: db.Box) -> db.Box:
        self.top.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def metal(self, name: str, box: db.Box) -> db.Box:
        return self.rect((METAL_LAYER[name], DRAWING_DT), box)

    def place(self, cell: db.Cell, x_nm: int, y_nm: int, rot: db.Trans = db.Trans.R0) -> db.Trans:
        """One PCell instance; returns its transformation."""
        t = db.Trans(rot, _g(x_nm), _g(y_nm))
        self.top.insert(db.CellInstArray(cell.cell_index(), t))
        return t

    def cuts(self, layer: tuple[int, int], area: db.Box, size_nm: int, space_nm: int) -> int:
        """Fill area (where cut squares may lie) with a centred array; returns the count."""
        pitch = size_nm + space_nm
        nx, ny = (area.width() + space_nm) // pitch, (area.height() + space_nm) // pitch
        if nx < 1 or ny < 1:
            raise ValueError(f"no {layer} cut fits in {area}")
        x0 = area.left + (area.width() - (nx * pitch - space_nm)) // 2 // GRID_NM * GRID_NM
        y0 = area.bottom + (area.height() - (ny * pitch - space_nm)) // 2 // GRID_NM * GRID_NM
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, db.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size_nm, y0 + j * pitch + size_nm))
        return nx * ny

    def vias(self, lower: str, box: db.Box, enclosure_y_nm: int | None = None) -> int:
        """Vias from metal `lower` to the next one up, inside box (both metals must cover box).

        enclosure_y_nm narrows the enclosure above and below (to V1.c/Vn.c) where the endcap
        enclosure holds on the left and right.
        """
        v = VIAS[lower]
        ey = v.enclosure_nm if enclosure_y_nm is None else enclosure_y_nm
        return self.cuts((v.layer, 0), box.enlarged(-v.enclosure_nm, -ey), v.size_nm, v.space_nm)

    def stack(self, box: db.Box, lower: str, upper: str) -> None:
        """Metal from `lower` to `upper` on box, with vias between each pair."""
        i0, i1 = METALS.index(lower), METALS.index(upper)
        if upper == "TopMetal1" and min(box.width(), box.height()) < TM1_MIN_NM:
            raise ValueError(f"a TopMetal1 pad of {box} is under TM1.a")
        for name in METALS[i0 : i1 + 1]:
            self.metal(name, box)
        for name in METALS[i0:i1]:
            self.vias(name, box)

    def pin(self, port: str, metal: str, box: db.Box) -> None:
        """A pin rectangle (datatype 2) on drawn metal, and the port's label at its centre."""
        layer = METAL_LAYER[metal]
        self.rect((layer, PIN_DT), box)
        self.label(port, metal, box.center())

    def label(self, text: str, metal: str, at: db.Point) -> None:
        self.top.shapes(self.layout.layer(METAL_LAYER[metal], LABEL_DT)).insert(db.Text(text, db.Trans(at)))


# Kit PCells and their terminals, read from the drawn variant (R0, relative to the instance origin).


def _boxes(cell: db.Cell, layer: tuple[int, int]) -> list[db.Box]:
    idx = cell.layout().find_layer(*layer)
    if idx is None:
        return []
    out, it = [], cell.begin_shapes_rec(idx)
    while not it.at_end():
        out.append(it.shape().bbox().transformed(it.trans()))
        it.next()
    return out


@dataclass(frozen=True)
class Npn:
    cell: db.Cell
    bbox: db.Box
    collector: db.Box  # Metal1 bar
    base: db.Box  # Metal1 bar
    emitter: db.Box  # Metal2 bar


def _npn(layout: db.Layout, nx: int) -> Npn:
    cell = pcell(layout, "npn13G2", {"Nx": nx})
    base, collector = sorted(_boxes(cell, (8, PIN_DT)), key=lambda b: b.center().y)
    (emitter,) = _boxes(cell, (10, DRAWING_DT))
    return Npn(cell, cell.bbox(), collector, base, emitter)


@dataclass(frozen=True)
class Res:
    cell: db.Cell
    bbox: db.Box
    plus: db.Box  # Metal1 contact bar at the bottom
    minus: db.Box  # Metal1 contact bar at the top


def _rppd(layout: db.Layout, w_m: float, l_m: float) -> Res:
    cell = pcell(layout, "rppd", {"w": _si_um(w_m), "l": _si_um(l_m), "b": 0})
    plus, minus = sorted(_boxes(cell, (8, PIN_DT)), key=lambda b: b.center().y)
    return Res(cell, cell.bbox(), plus, minus)


@dataclass(frozen=True)
class Cap:
    cell: db.Cell
    mim: db.Box
    bottom: db.Box  # Metal5 plate
    top: db.Box  # TopMetal1 plate


def _cmim(layout: db.Layout, w_m: float, l_m: float) -> Cap:
    cell = pcell(layout, "cmim", {"w": _si_um(w_m), "l": _si_um(l_m)})
    (mim,) = _boxes(cell, (36, 0))
    (bottom,) = _boxes(cell, (67, 0))
    (top,) = _boxes(cell, (126, 0))
    return Cap(cell, mim, bottom, top)


@dataclass(frozen=True)
class Mos:
    cell: db.Cell
    activ: db.Box
    strips: list[db.Box]  # Metal1 over S/D, left to right: even index source, odd index drain
    gates: list[db.Box]  # GatPoly fingers, left to right


def _nmos(layout: db.Layout, w_m: float, l_m: float, ng: int) -> Mos:
    cell = pcell(layout, "nmos", {"w": _si_um(w_m), "l": _si_um(l_m), "ng": ng})
    activ = max(_boxes(cell, ACTIV), key=lambda b: b.area())
    strips = sorted(_boxes(cell, (8, DRAWING_DT)), key=lambda b: b.left)
    gates = sorted(_boxes(cell, GATPOLY), key=lambda b: b.left)
    return Mos(cell, activ, strips, gates)


@dataclass(frozen=True)
class Tap:
    cell: db.Cell
    bbox: db.Box
    activ: db.Box
    metal: db.Box  # Metal1 over the contacts


def _ptap(layout: db.Layout) -> Tap:
    cell = pcell(layout, "ptap1", {})
    (activ,) = _boxes(cell, ACTIV)
    metal = max(_boxes(cell, (8, DRAWING_DT)), key=lambda b: b.area())
    return Tap(cell, cell.bbox(), activ, metal)


def _si_um(value_m: float) -> str:
    """A PCell length: metres as a string in um, on the 5 nm grid ('0.5u')."""
    return f"{round(value_m * 1e9 / GRID_NM) * GRID_NM / 1000:.3f}".rstrip("0").rstrip(".") + "u"


# The block.


def replica_units(cell: MixerCell) -> int:
    """Unit npn13G2 devices drawn for Q_rep."""
    return cell.mirror.replica.units


@dataclass(frozen=True)
class Parts:
    """The PCell variants of one cell."""

    npn: Npn
    tap: Tap
    r_b: Res
    r_bl: Res
    r_if: Res
    c_dec: Cap
    c_lo: Cap
    mf: Mos


def _parts(layout: db.Layout, cell: MixerCell) -> Parts:
    m = cell.mirror
    return Parts(
        npn=_npn(layout, cell.core.nx),
        tap=_ptap(layout),
        r_b=_rppd(layout, m.r_b.w_m, m.r_b.l_m),
        r_bl=_rppd(layout, m.r_bleed.w_m, m.r_bleed.l_m),
        r_if=_rppd(layout, cell.r_if.w_m, cell.r_if.l_m),
        c_dec=_cmim(layout, m.c_dec.w_m, m.c_dec.l_m),
        c_lo=_cmim(layout, cell.c_lo.w_m, cell.c_lo.l_m),
        mf=_nmos(layout, m.follower.w_m, m.follower.l_m, m.follower.fingers),
    )


@dataclass(frozen=True)
class Columns:
    """x positions fixed before anything is placed."""

    x_v0: int  # vbias vertical, Metal2
    x_v1: int
    x_rows: int  # first npn13G2 bbox left


def _columns(p: Parts) -> Columns:
    x_v0 = SPINE_NM + SPACE_NM
    x_v1 = x_v0 + VERTICAL_NM
    x_rows = x_v1 + SPACE_NM + (p.tap.bbox.width() + PTAP_GAP_NM)
    return Columns(x_v0, x_v1, x_rows)


@dataclass(frozen=True)
class Band:
    """The bottom band: R_BL, the nmos's ptap1, M_F."""

    rbl_vbias: db.Box  # R_BL's Metal1 contact bar at vbias
    tap_m1: db.Box
    activ: db.Box  # M_F's Activ
    source_bar: db.Box  # Metal1 and Metal2 over M_F's sources
    gate_bar: db.Box  # Metal1 over M_F's gate contacts; its right end is set by the iref vertical
    drains: list[db.Box]  # Metal1 to Metal4 columns over M_F's drains
    top_nm: int


def _bottom_band(c: Canvas, p: Parts, cols: Columns) -> Band:
    y0 = SPINE_NM + SPACE_NM  # above the vss floor
    # R_BL lies along the floor, turned by 90 degrees: MINUS (left) to vbias, PLUS (right) down to the floor.
    turn = db.Trans(db.Trans.R90, 0, 0)
    bb = p.r_bl.bbox.transformed(turn)
    t = c.place(p.r_bl.cell, cols.x_v1 + SPACE_NM - bb.left, y0 - bb.bottom, db.Trans.R90)
    vbias_end, vss_end = p.r_bl.minus.transformed(t), p.r_bl.plus.transformed(t)
    c.stack(_box(vss_end.left, SPINE_NM - SPACE_NM, vss_end.right, vss_end.top), "Metal1", "Metal3")
    tap = p.tap
    tx = p.r_bl.bbox.transformed(t).right + SPACE_NM - tap.bbox.left
    c.place(tap.cell, tx, y0 - tap.bbox.bottom)
    tap_m1 = tap.metal.moved(db.Vector(tx, y0 - tap.bbox.bottom))
    c.stack(tap_m1, "Metal1", "Metal3")
    c.metal("Metal3", _box(tap_m1.left, SPINE_NM - SPACE_NM, tap_m1.right, tap_m1.top))
    mx = tap_m1.right + DEVICE_GAP_NM - p.mf.activ.left
    my = y0 + DEVICE_GAP_NM - p.mf.activ.bottom
    activ, source_bar, gate_bar, drains = _follower(c, p.mf, mx, my)
    return Band(vbias_end, tap_m1, activ, source_bar, gate_bar, drains, source_bar.top)


def _follower(c: Canvas, mf: Mos, x: int, y: int) -> tuple[db.Box, db.Box, db.Box, list[db.Box]]:
    """M_F with its gate strap (GatPoly bar and contacts below the Activ), source bar and drain columns."""
    c.place(mf.cell, x, y)
    v = db.Vector(x, y)
    activ = mf.activ.moved(v)
    strips = [s.moved(v) for s in mf.strips]
    gates = [g.moved(v) for g in mf.gates]
    cnt_top = min(activ.bottom - CNT_TO_ACTIV_NM, gates[0].bottom - CNT_POLY_ENC_NM) - CLEAR_NM
    cnt_bottom = cnt_top - CNT_NM
    c.rect(GATPOLY, _box(gates[0].left, cnt_bottom - CNT_POLY_ENC_NM, gates[-1].right, gates[0].bottom))
    for g in gates:
        cx = g.center().x
        c.rect(CONT, _box(cx - CNT_NM // 2, cnt_bottom, cx + CNT_NM // 2, cnt_top))
    gate_bar = _box(gates[0].left, cnt_bottom - M1_ENDCAP_NM, gates[-1].right, cnt_top + M1_ENDCAP_NM)
    source_bar = _box(strips[0].left, activ.top + SPACE_NM, strips[-1].right, activ.top + SPACE_NM + PAD_NM)
    c.metal("Metal1", source_bar)
    c.metal("Metal2", source_bar)
    c.vias("Metal1", source_bar)
    drains = []
    for k, s in enumerate(strips):
        if k % 2 == 0:  # source: the strip up to the source bar
            c.metal("Metal1", _box(s.left, s.bottom, s.right, source_bar.top))
        else:  # drain: a column of stacked vias up to Metal4
            col = _box(s.center().x - DRAIN_COLUMN_NM // 2, s.bottom, s.center().x + DRAIN_COLUMN_NM // 2, s.top)
            c.stack(col, "Metal1", "Metal4")
            drains.append(col)
    return activ, source_bar, gate_bar, drains


@dataclass
class Row:
    """One row of unit npn13G2 devices, all R0, with ptap1 at both ends. Buses are returned, not drawn."""

    y_nm: int  # device origin y
    base_bus: db.Box
    collector_bus: db.Box
    left_tap: db.Box  # ptap1 Metal1
    right_tap: db.Box


def _row(c: Canvas, p: Parts, x_left: int, y: int, count: int, slots: int) -> Row:
    """count unit devices at slot pitch; the buses span all slots."""
    npn, tap = p.npn, p.tap
    pitch = npn.bbox.width()  # unit devices abut, bbox to bbox
    for i in range(count):
        v = db.Vector(x_left + i * pitch - npn.bbox.left, y)
        c.place(npn.cell, v.x, v.y)
        c.vias("Metal1", npn.collector.moved(v))  # to the collector bus
        c.vias("Metal1", npn.base.moved(v), BASE_BAR_ENCLOSURE_NM)  # to the base bus
        c.vias("Metal2", npn.emitter.moved(v))  # to the Metal3 vss plane
    x_right = x_left + slots * pitch
    e = npn.emitter
    collector_bus = _box(x_left, y + e.top + EMITTER_TO_BUS_NM, x_right, y + e.top + EMITTER_TO_BUS_NM + BUS_HEIGHT_NM)
    base_bus = _box(x_left, y + e.bottom - EMITTER_TO_BUS_NM - BUS_HEIGHT_NM, x_right, y + e.bottom - EMITTER_TO_BUS_NM)
    ty = y + e.center().y - tap.metal.center().y
    taps = []
    for tx in (x_left - PTAP_GAP_NM - tap.activ.right, x_right + PTAP_GAP_NM - tap.activ.left):
        c.place(tap.cell, tx, ty)
        m1 = tap.metal.moved(db.Vector(_g(tx), _g(ty)))
        c.metal("Metal2", m1)
        c.vias("Metal1", m1)
        taps.append(m1)
    # Emitters and both ptap1 on one Metal2 band, with Via2 over each ptap1 to the vss plane.
    c.metal("Metal2", _box(taps[0].left, y + e.bottom, taps[1].right, y + e.top))
    for m1 in taps:
        c.vias("Metal2", _box(m1.left, y + e.bottom, m1.right, y + e.top))
    return Row(y, base_bus, collector_bus, taps[0], taps[1])


def _rows(c: Canvas, p: Parts, cell: MixerCell, x_left: int, y0: int, y_core_min: int) -> tuple[list[Row], Row]:
    """Q_rep rows from y0 up, core.units devices a row; then the Q_mix row."""
    per_row = cell.core.units
    pitch_y = p.npn.bbox.height() + ROW_GAP_NM
    rows, left = [], replica_units(cell)
    while left > 0:
        count = min(per_row, left)
        rows.append(_row(c, p, x_left, y0 + len(rows) * pitch_y, count, per_row))
        left -= count
    y_core = max(y0 + len(rows) * pitch_y, y_core_min)
    return rows, _row(c, p, x_left, y_core, cell.core.units, per_row)


def _c_dec(c: Canvas, p: Parts, cols: Columns) -> tuple[db.Box, db.Box]:
    """C_DEC over the bottom band and the replica rows: bottom plate down to the vss floor, top plate
    to the vbias vertical. Returns the vbias stack's box and C_DEC's Metal5 plate.
    """
    cap = p.c_dec
    x = cols.x_v1 + SPACE_NM - cap.bottom.left
    y = SPINE_NM + SPACE_NM - cap.bottom.bottom
    c.place(cap.cell, x, y)
    plate, top = cap.bottom.moved(db.Vector(x, y)), cap.top.moved(db.Vector(x, y))
    c.metal("Metal5", _box(plate.left, FLOOR_INSET_NM, plate.right, plate.bottom + OVERLAP_NM))
    c.stack(_box(plate.left, FLOOR_INSET_NM, plate.right, SPINE_NM - FLOOR_INSET_NM), "Metal3", "Metal5")
    island = _box(cols.x_v0, top.bottom, cols.x_v1, top.bottom + VERTICAL_NM)
    c.stack(island, "Metal2", "TopMetal1")
    c.metal("TopMetal1", _box(island.left, island.bottom, top.left + VERTICAL_NM, island.top))
    return island, plate


def draw(cell: MixerCell) -> db.Layout:
    """Draw the mixer block; the top cell is cell.name with its bbox at (0, 0)."""
    c = Canvas(cell.name)
    p = _parts(c.layout, cell)
    cols = _columns(p)
    band = _bottom_band(c, p, cols)
    dec_island, dec_plate = _c_dec(c, p, cols)
    bb = p.npn.bbox
    y_r0 = band.top_nm + SPACE_NM + BUS_HEIGHT_NM + ROW_GAP_NM - bb.bottom
    # C_LO's vss stack over the core must clear C_DEC's Metal5.
    rows, core = _rows(c, p, cell, cols.x_rows, y_r0, dec_plate.top + SPACE_NM - bb.top + LO_STACK_DEPTH_NM)
    plane_right = core.right_tap.right + PTAP_GAP_NM
    x_i0 = max(plane_right, band.activ.right) + SPACE_NM
    x_i1 = x_i0 + VERTICAL_NM

    vbias_v = _bias_column(c, p, cols, band, rows, core, dec_island)
    _iref(c, band, rows, x_i0, x_i1)
    plane = _vss(c, band, rows, core, plane_right, dec_plate.right, bb)
    lo = _c_lo(c, p, core, plane, bb)
    rif_plus, rif_minus, ifs = _if_load(c, p, core, lo, plane)
    x_d0 = max(rif_minus.right + SPACE_NM, x_i1 + SPACE_NM)
    width = x_d0 + SPINE_NM
    # The ifout bus: the core's collector bus, out to the right edge.
    ifout_bus = c.metal("Metal2", _box(core.collector_bus.left, core.collector_bus.bottom, width, core.collector_bus.top))
    c.metal("Metal2", _box(rif_plus.left, ifout_bus.top - OVERLAP_NM, rif_plus.right, rif_plus.top))  # R_IF to ifout
    vdd_v = _vdd(c, band, rif_minus, x_d0, width)
    iref_stub = c.metal("Metal2", _box(x_i0, rows[0].collector_bus.bottom, width, rows[0].collector_bus.top))

    edge = PIN_DEPTH_NM
    c.pin("rfin", PORTS["rfin"], _box(0, core.base_bus.bottom, edge, core.base_bus.top))
    c.pin("ifout", PORTS["ifout"], _box(width - edge, ifout_bus.bottom, width, ifout_bus.top))
    c.pin("iref", PORTS["iref"], _box(width - edge, iref_stub.bottom, width, iref_stub.top))
    c.pin("vdd", PORTS["vdd"], _box(x_d0, vdd_v.top - 2 * PIN_DEPTH_NM, width, vdd_v.top))
    c.pin("vss", PORTS["vss"], _box(0, SPINE_NM, edge, SPINE_NM + SPINE_NM))
    c.label("vbias", INTERNAL_LABELS["vbias"], vbias_v.center())

    box = c.top.bbox()
    c.top.transform(db.Trans(db.Vector(-box.left, -box.bottom)))
    return c.layout


def _bias_column(c: Canvas, p: Parts, cols: Columns, band: Band, rows: list[Row], core: Row, island: db.Box) -> db.Box:
    """vbias vertical (Metal2, left), the replica base buses, M_F's source, R_BL, and R_B up to the rfin bus."""
    top_rep = rows[-1]
    for row in rows:
        c.metal("Metal2", _box(cols.x_v0, row.base_bus.bottom, row.base_bus.right, row.base_bus.top))
    bus0 = rows[0].base_bus
    c.metal("Metal2", _box(bus0.right - GRID_NM, bus0.bottom, band.source_bar.right, bus0.top))
    c.metal("Metal2", _box(band.source_bar.left, band.source_bar.bottom, band.source_bar.right, bus0.bottom + OVERLAP_NM))
    end = band.rbl_vbias
    c.metal("Metal2", _box(cols.x_v0, end.bottom, end.right, end.top))
    c.vias("Metal1", end)
    vertical = c.metal("Metal2", _box(cols.x_v0, min(end.bottom, island.bottom), cols.x_v1, top_rep.base_bus.top))
    # R_B above the vertical's top: PLUS down to vbias, MINUS up to the rfin bus.
    r_b = p.r_b
    x = (cols.x_v0 + cols.x_v1) // 2 - r_b.bbox.center().x
    y = top_rep.base_bus.top + SPACE_NM - r_b.plus.bottom
    c.place(r_b.cell, x, y)
    plus, minus = r_b.plus.moved(db.Vector(x, y)), r_b.minus.moved(db.Vector(x, y))
    c.metal("Metal2", _box(plus.left, top_rep.base_bus.top - OVERLAP_NM, plus.right, plus.top))
    c.vias("Metal1", plus)
    c.metal("Metal2", _box(minus.left, minus.bottom, minus.right, core.base_bus.bottom + OVERLAP_NM))
    c.vias("Metal1", minus)
    c.metal("Metal2", _box(0, core.base_bus.bottom, core.base_bus.right, core.base_bus.top))  # rfin bus to the left edge
    return vertical


def _iref(c: Canvas, band: Band, rows: list[Row], x_i0: int, x_i1: int) -> db.Box:
    """iref vertical (Metal2, right): the replica collector buses and M_F's gate."""
    for row in rows:
        c.metal("Metal2", _box(row.collector_bus.left, row.collector_bus.bottom, x_i1, row.collector_bus.top))
    g = band.gate_bar
    c.metal("Metal1", _box(g.left, g.bottom, x_i1, g.top))
    pad = c.metal("Metal1", _box(x_i0, g.center().y - PAD_NM // 2, x_i1, g.center().y + PAD_NM // 2))
    c.vias("Metal1", pad)
    return c.metal("Metal2", _box(x_i0, pad.bottom, x_i1, rows[-1].collector_bus.top))


def _vss(c: Canvas, band: Band, rows: list[Row], core: Row, right: int, dec_right: int, bb: db.Box) -> db.Box:
    """Metal3 plane over all rows, the spine on the left edge and the floor under the bottom band."""
    plane = c.metal("Metal3", _box(0, rows[0].base_bus.bottom, right, core.y_nm + bb.top + LO_STACK_DEPTH_NM))
    c.metal("Metal3", _box(0, 0, SPINE_NM, plane.bottom + OVERLAP_NM))
    c.metal("Metal3", _box(0, 0, max(band.tap_m1.right, dec_right), SPINE_NM))
    return plane


def _c_lo(c: Canvas, p: Parts, core: Row, plane: db.Box, bb: db.Box) -> tuple[db.Box, db.Box]:
    """C_LO above the core, right-aligned with it; its bottom plate stacked down onto the vss plane.

    Returns C_LO's Metal5 plate and TopMetal1 plate.
    """
    cap = p.c_lo
    x = core.base_bus.right - cap.bottom.right
    y = plane.top + MIM_M5_ENC_NM - cap.bottom.bottom
    c.place(cap.cell, x, y)
    plate, top = cap.bottom.moved(db.Vector(x, y)), cap.top.moved(db.Vector(x, y))
    stack = _box(plate.left, core.y_nm + bb.top - LO_STACK_DEPTH_NM, plate.right, plane.top - OVERLAP_NM)
    c.stack(stack, "Metal3", "Metal5")
    c.metal("Metal5", _box(plate.left, stack.bottom, plate.right, plate.bottom + OVERLAP_NM))
    return plate, top


def _if_load(c: Canvas, p: Parts, core: Row, lo: tuple[db.Box, db.Box], plane: db.Box) -> tuple[db.Box, db.Box, db.Box]:
    """The ifout stack (Metal2 bus up to C_LO's top plate) and R_IF beside it. Returns R_IF's ends and the stack."""
    plate, top = lo
    x0 = max(plane.right, plate.right) + SPACE_NM
    bus = core.collector_bus
    ifs = _box(x0, bus.bottom - OVERLAP_NM, x0 + IF_STACK_NM, bus.bottom - OVERLAP_NM + IF_STACK_NM)
    c.stack(ifs, "Metal2", "TopMetal1")
    c.metal("TopMetal1", _box(top.right - VERTICAL_NM, top.bottom, ifs.right, top.bottom + VERTICAL_NM))
    c.metal("TopMetal1", _box(ifs.left, ifs.bottom, ifs.right, top.bottom + VERTICAL_NM))
    r = p.r_if
    x = ifs.right + SPACE_NM - r.bbox.left
    y = ifs.top + SPACE_NM - r.plus.bottom
    c.place(r.cell, x, y)
    plus, minus = r.plus.moved(db.Vector(x, y)), r.minus.moved(db.Vector(x, y))
    # Each contact bar gets a pad that reaches PAD_NM away from the body: two via rows instead of one.
    plus = _box(plus.left, plus.bottom - PAD_NM, plus.right, plus.top)
    minus = _box(minus.left, minus.bottom, minus.right, minus.top + PAD_NM)
    c.stack(plus, "Metal1", "Metal2")
    c.stack(minus, "Metal1", "Metal4")
    return plus, minus, ifs


def _vdd(c: Canvas, band: Band, rif_minus: db.Box, x0: int, x1: int) -> db.Box:
    """Metal4 over M_F's drains, the vertical at the right edge, and R_IF's top end."""
    c.metal("Metal4", _box(band.drains[0].left, band.activ.bottom, x1, band.activ.top))
    c.metal("Metal4", _box(rif_minus.left, rif_minus.bottom, x1, rif_minus.top))
    return c.metal("Metal4", _box(x0, band.activ.bottom, x1, rif_minus.top))
