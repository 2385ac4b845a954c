# ------------------------------------------------------------------------------
# routing.py
# Drawing verbs, PCells and parts shared by both layouts
# ------------------------------------------------------------------------------
"""Drawing verbs, kit PCells and the parts that the mixer's and the pair's layouts draw alike.

Both writers take from here the canvas and its vias, the PCell variants and their terminals, the
unit npn13G2 with its emitter strap, the row's end taps, the bias loop's transistors with their
tracks, C_INT and the R_Z island. Each writer keeps its own floorplan: the row's buses, the right
and left columns and the pins.

Rule values are those of the kit's DRC deck (libs.tech/klayout/tech/drc/rule_decks/
sg13g2_tech_default.json, named as in the SG13G2 Layout Rules). Lengths are integers in nm (the
layout's dbu is 1 nm), and their names end in _nm.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from pickmixbias.cell import BiasLoop, CapCmim, Rppd
from pickmixbias.emit.pcells import new_layout, pcell

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

# GDS layer numbers: libs.tech/klayout/tech/sg13g2.lyp.
METAL_LAYER: dict[str, int] = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
METALS: tuple[str, ...] = tuple(METAL_LAYER)
DRAWING_DT = 0
PIN_DT = 2  # the kit's pin purpose; Magic reads it as metal and a port
LABEL_DT = 25  # the kit's text purpose: read by the kit's LVS deck (metal1_text = 8/25) and by Magic (MET1TXT)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)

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
    "Metal1": Via(19,  190, 290,  50),
    "Metal2": Via(29,  190, 290,  50),
    "Metal3": Via(49,  190, 290,  50),
    "Metal4": Via(66,  190, 290,  50),
    "Metal5": Via(125, 420, 420, 420),
}  # keyed by the metal below the via

# Contact on GatPoly: Cnt.a 0.16, Cnt.d GatPoly enclosure 0.07.
CNT_NM           = 160
CNT_POLY_ENC_NM  = 70
M1_ENDCAP_NM     = 50    # M1.c1
TM1_MIN_NM       = 1640  # TM1.a
TM1_SPACE_NM     = 1640  # TM1.b
NTAP_SIDE_M      = 1e-6  # ntap1 drawn 1 um square so that its nBuLay passes NBL.a

# Spacings chosen here; each is at or above the rule named.
SPACE_NM          = 600   # unrelated shapes of one metal: Mn.f 0.60 um (wide metal), covers M1.b, Mn.b, Mn.e
EMITTER_TO_BUS_NM = 250   # Metal2: emitter strap to the collector and base buses (Mn.e 0.24 um)
EMITTER_STRAP_NM  = 5200  # Metal2 width of every unit's emitter strap, centred on the emitter
BUS_HEIGHT_NM     = 1480  # collector and base buses, Metal2
BAR_ENCLOSURE_NM  = 25    # Via1 in the npn13G2's 0.24 um base and collector bars: V1.c 0.01 um
VERTICAL_NM       = 1700  # rfin and vbias column, iref vertical, islands; >= TM1.a
TRACK_NM          = 600   # Metal2 tracks of the bias loop and the nd link
IF_STACK_NM       = 3400  # the ifout island to C_LO: 7 x 7 Via2..Via4 and 3 x 3 TopVia1
PTAP_GAP_NM       = 500   # ptap1 Activ to the npn13G2 bbox (the npn's Activ ring is 0.2 um inside it)
DEVICE_GAP_NM     = 1500  # between MOS, tap and well bboxes of the bias loop
GATE_DROP_NM      = 1000  # gate contacts below the Activ (Cnt.e 0.14 um), with room for the nd gate track
COLUMN_NM         = 300   # source via columns: Via 0.19 um + 2 x 0.05 um endcap + margin
PIN_DEPTH_NM      = 1000  # pin rectangles reach this far in from the block's edge
OVERLAP_NM        = 100   # a link overlaps the shape it joins by this much
PAD_NM            = 600   # drain bars and contact pads where a PCell's bar is too small for Mn.d (0.144 um^2)


def snap(v_nm: float) -> int:
    """Snap to the 5 nm grid."""
    return int(round(v_nm / GRID_NM)) * GRID_NM


def box(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------


class Canvas:
    """The top cell and the few drawing verbs used on it."""

    def __init__(self, name: str) -> None:
        self.layout = new_layout()
        self.top = self.layout.create_cell(name)

    def rect(self, layer: tuple[int, int], area: db.Box) -> db.Box:
        self.top.shapes(self.layout.layer(*layer)).insert(area)
        return area

    def metal(self, name: str, area: db.Box) -> db.Box:
        return self.rect((METAL_LAYER[name], DRAWING_DT), area)

    def place(self, cell: db.Cell, x_nm: int, y_nm: int, rot: db.Trans = db.Trans.R0) -> db.Trans:
        """One PCell instance; returns its transformation."""
        t = db.Trans(rot, snap(x_nm), snap(y_nm))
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

    def vias(self, lower: str, area: db.Box, enclosure_y_nm: int | None = None) -> int:
        """Vias from metal `lower` to the next one up, inside area (both metals must cover it).

        enclosure_y_nm narrows the enclosure above and below (to V1.c/Vn.c) where the endcap
        enclosure holds on the left and right.
        """
        v = VIAS[lower]
        ey = v.enclosure_nm if enclosure_y_nm is None else enclosure_y_nm
        return self.cuts((v.layer, 0), area.enlarged(-v.enclosure_nm, -ey), v.size_nm, v.space_nm)

    def stack(self, area: db.Box, lower: str, upper: str) -> None:
        """Metal from `lower` to `upper` on area, with vias between each pair."""
        i0, i1 = METALS.index(lower), METALS.index(upper)
        if upper == "TopMetal1" and min(area.width(), area.height()) < TM1_MIN_NM:
            raise ValueError(f"a TopMetal1 pad of {area} is under TM1.a")
        for name in METALS[i0 : i1 + 1]:
            self.metal(name, area)
        for name in METALS[i0:i1]:
            self.vias(name, area)

    def pin(self, port: str, metal: str, area: db.Box) -> None:
        """A pin rectangle (datatype 2) on drawn metal, and the port's label at its centre."""
        layer = METAL_LAYER[metal]
        self.rect((layer, PIN_DT), area)
        self.label(port, metal, area.center())

    def label(self, text: str, metal: str, at: db.Point) -> None:
        self.top.shapes(self.layout.layer(METAL_LAYER[metal], LABEL_DT)).insert(db.Text(text, db.Trans(at)))


# ------------------------------------------------------------------------------
# Kit PCells and their terminals
# ------------------------------------------------------------------------------
# Read from the drawn variant (R0, relative to the instance origin).


def boxes(cell: db.Cell, layer: tuple[int, int]) -> list[db.Box]:
    """Every box of a layer in the cell, once each (some PCells draw a shape twice)."""
    idx = cell.layout().find_layer(*layer)
    if idx is None:
        return []
    out, it = [], cell.begin_shapes_rec(idx)
    while not it.at_end():
        if not it.shape().is_text():
            found = it.shape().bbox().transformed(it.trans())
            if found not in out:
                out.append(found)
        it.next()
    return out


def si_um(value_m: float) -> str:
    """A PCell length: metres as a string in um, on the 5 nm grid ('0.5u')."""
    return f"{round(value_m * 1e9 / GRID_NM) * GRID_NM / 1000:.3f}".rstrip("0").rstrip(".") + "u"


@dataclass(frozen=True)
class Npn:
    cell: db.Cell
    bbox: db.Box
    collector: db.Box  # Metal1 bar
    base: db.Box  # Metal1 bar
    emitter: db.Box  # Metal2 bar


def npn(layout: db.Layout, nx: int) -> Npn:
    cell = pcell(layout, "npn13G2", {"Nx": nx})
    base, collector = sorted(boxes(cell, (8, PIN_DT)), key=lambda b: b.center().y)
    (emitter,) = boxes(cell, (10, DRAWING_DT))
    return Npn(cell, cell.bbox(), collector, base, emitter)


@dataclass(frozen=True)
class Res:
    cell: db.Cell
    bbox: db.Box
    plus: db.Box  # Metal1 contact bar at the bottom
    minus: db.Box  # Metal1 contact bar at the top


def rppd(layout: db.Layout, w_m: float, l_m: float) -> Res:
    cell = pcell(layout, "rppd", {"w": si_um(w_m), "l": si_um(l_m), "b": 0})
    plus, minus = sorted(boxes(cell, (8, PIN_DT)), key=lambda b: b.center().y)
    return Res(cell, cell.bbox(), plus, minus)


@dataclass(frozen=True)
class Cap:
    cell: db.Cell
    mim: db.Box
    bottom: db.Box  # Metal5 plate
    top: db.Box  # TopMetal1 plate


def cmim(layout: db.Layout, w_m: float, l_m: float) -> Cap:
    cell = pcell(layout, "cmim", {"w": si_um(w_m), "l": si_um(l_m)})
    (mim,) = boxes(cell, (36, 0))
    (bottom,) = boxes(cell, (67, 0))
    (top,) = boxes(cell, (126, 0))
    return Cap(cell, mim, bottom, top)


@dataclass(frozen=True)
class Mos:
    cell: db.Cell
    bbox: db.Box
    activ: db.Box
    strips: list[db.Box]  # Metal1 over S/D, left to right: even index source, odd index drain
    gates: list[db.Box]  # GatPoly fingers, left to right


def mos(layout: db.Layout, kind: str, w_m: float, l_m: float, ng: int) -> Mos:
    cell = pcell(layout, kind, {"w": si_um(w_m), "l": si_um(l_m), "ng": ng})
    activ = max(boxes(cell, ACTIV), key=lambda b: b.area())
    strips = sorted(boxes(cell, (8, DRAWING_DT)), key=lambda b: b.left)
    gates = sorted(boxes(cell, GATPOLY), key=lambda b: b.left)
    return Mos(cell, cell.bbox(), activ, strips, gates)


@dataclass(frozen=True)
class Tap:
    cell: db.Cell
    bbox: db.Box
    activ: db.Box
    metal: db.Box  # Metal1 over the contacts


def tap(layout: db.Layout, kind: str, params: dict[str, object]) -> Tap:
    cell = pcell(layout, kind, params)
    (activ,) = boxes(cell, ACTIV)
    metal = max(boxes(cell, (8, DRAWING_DT)), key=lambda b: b.area())
    return Tap(cell, cell.bbox(), activ, metal)


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Parts:
    """The PCell variants of one cell."""

    npn: Npn
    ptap: Tap
    ntap: Tap
    r_z: Res
    r_b: Res
    r_if: Res
    c_int: Cap
    c_lo: Cap
    m_in: Mos
    m_diode: Mos
    m_up: Mos
    m_down: Mos


def parts(layout: db.Layout, nx: int, loop: BiasLoop, r_if: Rppd, c_lo: CapCmim) -> Parts:
    """The variants of a block whose unit npn13G2 has emitter multiplier nx."""
    return Parts(
        npn=npn(layout, nx),
        ptap=tap(layout, "ptap1", {}),
        ntap=tap(layout, "ntap1", {"w": si_um(NTAP_SIDE_M), "l": si_um(NTAP_SIDE_M)}),
        r_z=rppd(layout, loop.r_z.w_m, loop.r_z.l_m),
        r_b=rppd(layout, loop.r_b.w_m, loop.r_b.l_m),
        r_if=rppd(layout, r_if.w_m, r_if.l_m),
        c_int=cmim(layout, loop.c_int.w_m, loop.c_int.l_m),
        c_lo=cmim(layout, c_lo.w_m, c_lo.l_m),
        m_in=mos(layout, "nmos", loop.m_in.w_m, loop.m_in.l_m, loop.m_in.fingers),
        m_diode=mos(layout, "pmos", loop.m_diode.w_m, loop.m_diode.l_m, loop.m_diode.fingers),
        m_up=mos(layout, "pmos", loop.m_up.w_m, loop.m_up.l_m, loop.m_up.fingers),
        m_down=mos(layout, "nmos", loop.m_down.w_m, loop.m_down.l_m, loop.m_down.fingers),
    )


# ------------------------------------------------------------------------------
# Unit devices
# ------------------------------------------------------------------------------


def emitter_strap(c: Canvas, unit: Npn, at: db.Vector) -> db.Box:
    """One unit's emitter return: a wide Metal2 bar on the emitter and its Via2 array to the vss plane."""
    e = unit.emitter.moved(at)
    strap = box(e.center().x - EMITTER_STRAP_NM // 2, e.bottom, e.center().x + EMITTER_STRAP_NM // 2, e.top)
    c.metal("Metal2", strap)
    c.vias("Metal2", strap)
    return strap


def place_unit(c: Canvas, unit: Npn, at: db.Vector) -> None:
    """One unit npn13G2 at `at`, with Via1 on its collector and base bars and its emitter strap."""
    c.place(unit.cell, at.x, at.y)
    c.vias("Metal1", unit.collector.moved(at), BAR_ENCLOSURE_NM)
    c.vias("Metal1", unit.base.moved(at), BAR_ENCLOSURE_NM)
    emitter_strap(c, unit, at)


def row_taps(c: Canvas, p: Parts, x_left: int, x_right: int, y: int) -> int:
    """A ptap1 at each end of a row of units from x_left to x_right, stacked to Metal3 at the emitters'
    height (units placed at y); returns the right end, the right tap's Activ plus its gap."""
    e, ptap = p.npn.emitter, p.ptap
    ty = y + e.center().y - ptap.metal.center().y
    for tx in (x_left - PTAP_GAP_NM - ptap.activ.right, x_right + PTAP_GAP_NM - ptap.activ.left):
        c.place(ptap.cell, tx, ty)
        c.stack(ptap.metal.moved(db.Vector(snap(tx), snap(ty))), "Metal1", "Metal3")
    return x_right + PTAP_GAP_NM + ptap.activ.width() + PTAP_GAP_NM


# ------------------------------------------------------------------------------
# Bias loop transistors
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Placed:
    """A MOS with its gate strap below the Activ, drain bar above it and source via columns."""

    bbox: db.Box
    activ: db.Box
    gate_bar: db.Box  # Metal1 over the gate contacts
    drain_bar: db.Box  # Metal1 above the Activ, joined to every drain strip
    sources: list[db.Box]  # via columns over the source strips, Metal1 up to the column's top metal


def transistor(c: Canvas, device: Mos, x: int, activ_bottom: int, drain_bar_y: int, column_top: str) -> Placed:
    """Place a MOS with its bbox's left at x and its Activ's bottom at activ_bottom."""
    v = db.Vector(snap(x - device.bbox.left), snap(activ_bottom - device.activ.bottom))
    c.place(device.cell, v.x, v.y)
    activ = device.activ.moved(v)
    strips = [s.moved(v) for s in device.strips]
    gates = [g.moved(v) for g in device.gates]

    # Gate strap
    # A gate shorter than the contact (L under 0.16 um) needs the strap widened at both ends.
    cnt_top = activ.bottom - GATE_DROP_NM
    cnt_bottom = cnt_top - CNT_NM
    cnt_left = gates[0].center().x - CNT_NM // 2
    cnt_right = gates[-1].center().x + CNT_NM // 2
    c.rect(GATPOLY, box(min(gates[0].left, cnt_left - CNT_POLY_ENC_NM), cnt_bottom - CNT_POLY_ENC_NM,
                        max(gates[-1].right, cnt_right + CNT_POLY_ENC_NM), gates[0].bottom))
    for g in gates:
        cx = g.center().x
        c.rect(CONT, box(cx - CNT_NM // 2, cnt_bottom, cx + CNT_NM // 2, cnt_top))
    gate_bar = c.metal("Metal1", box(min(gates[0].left, cnt_left - M1_ENDCAP_NM), cnt_bottom - M1_ENDCAP_NM,
                                     max(gates[-1].right, cnt_right + M1_ENDCAP_NM), cnt_top + M1_ENDCAP_NM))

    # Drain bar and source columns
    drains = strips[1::2]
    x0, x1 = drains[0].left, drains[-1].right
    if x1 - x0 < PAD_NM:
        x0, x1 = (x0 + x1 - PAD_NM) // 2, (x0 + x1 + PAD_NM) // 2
    drain_bar = c.metal("Metal1", box(x0, drain_bar_y, x1, drain_bar_y + PAD_NM))
    for s in drains:
        c.metal("Metal1", box(s.left, s.bottom, s.right, drain_bar.top))
    sources = []
    for s in strips[0::2]:
        column = box(s.center().x - COLUMN_NM // 2, s.bottom, s.center().x + COLUMN_NM // 2, s.top)
        c.stack(column, "Metal1", column_top)
        sources.append(column)
    return Placed(device.bbox.moved(v), activ, gate_bar, drain_bar, sources)


def gate_pad(c: Canvas, bar: db.Box) -> db.Box:
    """Via1 on a gate bar and a Metal2 pad over it, TRACK_NM tall."""
    c.vias("Metal1", bar, BAR_ENCLOSURE_NM)
    y = bar.center().y
    return c.metal("Metal2", box(bar.left, y - TRACK_NM // 2, bar.right, y + TRACK_NM // 2))


def tie(c: Canvas, kind: Tap, x: int, y_centre: int, upper: str) -> Tap:
    """A tap with its bbox's left at x, centred on y_centre, stacked from Metal1 to `upper`."""
    v = db.Vector(snap(x - kind.bbox.left), snap(y_centre - kind.activ.center().y))
    c.place(kind.cell, v.x, v.y)
    c.stack(kind.metal.moved(v), "Metal1", upper)
    return Tap(kind.cell, kind.bbox.moved(v), kind.activ.moved(v), kind.metal.moved(v))


@dataclass(frozen=True)
class Levels:
    """Heights of the bias loop above a row whose top is row_top."""

    row_top: int
    iref: int  # iref track bottom
    gate: int  # nd gate track bottom
    activ_bottom: int  # every MOS's Activ
    drain: int  # drain bars and the vbias and nd drain tracks


def levels(p: Parts, row_top: int) -> Levels:
    y_iref = row_top + SPACE_NM
    y_gate = y_iref + TRACK_NM + SPACE_NM
    # The gate bars' centre sits on the gate track's centre.
    bar_half = (CNT_NM + 2 * M1_ENDCAP_NM) // 2
    activ_bottom = y_gate + TRACK_NM // 2 + bar_half + GATE_DROP_NM - M1_ENDCAP_NM
    tallest = max(m.activ.height() for m in (p.m_in, p.m_diode, p.m_up, p.m_down))
    return Levels(row_top, y_iref, y_gate, activ_bottom, activ_bottom + tallest + SPACE_NM)


@dataclass(frozen=True)
class LoopDevices:
    """M4, M3, M2 and M1 left to right with their taps and tracks."""

    m_down: Placed
    m_up: Placed
    m_diode: Placed
    m_in: Placed
    nd_link: db.Box  # Metal2, the nd drain track down to the gate track
    vdd_plate: db.Box  # Metal4 over the pmos sources and the ntap1
    iref_pad: db.Box  # Metal2 on M1's gate, down to the iref track
    right: int  # M1's ptap1 bbox


def loop_devices(c: Canvas, p: Parts, y: Levels, x_left: int, vbias_left: int | None = None) -> LoopDevices:
    """The loop's transistors from x_left, their vss plates down onto the row's Metal3 at y.row_top.

    The vbias drain track runs from vbias_left (M4's drain when None) to M3's drain.
    """
    activ_bottom, drain_y = y.activ_bottom, y.drain

    # M4 and its ptap1
    tap4 = tie(c, p.ptap, x_left, activ_bottom + p.m_down.activ.height() // 2, "Metal3")
    m4 = transistor(c, p.m_down, tap4.bbox.right + DEVICE_GAP_NM, activ_bottom, drain_y, "Metal3")
    c.metal("Metal3", box(tap4.metal.left, y.row_top - OVERLAP_NM, m4.sources[-1].right, m4.activ.top))

    # M3, ntap1 and M2 in one NWell
    m3 = transistor(c, p.m_up, m4.bbox.right + DEVICE_GAP_NM, activ_bottom, drain_y, "Metal4")
    ntap = tie(c, p.ntap, m3.bbox.right + DEVICE_GAP_NM, m3.activ.center().y, "Metal4")
    m2 = transistor(c, p.m_diode, ntap.bbox.right + DEVICE_GAP_NM, activ_bottom, drain_y, "Metal4")
    c.rect(NWELL, box(m3.bbox.left, m3.bbox.bottom, m2.bbox.right, m3.bbox.top))
    vdd_plate = c.metal("Metal4", box(m3.sources[0].left, m3.activ.bottom, m2.sources[-1].right, m3.activ.top))

    # nd link, M1 and its ptap1
    link_left = m2.bbox.right + DEVICE_GAP_NM
    nd_link = c.metal("Metal2", box(link_left, y.gate, link_left + TRACK_NM, drain_y + PAD_NM))
    m1 = transistor(c, p.m_in, nd_link.right + DEVICE_GAP_NM, activ_bottom, drain_y, "Metal3")
    tap1 = tie(c, p.ptap, m1.bbox.right + DEVICE_GAP_NM, m1.activ.center().y, "Metal3")
    c.metal("Metal3", box(m1.sources[0].left, y.row_top - OVERLAP_NM, tap1.metal.right, m1.activ.top))

    # nd gate track
    for m in (m4, m3, m2):
        gate_pad(c, m.gate_bar)
    c.metal("Metal2", box(m4.gate_bar.left, y.gate, nd_link.right, y.gate + TRACK_NM))

    # vbias and nd drain tracks
    for m in (m4, m3, m2, m1):
        c.vias("Metal1", m.drain_bar)
    start = m4.drain_bar.left if vbias_left is None else vbias_left
    c.metal("Metal2", box(start, drain_y, m3.drain_bar.right, drain_y + PAD_NM))
    c.metal("Metal2", box(m2.drain_bar.left, drain_y, m1.drain_bar.right, drain_y + PAD_NM))

    # M1's gate down to the iref track
    pad = gate_pad(c, m1.gate_bar)
    c.metal("Metal2", box(pad.left, y.iref, pad.right, pad.top))
    return LoopDevices(m4, m3, m2, m1, nd_link, vdd_plate, pad, tap1.bbox.right)


# ------------------------------------------------------------------------------
# C_INT and the nz island
# ------------------------------------------------------------------------------


def c_int(c: Canvas, p: Parts, count: int, x_left: int = 0) -> tuple[db.Box, db.Box]:
    """C_INT's units side by side from x_left, their Metal5 plates abutting.

    Abutting Metal5 plates leave the TopMetal1 plates 1.34 um apart, under TM1.b, so each gap is
    filled with TopMetal1. Returns the joined Metal5 plate and the last TopMetal1 plate.
    """
    cap = p.c_int
    plates, tops = [], []
    for k in range(count):
        at = db.Vector(x_left + k * cap.bottom.width() - cap.bottom.left, -cap.bottom.bottom)
        c.place(cap.cell, at.x, at.y)
        plates.append(cap.bottom.moved(at))
        tops.append(cap.top.moved(at))
    for left, right in zip(tops, tops[1:]):
        c.metal("TopMetal1", box(left.right - OVERLAP_NM, left.bottom, right.left + OVERLAP_NM, left.top))
    return plates[0] + plates[-1], tops[-1]


def nz_island(c: Canvas, p: Parts, x0: int, bottom: int, int_top: db.Box) -> db.Box:
    """The nz island from (x0, bottom), a TopMetal1 strip left to C_INT's top plate, and R_Z below it
    from nz to iref. Returns R_Z's pad at iref, Metal1 and Metal2, TRACK_NM tall."""
    island = box(x0, bottom, x0 + VERTICAL_NM, bottom + VERTICAL_NM)
    r = p.r_z
    x = island.center().x - r.bbox.center().x
    y = island.bottom - SPACE_NM - r.minus.top
    c.place(r.cell, x, y)
    rz_plus, rz_minus = r.plus.moved(db.Vector(x, y)), r.minus.moved(db.Vector(x, y))
    c.metal("Metal1", box(rz_minus.left, rz_minus.bottom, rz_minus.right, island.bottom + OVERLAP_NM))
    c.stack(island, "Metal1", "TopMetal1")
    c.metal("TopMetal1", box(int_top.right - VERTICAL_NM, island.bottom, island.right, island.top))
    rz_pad = box(rz_plus.left, rz_plus.center().y - TRACK_NM // 2, rz_plus.right, rz_plus.center().y + TRACK_NM // 2)
    c.metal("Metal1", rz_pad)
    c.metal("Metal2", rz_pad)
    c.vias("Metal1", rz_plus)
    return rz_pad
