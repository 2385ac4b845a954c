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

Rule values are those of the kit's DRC deck (libs.tech/klayout/tech/drc/rule_decks/
sg13g2_tech_default.json, named as in the SG13G2 Layout Rules). Lengths inside this module are
integers in nm (the layout's dbu is 1 nm), and their names end in _nm.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from pickmixbias.cell import MixerCell
from pickmixbias.emit.pcells import new_layout, pcell

# ------------------------------------------------------------------------------
# Ports, layers and rules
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


def _g(v_nm: float) -> int:
    """Snap to the 5 nm grid."""
    return int(round(v_nm / GRID_NM)) * GRID_NM


def _box(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.Box(_g(min(x0, x1)), _g(min(y0, y1)), _g(max(x0, x1)), _g(max(y0, y1)))


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------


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


# ------------------------------------------------------------------------------
# Kit PCells and their terminals
# ------------------------------------------------------------------------------
# Read from the drawn variant (R0, relative to the instance origin).


def _boxes(cell: db.Cell, layer: tuple[int, int]) -> list[db.Box]:
    """Every box of a layer in the cell, once each (some PCells draw a shape twice)."""
    idx = cell.layout().find_layer(*layer)
    if idx is None:
        return []
    out, it = [], cell.begin_shapes_rec(idx)
    while not it.at_end():
        if not it.shape().is_text():
            box = it.shape().bbox().transformed(it.trans())
            if box not in out:
                out.append(box)
        it.next()
    return out


def _si_um(value_m: float) -> str:
    """A PCell length: metres as a string in um, on the 5 nm grid ('0.5u')."""
    return f"{round(value_m * 1e9 / GRID_NM) * GRID_NM / 1000:.3f}".rstrip("0").rstrip(".") + "u"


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
    bbox: db.Box
    activ: db.Box
    strips: list[db.Box]  # Metal1 over S/D, left to right: even index source, odd index drain
    gates: list[db.Box]  # GatPoly fingers, left to right


def _mos(layout: db.Layout, kind: str, w_m: float, l_m: float, ng: int) -> Mos:
    cell = pcell(layout, kind, {"w": _si_um(w_m), "l": _si_um(l_m), "ng": ng})
    activ = max(_boxes(cell, ACTIV), key=lambda b: b.area())
    strips = sorted(_boxes(cell, (8, DRAWING_DT)), key=lambda b: b.left)
    gates = sorted(_boxes(cell, GATPOLY), key=lambda b: b.left)
    return Mos(cell, cell.bbox(), activ, strips, gates)


def _nmos(layout: db.Layout, w_m: float, l_m: float, ng: int) -> Mos:
    return _mos(layout, "nmos", w_m, l_m, ng)


def _pmos(layout: db.Layout, w_m: float, l_m: float, ng: int) -> Mos:
    return _mos(layout, "pmos", w_m, l_m, ng)


@dataclass(frozen=True)
class Tap:
    cell: db.Cell
    bbox: db.Box
    activ: db.Box
    metal: db.Box  # Metal1 over the contacts


def _tap(layout: db.Layout, kind: str, params: dict[str, object]) -> Tap:
    cell = pcell(layout, kind, params)
    (activ,) = _boxes(cell, ACTIV)
    metal = max(_boxes(cell, (8, DRAWING_DT)), key=lambda b: b.area())
    return Tap(cell, cell.bbox(), activ, metal)


def _ptap(layout: db.Layout) -> Tap:
    return _tap(layout, "ptap1", {})


def _ntap(layout: db.Layout) -> Tap:
    return _tap(layout, "ntap1", {"w": _si_um(NTAP_SIDE_M), "l": _si_um(NTAP_SIDE_M)})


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


def _parts(layout: db.Layout, cell: MixerCell) -> Parts:
    loop = cell.loop
    return Parts(
        npn=_npn(layout, cell.core.nx),
        ptap=_ptap(layout),
        ntap=_ntap(layout),
        r_z=_rppd(layout, loop.r_z.w_m, loop.r_z.l_m),
        r_b=_rppd(layout, loop.r_b.w_m, loop.r_b.l_m),
        r_if=_rppd(layout, cell.r_if.w_m, cell.r_if.l_m),
        c_int=_cmim(layout, loop.c_int.w_m, loop.c_int.l_m),
        c_lo=_cmim(layout, cell.c_lo.w_m, cell.c_lo.l_m),
        m_in=_nmos(layout, loop.m_in.w_m, loop.m_in.l_m, loop.m_in.fingers),
        m_diode=_pmos(layout, loop.m_diode.w_m, loop.m_diode.l_m, loop.m_diode.fingers),
        m_up=_pmos(layout, loop.m_up.w_m, loop.m_up.l_m, loop.m_up.fingers),
        m_down=_nmos(layout, loop.m_down.w_m, loop.m_down.l_m, loop.m_down.fingers),
    )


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


def _emitter_strap(c: Canvas, npn: Npn, at: db.Vector) -> db.Box:
    """One unit's emitter return: a wide Metal2 bar on the emitter and its Via2 array to the vss plane."""
    e = npn.emitter.moved(at)
    strap = _box(e.center().x - EMITTER_STRAP_NM // 2, e.bottom, e.center().x + EMITTER_STRAP_NM // 2, e.top)
    c.metal("Metal2", strap)
    c.vias("Metal2", strap)
    return strap


def _row(c: Canvas, p: Parts, x_left: int, replicas: int, cores: int) -> Row:
    npn, tap = p.npn, p.ptap
    pitch = npn.bbox.width()
    y = -npn.bbox.bottom
    for i in range(replicas + cores):
        at = db.Vector(x_left + i * pitch - npn.bbox.left, y)
        c.place(npn.cell, at.x, at.y)
        c.vias("Metal1", npn.collector.moved(at), BAR_ENCLOSURE_NM)
        c.vias("Metal1", npn.base.moved(at), BAR_ENCLOSURE_NM)
        _emitter_strap(c, npn, at)

    # Buses
    e = npn.emitter
    x_split = x_left + replicas * pitch
    x_right = x_left + (replicas + cores) * pitch
    c0, c1 = y + e.top + EMITTER_TO_BUS_NM, y + e.top + EMITTER_TO_BUS_NM + BUS_HEIGHT_NM
    replica_bus = c.metal("Metal2", _box(x_left, c0, x_split - SPACE_NM // 2, c1))
    collector_bus = _box(x_split + SPACE_NM // 2, c0, x_right, c1)
    base_bus = c.metal("Metal2", _box(0, y + e.bottom - EMITTER_TO_BUS_NM - BUS_HEIGHT_NM, x_right, y + e.bottom - EMITTER_TO_BUS_NM))

    # ptap1 at both ends
    ty = y + e.center().y - tap.metal.center().y
    for tx in (x_left - PTAP_GAP_NM - tap.activ.right, x_right + PTAP_GAP_NM - tap.activ.left):
        c.place(tap.cell, tx, ty)
        c.stack(tap.metal.moved(db.Vector(_g(tx), _g(ty))), "Metal1", "Metal3")
    right = x_right + PTAP_GAP_NM + tap.activ.width() + PTAP_GAP_NM
    return Row(base_bus, collector_bus, replica_bus, y + npn.bbox.top, right)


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


def _transistor(c: Canvas, mos: Mos, x: int, activ_bottom: int, drain_bar_y: int, column_top: str) -> Placed:
    """Place mos with its bbox's left at x and its Activ's bottom at activ_bottom."""
    v = db.Vector(_g(x - mos.bbox.left), _g(activ_bottom - mos.activ.bottom))
    c.place(mos.cell, v.x, v.y)
    activ = mos.activ.moved(v)
    strips = [s.moved(v) for s in mos.strips]
    gates = [g.moved(v) for g in mos.gates]

    # Gate strap
    # A gate shorter than the contact (L under 0.16 um) needs the strap widened at both ends.
    cnt_top = activ.bottom - GATE_DROP_NM
    cnt_bottom = cnt_top - CNT_NM
    cnt_left = gates[0].center().x - CNT_NM // 2
    cnt_right = gates[-1].center().x + CNT_NM // 2
    c.rect(GATPOLY, _box(min(gates[0].left, cnt_left - CNT_POLY_ENC_NM), cnt_bottom - CNT_POLY_ENC_NM,
                         max(gates[-1].right, cnt_right + CNT_POLY_ENC_NM), gates[0].bottom))
    for g in gates:
        cx = g.center().x
        c.rect(CONT, _box(cx - CNT_NM // 2, cnt_bottom, cx + CNT_NM // 2, cnt_top))
    gate_bar = c.metal("Metal1", _box(min(gates[0].left, cnt_left - M1_ENDCAP_NM), cnt_bottom - M1_ENDCAP_NM,
                                      max(gates[-1].right, cnt_right + M1_ENDCAP_NM), cnt_top + M1_ENDCAP_NM))

    # Drain bar and source columns
    drains = strips[1::2]
    x0, x1 = drains[0].left, drains[-1].right
    if x1 - x0 < PAD_NM:
        x0, x1 = (x0 + x1 - PAD_NM) // 2, (x0 + x1 + PAD_NM) // 2
    drain_bar = c.metal("Metal1", _box(x0, drain_bar_y, x1, drain_bar_y + PAD_NM))
    for s in drains:
        c.metal("Metal1", _box(s.left, s.bottom, s.right, drain_bar.top))
    sources = []
    for s in strips[0::2]:
        column = _box(s.center().x - COLUMN_NM // 2, s.bottom, s.center().x + COLUMN_NM // 2, s.top)
        c.stack(column, "Metal1", column_top)
        sources.append(column)
    return Placed(mos.bbox.moved(v), activ, gate_bar, drain_bar, sources)


def _gate_pad(c: Canvas, bar: db.Box) -> db.Box:
    """Via1 on a gate bar and a Metal2 pad over it, TRACK_NM tall."""
    c.vias("Metal1", bar, BAR_ENCLOSURE_NM)
    y = bar.center().y
    return c.metal("Metal2", _box(bar.left, y - TRACK_NM // 2, bar.right, y + TRACK_NM // 2))


def _tie(c: Canvas, tap: Tap, x: int, y_centre: int, upper: str) -> Tap:
    """A tap with its bbox's left at x, centred on y_centre, stacked from Metal1 to `upper`."""
    v = db.Vector(_g(x - tap.bbox.left), _g(y_centre - tap.activ.center().y))
    c.place(tap.cell, v.x, v.y)
    c.stack(tap.metal.moved(v), "Metal1", upper)
    return Tap(tap.cell, tap.bbox.moved(v), tap.activ.moved(v), tap.metal.moved(v))


@dataclass(frozen=True)
class Loop:
    """The bias loop's transistors above the row, with their tracks."""

    iref_track: db.Box  # Metal2, from the replica's vertical to the right
    vbias_column: db.Box  # Metal2, R_B's top end up to the vbias track
    nd_link: db.Box  # Metal2, the top nd track down to the gate track
    vdd_plate: db.Box  # Metal4 over the pmos sources and the ntap1
    right: int


def _loop(c: Canvas, p: Parts, row: Row) -> Loop:
    y_iref = row.top + SPACE_NM
    y_gate = y_iref + TRACK_NM + SPACE_NM  # nd gate track bottom
    # The gate bars' centre sits on the gate track's centre.
    bar_half = (CNT_NM + 2 * M1_ENDCAP_NM) // 2
    activ_bottom = y_gate + TRACK_NM // 2 + bar_half + GATE_DROP_NM - M1_ENDCAP_NM
    tallest = max(m.activ.height() for m in (p.m_in, p.m_diode, p.m_up, p.m_down))
    drain_y = activ_bottom + tallest + SPACE_NM

    # R_B between the rfin and vbias columns
    r_b = p.r_b
    x = VERTICAL_NM // 2 - r_b.bbox.center().x
    y = y_iref - r_b.plus.bottom
    c.place(r_b.cell, x, y)
    plus, minus = r_b.plus.moved(db.Vector(x, y)), r_b.minus.moved(db.Vector(x, y))
    c.metal("Metal2", _box(0, row.base_bus.bottom, VERTICAL_NM, plus.top))
    c.vias("Metal1", plus)
    vbias_column = c.metal("Metal2", _box(0, minus.bottom, VERTICAL_NM, drain_y + PAD_NM))
    c.vias("Metal1", minus)

    # M4 and its ptap1
    tap4 = _tie(c, p.ptap, VERTICAL_NM + SPACE_NM, activ_bottom + p.m_down.activ.height() // 2, "Metal3")
    m4 = _transistor(c, p.m_down, tap4.bbox.right + DEVICE_GAP_NM, activ_bottom, drain_y, "Metal3")
    c.metal("Metal3", _box(tap4.metal.left, row.top - OVERLAP_NM, m4.sources[-1].right, m4.activ.top))

    # M3, ntap1 and M2 in one NWell
    m3 = _transistor(c, p.m_up, m4.bbox.right + DEVICE_GAP_NM, activ_bottom, drain_y, "Metal4")
    ntap = _tie(c, p.ntap, m3.bbox.right + DEVICE_GAP_NM, m3.activ.center().y, "Metal4")
    m2 = _transistor(c, p.m_diode, ntap.bbox.right + DEVICE_GAP_NM, activ_bottom, drain_y, "Metal4")
    c.rect(NWELL, _box(m3.bbox.left, m3.bbox.bottom, m2.bbox.right, m3.bbox.top))
    vdd_plate = c.metal("Metal4", _box(m3.sources[0].left, m3.activ.bottom, m2.sources[-1].right, m3.activ.top))

    # nd link, M1 and its ptap1
    link_left = m2.bbox.right + DEVICE_GAP_NM
    nd_link = c.metal("Metal2", _box(link_left, y_gate, link_left + TRACK_NM, drain_y + PAD_NM))
    m1 = _transistor(c, p.m_in, nd_link.right + DEVICE_GAP_NM, activ_bottom, drain_y, "Metal3")
    tap1 = _tie(c, p.ptap, m1.bbox.right + DEVICE_GAP_NM, m1.activ.center().y, "Metal3")
    c.metal("Metal3", _box(m1.sources[0].left, row.top - OVERLAP_NM, tap1.metal.right, m1.activ.top))

    # nd gate track
    for m in (m4, m3, m2):
        _gate_pad(c, m.gate_bar)
    c.metal("Metal2", _box(m4.gate_bar.left, y_gate, nd_link.right, y_gate + TRACK_NM))

    # vbias and nd drain tracks
    for m in (m4, m3, m2, m1):
        c.vias("Metal1", m.drain_bar)
    c.metal("Metal2", _box(0, drain_y, m3.drain_bar.right, drain_y + PAD_NM))
    c.metal("Metal2", _box(m2.drain_bar.left, drain_y, m1.drain_bar.right, drain_y + PAD_NM))

    # iref track
    pad = _gate_pad(c, m1.gate_bar)
    c.metal("Metal2", _box(pad.left, y_iref, pad.right, pad.top))
    rep = row.replica_bus
    x_rep = rep.center().x
    c.metal("Metal2", _box(x_rep - TRACK_NM // 2, rep.bottom, x_rep + TRACK_NM // 2, y_iref + TRACK_NM))
    iref_track = _box(x_rep - TRACK_NM // 2, y_iref, pad.right, y_iref + TRACK_NM)
    return Loop(iref_track, vbias_column, nd_link, vdd_plate, tap1.bbox.right)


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
    ifs = _box(x0, bus.bottom - OVERLAP_NM, x0 + IF_STACK_NM, bus.bottom - OVERLAP_NM + IF_STACK_NM)
    c.stack(ifs, "Metal2", "TopMetal1")

    # R_IF above the ifout bus
    r = p.r_if
    x = ifs.right + SPACE_NM - r.bbox.left
    y = bus.top + SPACE_NM + PAD_NM - r.plus.bottom
    c.place(r.cell, x, y)
    plus, minus = r.plus.moved(db.Vector(x, y)), r.minus.moved(db.Vector(x, y))
    plus = _box(plus.left, plus.bottom - PAD_NM, plus.right, plus.top)
    minus = _box(minus.left, minus.bottom, minus.right, minus.top + PAD_NM)
    c.stack(plus, "Metal1", "Metal2")
    c.stack(minus, "Metal1", "Metal4")
    c.metal("Metal2", _box(plus.left, bus.top - OVERLAP_NM, plus.right, plus.top))  # R_IF to ifout

    # C_LO, its plate joined to C_INT's
    cap = p.c_lo
    x = x0 - (cap.top.left - cap.bottom.left) - cap.bottom.left
    y = ifs.top + SPACE_NM - cap.bottom.bottom
    c.place(cap.cell, x, y)
    plate, top = cap.bottom.moved(db.Vector(x, y)), cap.top.moved(db.Vector(x, y))
    c.metal("TopMetal1", _box(ifs.left, ifs.bottom, ifs.right, top.bottom + OVERLAP_NM))
    c.metal("Metal5", _box(int_plate.right - OVERLAP_NM, plate.bottom, plate.left + OVERLAP_NM, plate.top))

    # R_Z and the nz island
    island_bottom = max(top.top + TM1_SPACE_NM, plate.top + SPACE_NM)
    island = _box(x0, island_bottom, x0 + VERTICAL_NM, island_bottom + VERTICAL_NM)
    r = p.r_z
    x = island.center().x - r.bbox.center().x
    y = island.bottom - SPACE_NM - r.minus.top
    c.place(r.cell, x, y)
    rz_plus, rz_minus = r.plus.moved(db.Vector(x, y)), r.minus.moved(db.Vector(x, y))
    c.metal("Metal1", _box(rz_minus.left, rz_minus.bottom, rz_minus.right, island.bottom + OVERLAP_NM))
    c.stack(island, "Metal1", "TopMetal1")
    c.metal("TopMetal1", _box(int_top.right - VERTICAL_NM, island.bottom, island.right, island.top))
    rz_pad = _box(rz_plus.left, rz_plus.center().y - TRACK_NM // 2, rz_plus.right, rz_plus.center().y + TRACK_NM // 2)
    c.metal("Metal1", rz_pad)
    c.metal("Metal2", rz_pad)
    c.vias("Metal1", rz_plus)
    return Column(minus, rz_pad, plate.right)


# ------------------------------------------------------------------------------
# C_INT
# ------------------------------------------------------------------------------


def _c_int(c: Canvas, p: Parts, count: int) -> tuple[db.Box, db.Box]:
    """C_INT's units side by side from the origin, their Metal5 plates abutting.

    Abutting Metal5 plates leave the TopMetal1 plates 1.34 um apart, under TM1.b, so each gap is
    filled with TopMetal1. Returns the joined Metal5 plate and the last TopMetal1 plate.
    """
    cap = p.c_int
    plates, tops = [], []
    for k in range(count):
        at = db.Vector(k * cap.bottom.width() - cap.bottom.left, -cap.bottom.bottom)
        c.place(cap.cell, at.x, at.y)
        plates.append(cap.bottom.moved(at))
        tops.append(cap.top.moved(at))
    for left, right in zip(tops, tops[1:]):
        c.metal("TopMetal1", _box(left.right - OVERLAP_NM, left.bottom, right.left + OVERLAP_NM, left.top))
    return plates[0] + plates[-1], tops[-1]


# ------------------------------------------------------------------------------
# The block
# ------------------------------------------------------------------------------


def draw(cell: MixerCell) -> db.Layout:
    """Draw the mixer block; the top cell is cell.name with its bbox at (0, 0)."""
    c = Canvas(cell.name)
    p = _parts(c.layout, cell)
    x_row = VERTICAL_NM + SPACE_NM + p.ptap.bbox.width() + PTAP_GAP_NM
    row = _row(c, p, x_row, replica_units(cell), core_units(cell))
    loop = _loop(c, p, row)

    # C_INT over the left part
    int_plate, int_top = _c_int(c, p, cell.loop.c_int_count)

    # vss plane up to C_INT's plate
    plane = c.metal("Metal3", _box(0, 0, row.right, row.top))
    c.metal("Metal4", plane)
    c.vias("Metal3", plane)
    c.vias("Metal4", _box(0, 0, min(plane.right, int_plate.right), plane.top))

    # The column starts TM1.b clear of C_INT's top plate. C_LO's top plate is aligned on that edge,
    # so the two TopMetal1 plates keep their spacing.
    x_col = max(int_top.right + TM1_SPACE_NM, int_plate.right + SPACE_NM, plane.right + SPACE_NM,
                loop.right + VERTICAL_NM + 3 * SPACE_NM)
    col = _column(c, p, x_col, row.collector_bus, int_plate, int_top)
    width = col.right

    # ifout bus
    bus = row.collector_bus
    ifout_bus = c.metal("Metal2", _box(bus.left, bus.bottom, width, bus.top))

    # iref beside the column, out past R_Z
    x_iv = x_col - SPACE_NM - VERTICAL_NM
    track = loop.iref_track
    c.metal("Metal2", _box(track.left, track.bottom, x_iv + VERTICAL_NM, track.top))
    rz = col.rz_plus
    c.metal("Metal2", _box(x_iv, track.bottom, x_iv + VERTICAL_NM, rz.top))
    iref_stub = c.metal("Metal2", _box(x_iv, rz.bottom, width, rz.top))

    # vdd strap
    plate = loop.vdd_plate
    vdd_strap = c.metal("Metal4", _box(plate.left, plate.bottom, width, plate.top))
    m = col.rif_minus
    c.metal("Metal4", _box(m.left, m.bottom, m.right, vdd_strap.bottom + OVERLAP_NM))

    # Pins and labels
    edge = PIN_DEPTH_NM
    c.pin("rfin", PORTS["rfin"], _box(0, row.base_bus.bottom, edge, row.base_bus.top))
    c.pin("ifout", PORTS["ifout"], _box(width - edge, ifout_bus.bottom, width, ifout_bus.top))
    c.pin("iref", PORTS["iref"], _box(width - edge, iref_stub.bottom, width, iref_stub.top))
    c.pin("vdd", PORTS["vdd"], _box(width - edge, vdd_strap.bottom, width, vdd_strap.top))
    c.pin("vss", PORTS["vss"], _box(0, 0, plane.right, edge))
    c.label("vbias", INTERNAL_LABELS["vbias"], loop.vbias_column.center())
    c.label("nd", INTERNAL_LABELS["nd"], loop.nd_link.center())

    box = c.top.bbox()
    c.top.transform(db.Trans(db.Vector(-box.left, -box.bottom)))
    return c.layout
