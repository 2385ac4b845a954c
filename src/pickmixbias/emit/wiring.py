# ------------------------------------------------------------------------------
# wiring.py
# Estimated wiring resistance and IF capacitance of the blocks
# ------------------------------------------------------------------------------
"""Resistance of the drawn wiring to every npn13G2 unit device, which Magic's extraction leaves out.

Sheet and via resistances are read from the kit's Magic extraction file, in one of its three
sections (typical, high-end, low-end). The drawn geometry is read from the top cell's own shapes,
so the PCell's internal Metal1, contacts and emitter Via1 are not part of the estimate.

Per unit device:

    emitter    Via2 array of the strap, in parallel, plus the strap's Metal2 fed at its centre
               and drained evenly along its width (Rs x W / 12 H), plus the Metal3 plane in one
               column of the unit's pitch from the strap's centre down to the vss pin
    base       Via1 array on the PCell's Metal1 base bar, in parallel
    collector  Via1 array on the PCell's Metal1 collector bar, in parallel

Per bus (Metal2, one segment between neighbouring taps, Rs x length / bus height):

    rfin       the base bus, from the rfin pin at the left edge to every unit
    ifout      the core's collector bus, from its units to the left edge of the ifout island
    iref       the replica's collector bus, from its units to the iref vertical

The Metal4 plate that lies on the vss plane is left out, so the plane's share is pessimistic.
R_B's column joins the base bus within the rfin pin's width, so it is placed on the rfin node.

The differential pair (mixer_diff) is estimated alike, with its own wiring:

    emitter    Via2 array and spread of the strap as above, plus the Via3 array of the Metal3 band
               under the unit, in parallel, and the Metal4 plane in one column of the unit's pitch
               from the band's centre down to the vss pin
    base       Via1 array on the base bar, the Metal2 stub from the bar's centre to its rf
               track's centre, and the stub's Via2 array on that track
    collector  the same to the if track; a replica unit's is its Via1 array alone
    rfp, rfn   Metal3 tracks from every unit of the half to the pin at the block's edge
    ifp, ifn   Metal3 tracks from every unit of the half to the island under C_LO, all of it at
               the track's height (the wider landing under the column is not counted)
    iref       the replicas' Metal2 bus to their riser

Each unit's nets are found by following the drawn metal and vias from the pins. R_B joins its rf
track at its column, between the row and the pin, and is placed on the rf node.

The capacitance of a drawn net (ifout, for the IF load) is taken from the same file's area,
perimeter, sidewall and overlap capacitances. netlist_capacitance reads the capacitance that an
extracted netlist holds at the same net, which the estimate is held against.

netlist_resistance solves the resistors that Magic extracts on one net (vdd__... nodes) for the
resistance from the net's port to one node. supply_to_loads gives it from vdd to the supply end of
each IF load of the pair, whose difference sets an IF offset of its own.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from pickmixbias.cell import MixerCell, MixerDiffCell
from pickmixbias.emit import layout as drawing
from pickmixbias.emit import routing
from pickmixbias.kit import KitError, kit_root

# ------------------------------------------------------------------------------
# Kit's extraction file
# ------------------------------------------------------------------------------

TECH_FILE = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"

# Section name -> a variant that its `variants` line must list
SECTIONS: dict[str, str] = {
    "typical": "()",
    "high":    "(hrhc)",
    "low":     "(lrhc)",
}
METAL_KEYS: dict[str, str] = {
    "Metal2": "(allm2)/metal2",
    "Metal3": "(allm3)/metal3",
    "Metal4": "(allm4)/metal4",
}
VIA_KEYS: dict[str, str] = {
    "Via1": "via1",
    "Via2": "via2",
    "Via3": "via3",
}

NPN = "npn13G2"
VIA1 = (routing.VIAS["Metal1"].layer, 0)
VIA2 = (routing.VIAS["Metal2"].layer, 0)
VIA3 = (routing.VIAS["Metal3"].layer, 0)
METAL1_PIN = (routing.METAL_LAYER["Metal1"], routing.PIN_DT)
METAL2 = (routing.METAL_LAYER["Metal2"], routing.DRAWING_DT)
METAL3 = (routing.METAL_LAYER["Metal3"], routing.DRAWING_DT)
METAL4 = (routing.METAL_LAYER["Metal4"], routing.DRAWING_DT)


class WiringError(RuntimeError):
    """A tech file or a layout from which no wiring estimate can be made."""


@dataclass(frozen=True)
class Sheet:
    """Sheet and via resistances of one section of the extraction file, in Ohm."""

    section: str
    metal_ohm_sq: dict[str, float]  # keyed Metal2, Metal3
    via_ohm: dict[str, float]  # one cut, keyed Via1, Via2


def tech_file() -> Path:
    try:
        return kit_root() / TECH_FILE
    except KitError as exc:
        raise WiringError(str(exc)) from exc


def _extract_block(text: str, path: Path) -> list[str]:
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.rstrip() == "extract")
        end = next(i for i in range(start + 1, len(lines)) if lines[i].rstrip() == "end")
    except StopIteration as exc:
        raise WiringError(f"{path}: no extract section closed by 'end'") from exc
    return lines[start + 1 : end]


def _section(lines: list[str], variant: str, path: Path) -> list[str]:
    """The lines under every `variants` line that lists `variant`."""
    out: list[str] = []
    listed, taken = False, False
    for line in lines:
        words = line.split()
        if words and words[0] == "variants":
            taken = variant in re.findall(r"\([^()]*\)|\*", "".join(words[1:]))
            listed = listed or taken
        elif taken:
            out.append(line)
    if not listed:
        raise WiringError(f"{path}: no extract section lists the variant {variant}")
    return out


def _milliohm(words: list[str], line: str, path: Path) -> float:
    if len(words) not in (3, 4):
        raise WiringError(f"{path}: garbled line {line.strip()!r}")
    try:
        value = float(words[2])
    except ValueError as exc:
        raise WiringError(f"{path}: garbled line {line.strip()!r}") from exc
    if not value > 0:
        raise WiringError(f"{path}: no positive resistance in {line.strip()!r}")
    return value


def _tech_text(section: str, path: Path | None) -> tuple[Path, str]:
    """The extraction file and its text, for a section that it has."""
    if section not in SECTIONS:
        raise WiringError(f"unknown section {section!r}; one of {', '.join(SECTIONS)}")
    path = tech_file() if path is None else Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise WiringError(f"{path}: can't be read ({exc})") from exc
    return path, text


def read_sheet(section: str = "typical", path: Path | None = None) -> Sheet:
    """Metal2, Metal3, Via1 and Via2 resistances of one section of the kit's extraction file."""
    path, text = _tech_text(section, path)

    # Collect the wanted lines
    wanted = {("resist", key) for key in METAL_KEYS.values()} | {("contact", key) for key in VIA_KEYS.values()}
    found: dict[tuple[str, str], list[float]] = {}
    for line in _section(_extract_block(text, path), SECTIONS[section], path):
        words = line.split("#")[0].split()
        if tuple(words[:2]) in wanted:
            found.setdefault((words[0], words[1]), []).append(_milliohm(words, line, path))

    # Pick the wanted ones
    def one(kind: str, key: str) -> float:
        values = found.get((kind, key), [])
        if len(values) != 1:
            raise WiringError(f"{path}: {len(values)} '{kind} {key}' lines in the {section} section, not one")
        return values[0] / 1000

    return Sheet(
        section=section,
        metal_ohm_sq={metal: one("resist", key) for metal, key in METAL_KEYS.items()},
        via_ohm={via: one("contact", key) for via, key in VIA_KEYS.items()},
    )


# ------------------------------------------------------------------------------
# Drawn geometry
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Unit:
    """One npn13G2 instance and the wiring drawn onto it."""

    name: str  # netlist instance: xqm0.. left to right, xqr0.. left to right
    collector_net: str  # ifout (core) or iref (replica)
    bbox: db.Box
    base_bar: db.Box  # PCell's Metal1 pin
    collector_bar: db.Box  # PCell's Metal1 pin
    strap: db.Box  # emitter strap, Metal2
    emitter_cuts: int  # Via2 on the strap
    base_cuts: int  # Via1 on the base bar
    collector_cuts: int  # Via1 on the collector bar
    base_bus: db.Box
    collector_bus: db.Box
    plane: db.Box  # Metal3 under the strap, down to the vss pin


@dataclass(frozen=True)
class Bus:
    """A bus: its box, the taps of its units and the end where the net leaves it."""

    net: str
    box: db.Box
    taps: tuple[tuple[str, int], ...]  # unit name, x of its via array
    end_x: int
    metal: str = "Metal2"


def _top(ly: db.Layout) -> db.Cell:
    tops = [c for c in ly.top_cells() if not c.is_proxy()]
    if len(tops) != 1:
        raise WiringError(f"the layout has {len(tops)} top cells, not one")
    return tops[0]


def _shapes(ly: db.Layout, cell: db.Cell, layer: tuple[int, int], recursive: bool = False) -> list[db.Box]:
    """Boxes of a layer: the cell's own, or with its children's."""
    index = ly.find_layer(*layer)
    if index is None:
        return []
    if not recursive:
        return [s.bbox() for s in cell.shapes(index).each() if not s.is_text()]
    return routing.boxes(cell, layer)


def _pins(ly: db.Layout, cell: db.Cell, metal: str) -> dict[str, db.Box]:
    """Pin rectangles of a metal, keyed by the label that sits on each."""
    number = routing.METAL_LAYER[metal]
    index = ly.find_layer(number, routing.LABEL_DT)
    labels = [] if index is None else [s.text for s in cell.shapes(index).each(db.Shapes.STexts)]
    boxes = _shapes(ly, cell, (number, routing.PIN_DT))
    return {t.string: b for t in labels for b in boxes if b.contains(t.position())}


def _cuts(cuts: list[db.Box], area: db.Box) -> list[db.Box]:
    return [c for c in cuts if c.inside(area)]


def _holder(boxes: list[db.Box], parts: list[db.Box], what: str) -> db.Box:
    """The widest box that holds every part."""
    holding = [b for b in boxes if all(p.inside(b) for p in parts)]
    if not holding:
        raise WiringError(f"no {what}")
    return max(holding, key=lambda b: (b.width(), b.height()))


def _npns(ly: db.Layout, top: db.Cell) -> list[db.Instance]:
    found = [i for i in top.each_inst() if i.cell.basic_name() == NPN]
    if not found:
        raise WiringError(f"no {NPN} in the layout's top cell {top.name}")
    for inst in found:
        if inst.is_regular_array() or inst.trans.angle != 0 or inst.trans.is_mirror():
            raise WiringError(f"{NPN} at {inst.trans} is rotated, mirrored or arrayed; the estimate needs R0 units")
    return sorted(found, key=lambda i: i.bbox().center().x)


def units(ly: db.Layout) -> list[Unit]:
    """Every npn13G2 unit of the top cell, replica first then core, each left to right."""
    top = _top(ly)
    via1, via2 = _shapes(ly, top, VIA1), _shapes(ly, top, VIA2)
    metal2, metal3 = _shapes(ly, top, METAL2), _shapes(ly, top, METAL3)
    pins = {**_pins(ly, top, "Metal2"), **_pins(ly, top, "Metal3")}
    for port in ("rfin", "ifout", "vss"):
        if port not in pins:
            raise WiringError(f"no {port} pin in {top.name}")

    # Terminals of each instance
    drafts = []
    for inst in _npns(ly, top):
        bars = sorted(_shapes(ly, inst.cell, METAL1_PIN, recursive=True), key=lambda b: b.center().y)
        emitters = _shapes(ly, inst.cell, METAL2, recursive=True)
        if len(bars) != 2 or len(emitters) != 1:
            raise WiringError(f"{NPN} at {inst.trans}: not one base bar, one collector bar and one emitter bar")
        base, collector = (b.transformed(inst.trans) for b in bars)
        emitter = emitters[0].transformed(inst.trans)
        where = f"{NPN} at {inst.trans}"

        strap = _holder(metal2, [emitter], f"emitter strap on the {where}")
        base_cuts, collector_cuts = _cuts(via1, base), _cuts(via1, collector)
        emitter_cuts = _cuts(via2, strap)
        for cuts, what in ((emitter_cuts, "Via2 on the emitter strap"), (base_cuts, "Via1 on the base bar"),
                           (collector_cuts, "Via1 on the collector bar")):
            if not cuts:
                raise WiringError(f"no {what} of the {where}")
        base_bus = _holder(metal2, base_cuts, f"Metal2 over the base Via1 of the {where}")
        collector_bus = _holder(metal2, collector_cuts, f"Metal2 over the collector Via1 of the {where}")
        column = db.Box(strap.left, pins["vss"].top, strap.right, strap.top)
        plane = _holder(metal3, [column], f"Metal3 plane from the emitter strap of the {where} to the vss pin")
        drafts.append(dict(
            collector_net="ifout" if pins["ifout"].inside(collector_bus) else "iref",
            bbox=inst.bbox(), base_bar=base, collector_bar=collector, strap=strap,
            emitter_cuts=len(emitter_cuts), base_cuts=len(base_cuts), collector_cuts=len(collector_cuts),
            base_bus=base_bus, collector_bus=collector_bus, plane=plane,
        ))

    # Names as the netlist gives them
    out = []
    for net, prefix in (("iref", "xqr"), ("ifout", "xqm")):
        members = [d for d in drafts if d["collector_net"] == net]
        out += [Unit(name=f"{prefix}{k}", **d) for k, d in enumerate(members)]
    return out


def buses(ly: db.Layout, found: list[Unit]) -> dict[str, Bus]:
    """The rfin, ifout and iref buses with their taps and ends."""
    top = _top(ly)
    metal2, via2 = _shapes(ly, top, METAL2), _shapes(ly, top, VIA2)
    pins = _pins(ly, top, "Metal2")
    out: dict[str, Bus] = {}

    # Base bus, ending at the rfin pin
    boxes = {u.base_bus for u in found}
    if len(boxes) != 1:
        raise WiringError(f"the units sit on {len(boxes)} base buses, not one")
    (box,) = boxes
    if not pins["rfin"].inside(box):
        raise WiringError("the rfin pin is not on the base bus")
    out["rfin"] = Bus("rfin", box, tuple((u.name, u.base_bar.center().x) for u in found), pins["rfin"].center().x)

    # Collector buses
    for net in ("ifout", "iref"):
        members = [u for u in found if u.collector_net == net]
        boxes = {u.collector_bus for u in members}
        if len(boxes) != 1:
            raise WiringError(f"the {net} units sit on {len(boxes)} collector buses, not one")
        (box,) = boxes
        taps = tuple((u.name, u.collector_bar.center().x) for u in members)
        if net == "ifout":
            # The island is the Metal2 stack on the bus, right of the units, with Via2 up to C_LO.
            right = max(x for _, x in taps)
            islands = [b for b in metal2 if b != box and b.overlaps(box) and b.left > right and _cuts(via2, b)]
            if not islands:
                raise WiringError("no ifout island on the collector bus")
            end = min(b.left for b in islands)
        else:
            risers = [b for b in metal2 if b != box and b.overlaps(box) and b.top > box.top]
            if len(risers) != 1:
                raise WiringError(f"{len(risers)} iref verticals on the replica's collector bus, not one")
            end = risers[0].center().x
        out[net] = Bus(net, box, taps, end)
    return out


# ------------------------------------------------------------------------------
# Resistances
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class UnitOhm:
    """One unit's straps in Ohm; the emitter is the sum of its three parts."""

    emitter: float
    base: float
    collector: float
    strap_vias: float  # the emitter's Via2 part
    strap_spread: float  # the emitter's Metal2 part
    plane: float  # the emitter's Metal3 part


@dataclass(frozen=True)
class Segment:
    """One bus segment between two nodes of the netlist."""

    net: str
    a: str
    b: str
    length_nm: int
    width_nm: int
    ohm: float


@dataclass(frozen=True)
class Wiring:
    """The estimate of one drawn block in one section of the extraction file."""

    section: str
    units: dict[str, UnitOhm]
    nets: dict[str, str]  # unit name -> its collector net
    segments: tuple[Segment, ...]
    bases: dict[str, str]  # unit name -> its base net


def unit_ohm(unit: Unit, sheet: Sheet, vss_pin_top: int) -> UnitOhm:
    strap = unit.strap
    vias = sheet.via_ohm["Via2"] / unit.emitter_cuts
    spread = sheet.metal_ohm_sq["Metal2"] * strap.width() / (12 * strap.height())
    drop = strap.center().y - vss_pin_top
    if drop <= 0:
        raise WiringError(f"the emitter strap of {unit.name} is not above the vss pin")
    plane = sheet.metal_ohm_sq["Metal3"] * drop / unit.bbox.width()
    return UnitOhm(
        emitter=vias + spread + plane,
        base=sheet.via_ohm["Via1"] / unit.base_cuts,
        collector=sheet.via_ohm["Via1"] / unit.collector_cuts,
        strap_vias=vias,
        strap_spread=spread,
        plane=plane,
    )


def tap(net: str, unit: str) -> str:
    """Node of a bus at a unit's via array."""
    return f"{net}__bus_{unit}"


def bus_segments(bus: Bus, sheet: Sheet) -> list[Segment]:
    """Segments between neighbouring nodes along the bus, the end node being the net itself."""
    nodes = sorted([(x, tap(bus.net, name)) for name, x in bus.taps] + [(bus.end_x, bus.net)])
    out = []
    for (x0, a), (x1, b) in zip(nodes, nodes[1:]):
        if x1 <= x0:
            raise WiringError(f"{a} and {b} sit at one place on the {bus.net} bus")
        width = bus.box.height()
        out.append(Segment(bus.net, a, b, x1 - x0, width, sheet.metal_ohm_sq[bus.metal] * (x1 - x0) / width))
    return out


def estimate(ly: db.Layout, sheet: Sheet) -> Wiring:
    """Every unit's strap resistances and every bus segment of the drawn layout, the mixer's or the pair's."""
    if "rfp" in _port_names(ly):
        return estimate_pair(ly, sheet)
    found = units(ly)
    vss_top = _pins(ly, _top(ly), "Metal3")["vss"].top
    segments = [s for bus in buses(ly, found).values() for s in bus_segments(bus, sheet)]
    return Wiring(
        section=sheet.section,
        units={u.name: unit_ohm(u, sheet, vss_top) for u in found},
        nets={u.name: u.collector_net for u in found},
        segments=tuple(segments),
        bases={u.name: "rfin" for u in found},
    )


def _drawn(cell: MixerCell | MixerDiffCell) -> db.Layout:
    if isinstance(cell, MixerDiffCell):
        from pickmixbias.emit import layout_diff

        return layout_diff.draw(cell)
    return drawing.draw(cell)


def for_cell(cell: MixerCell | MixerDiffCell, section: str = "typical", path: Path | None = None) -> Wiring:
    """Draw the cell and estimate its wiring in one section of the extraction file."""
    return estimate(_drawn(cell), read_sheet(section, path))


# ------------------------------------------------------------------------------
# The differential pair
# ------------------------------------------------------------------------------

PAIR_COLLECTORS = ("ifp", "ifn", "iref")
PAIR_BASES = ("rfp", "rfn")
# (collector net, base net) -> the netlist's instance prefix
PAIR_PREFIXES: dict[tuple[str, str], str] = {
    ("ifp", "rfp"): "xqp",
    ("ifn", "rfn"): "xqn",
    ("iref", "rfp"): "xqrp",
    ("iref", "rfn"): "xqrn",
}


def _port_names(ly: db.Layout) -> set[str]:
    top = _top(ly)
    return {name for metal in routing.METAL_LAYER for name in _pins(ly, top, metal)}


@dataclass(frozen=True)
class Lead:
    """A stub from a unit's bar to its track: the Metal2 stub, its Via2 on the track, and the track."""

    stub: db.Box
    cuts: int
    track: db.Box | None  # None for a replica's collector, which sits on the replica bus


@dataclass(frozen=True)
class PairUnit:
    """One npn13G2 of the pair and the wiring drawn onto it."""

    name: str
    collector_net: str
    base_net: str
    bbox: db.Box
    base_bar: db.Box
    collector_bar: db.Box
    strap: db.Box
    emitter_cuts: int  # Via2 on the strap
    base_cuts: int  # Via1 on the base bar
    collector_cuts: int  # Via1 on the collector bar
    base: Lead
    collector: Lead
    band: db.Box  # Metal3 over the straps
    band_cuts: int  # Via3 on the band under the unit's pitch
    plane: db.Box  # Metal4 from the band down to the vss pin
    vss_top: int  # the vss pin's top edge


def _on_net(bar: db.Box, regions: dict[str, dict[str, db.Region]], nets: tuple[str, ...], what: str) -> str:
    """The one net whose drawn Metal1 covers the bar."""
    holding = [net for net in nets if (db.Region(bar) - regions[net]["Metal1"]).is_empty()]
    if len(holding) != 1:
        raise WiringError(f"the {what} is on {', '.join(holding) or 'no port'}, not on one of {', '.join(nets)}")
    return holding[0]


def _under(cuts: list[db.Box], area: db.Box, left: int, right: int) -> int:
    """Cuts inside area whose centre lies between left and right."""
    return sum(1 for cut in _cuts(cuts, area) if left <= cut.center().x < right)


def pair_units(ly: db.Layout) -> list[PairUnit]:
    """Every npn13G2 unit of the pair, named as the netlist names it, each group left to right."""
    top = _top(ly)
    via1, via2, via3 = _shapes(ly, top, VIA1), _shapes(ly, top, VIA2), _shapes(ly, top, VIA3)
    metal2, metal3 = _shapes(ly, top, METAL2), _shapes(ly, top, METAL3)
    vss = _pins(ly, top, "Metal4").get("vss")
    if vss is None:
        raise WiringError(f"no vss pin on Metal4 in {top.name}")
    metal4 = _shapes(ly, top, METAL4)
    shapes, vias = _conductors(ly)
    regions = {net: net_regions(ly, net, shapes, vias) for net in PAIR_COLLECTORS + PAIR_BASES}

    # Terminals of each instance
    drafts = []
    for inst in _npns(ly, top):
        bars = sorted(_shapes(ly, inst.cell, METAL1_PIN, recursive=True), key=lambda b: b.center().y)
        emitters = _shapes(ly, inst.cell, METAL2, recursive=True)
        if len(bars) != 2 or len(emitters) != 1:
            raise WiringError(f"{NPN} at {inst.trans}: not one base bar, one collector bar and one emitter bar")
        base, collector = (b.transformed(inst.trans) for b in bars)
        emitter = emitters[0].transformed(inst.trans)
        where = f"{NPN} at {inst.trans}"

        strap = _holder(metal2, [emitter], f"emitter strap on the {where}")
        emitter_cuts = _cuts(via2, strap)
        base_cuts, collector_cuts = _cuts(via1, base), _cuts(via1, collector)
        for cuts, what in ((emitter_cuts, "Via2 on the emitter strap"), (base_cuts, "Via1 on the base bar"),
                           (collector_cuts, "Via1 on the collector bar")):
            if not cuts:
                raise WiringError(f"no {what} of the {where}")
        band = _holder(metal3, emitter_cuts, f"Metal3 over the emitter strap of the {where}")
        box = inst.bbox()
        column = db.Box(box.left, vss.top, box.right, band.center().y)
        plane = _holder(metal4, [column], f"Metal4 plane from the band over the {where} to the vss pin")
        leads = {}
        for kind, cuts in (("base", base_cuts), ("collector", collector_cuts)):
            stub = _holder(metal2, cuts, f"Metal2 over the {kind} Via1 of the {where}")
            on_track = _cuts(via2, stub)
            track = _holder(metal3, on_track, f"Metal3 track under the {kind} stub of the {where}") if on_track else None
            leads[kind] = Lead(stub, len(on_track), track)
        collector_net = _on_net(collector, regions, PAIR_COLLECTORS, f"collector of the {where}")
        if (collector_net == "iref") != (leads["collector"].track is None):
            raise WiringError(f"the collector of the {where} is on {collector_net} "
                              f"{'with' if leads['collector'].track else 'without'} Via2 onto a track")
        if leads["base"].track is None:
            raise WiringError(f"no Via2 from the base stub of the {where} onto a track")
        drafts.append(dict(
            collector_net=collector_net, base_net=_on_net(base, regions, PAIR_BASES, f"base of the {where}"),
            bbox=box, base_bar=base, collector_bar=collector, strap=strap, emitter_cuts=len(emitter_cuts),
            base_cuts=len(base_cuts), collector_cuts=len(collector_cuts), base=leads["base"],
            collector=leads["collector"], band=band, band_cuts=_under(via3, band, box.left, box.right),
            plane=plane, vss_top=vss.top,
        ))

    # Names as the netlist gives them
    out = []
    for (collector_net, base_net), prefix in PAIR_PREFIXES.items():
        members = [d for d in drafts if (d["collector_net"], d["base_net"]) == (collector_net, base_net)]
        out += [PairUnit(name=f"{prefix}{k}", **d) for k, d in enumerate(members)]
    if len(out) != len(drafts):
        odd = sorted({(d["collector_net"], d["base_net"]) for d in drafts} - set(PAIR_PREFIXES))
        raise WiringError(f"units wired collector and base to {odd}, which the pair has not")
    return out


def pair_buses(ly: db.Layout, found: list[PairUnit]) -> dict[str, Bus]:
    """The rfp, rfn, ifp and ifn tracks (Metal3) and the replicas' iref bus (Metal2), with taps and ends."""
    top = _top(ly)
    metal2, metal3, metal4 = _shapes(ly, top, METAL2), _shapes(ly, top, METAL3), _shapes(ly, top, METAL4)
    via3 = _shapes(ly, top, VIA3)
    pins = _pins(ly, top, "Metal3")
    out: dict[str, Bus] = {}

    # rf tracks, each ending at its pin
    for net in PAIR_BASES:
        members = [u for u in found if u.base_net == net]
        tracks = {u.base.track for u in members}
        if len(tracks) != 1:
            raise WiringError(f"the {net} units sit on {len(tracks)} tracks, not one")
        (track,) = tracks
        if net not in pins or not pins[net].overlaps(track):
            raise WiringError(f"the {net} pin is not on the {net} track")
        taps = tuple((u.name, u.base.stub.center().x) for u in members)
        out[net] = Bus(net, track, taps, pins[net].center().x, "Metal3")

    # if tracks, each ending at the island under its C_LO
    for net in ("ifp", "ifn"):
        members = [u for u in found if u.collector_net == net]
        tracks = {u.collector.track for u in members}
        if len(tracks) != 1:
            raise WiringError(f"the {net} units sit on {len(tracks)} tracks, not one")
        (track,) = tracks
        taps = tuple((u.name, u.collector.stub.center().x) for u in members)
        # The island is the stack up to C_LO: the same box on Metal3 and Metal4, with Via3 between.
        region = net_regions(ly, net)["Metal3"]
        islands = [b for b in metal3 if b in metal4 and _cuts(via3, b) and (db.Region(b) - region).is_empty()]
        if len(islands) != 1:
            raise WiringError(f"{len(islands)} islands on the {net} track, not one")
        (island,) = islands
        xs = [x for _, x in taps]
        end = island.right if island.right <= min(xs) else island.left
        if min(xs) < end < max(xs):
            raise WiringError(f"the {net} island lies among its units")
        out[net] = Bus(net, track, taps, end, "Metal3")

    # Replicas' bus up to its riser
    members = [u for u in found if u.collector_net == "iref"]
    boxes = {u.collector.stub for u in members}
    if len(boxes) != 1:
        raise WiringError(f"the replica units sit on {len(boxes)} collector buses, not one")
    (bus,) = boxes
    risers = [b for b in metal2 if b != bus and b.overlaps(bus) and b.top > bus.top]
    if len(risers) != 1:
        raise WiringError(f"{len(risers)} iref risers on the replicas' bus, not one")
    taps = tuple((u.name, u.collector_bar.center().x) for u in members)
    out["iref"] = Bus("iref", bus, taps, risers[0].center().x)
    return out


def _lead_ohm(bar: db.Box, bar_cuts: int, lead: Lead, sheet: Sheet) -> float:
    """Via1 on the bar, then the stub from the bar's centre to its track's centre and the stub's Via2."""
    ohm = sheet.via_ohm["Via1"] / bar_cuts
    if lead.track is None:
        return ohm
    length = abs(lead.track.center().y - bar.center().y)
    return ohm + sheet.metal_ohm_sq["Metal2"] * length / lead.stub.width() + sheet.via_ohm["Via2"] / lead.cuts


def pair_unit_ohm(unit: PairUnit, sheet: Sheet) -> UnitOhm:
    strap = unit.strap
    vias = sheet.via_ohm["Via2"] / unit.emitter_cuts
    spread = sheet.metal_ohm_sq["Metal2"] * strap.width() / (12 * strap.height())
    drop = unit.band.center().y - unit.vss_top
    if drop <= 0 or not unit.band_cuts:
        raise WiringError(f"no Via3 from the band over {unit.name} down to the Metal4 plane and the vss pin")
    plane = sheet.via_ohm["Via3"] / unit.band_cuts + sheet.metal_ohm_sq["Metal4"] * drop / unit.bbox.width()
    return UnitOhm(
        emitter=vias + spread + plane,
        base=_lead_ohm(unit.base_bar, unit.base_cuts, unit.base, sheet),
        collector=_lead_ohm(unit.collector_bar, unit.collector_cuts, unit.collector, sheet),
        strap_vias=vias,
        strap_spread=spread,
        plane=plane,
    )


def estimate_pair(ly: db.Layout, sheet: Sheet) -> Wiring:
    """Every unit's strap resistances and every bus segment of the drawn pair."""
    found = pair_units(ly)
    segments = [s for bus in pair_buses(ly, found).values() for s in bus_segments(bus, sheet)]
    return Wiring(
        section=sheet.section,
        units={u.name: pair_unit_ohm(u, sheet) for u in found},
        nets={u.name: u.collector_net for u in found},
        segments=tuple(segments),
        bases={u.name: u.base_net for u in found},
    )


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

NPN_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(npn13G2\b.*)$", re.I)


def insert(text: str, wiring: Wiring, cell: str = "mixer") -> str:
    """The netlist text with every unit's terminals moved onto the estimated resistors.

    Device-side nodes are named NET__UNIT, so that benchrun.core_devices still finds the core
    by its collector and base nets.
    """
    lines = text.splitlines()
    try:
        start = next(i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", l, re.I))
        end = next(i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    except StopIteration as exc:
        raise WiringError(f"no .subckt {cell} closed by .ends in the netlist") from exc

    # Unit devices
    seen: list[str] = []
    wires: list[str] = [f"* npn13G2 wiring estimate, {wiring.section} section of the extraction file"]
    for i in range(start + 1, end):
        m = NPN_LINE.match(lines[i])
        if not m:
            continue
        name, c, b, e, s, rest = m.groups()
        if name not in wiring.units:
            raise WiringError(f"{name} is in the netlist but not in the layout")
        drawn = (wiring.nets[name], wiring.bases[name], "vss")
        if (c, b, e) != drawn:
            raise WiringError(f"{name} is wired {c} {b} {e} in the netlist, {' '.join(drawn)} in the layout")
        seen.append(name)
        ohm = wiring.units[name]
        lines[i] = f"{name} {c}__{name} {b}__{name} {e}__{name} {s} {rest}"
        wires += [
            f"rwc_{name} {c}__{name} {tap(c, name)} {ohm.collector:.6g}",
            f"rwb_{name} {b}__{name} {tap(b, name)} {ohm.base:.6g}",
            f"rwe_{name} {e}__{name} {e} {ohm.emitter:.6g}",
        ]
    missing = sorted(set(wiring.units) - set(seen))
    if missing or len(seen) != len(set(seen)):
        raise WiringError(f"netlist and layout differ in their npn13G2 units (missing {missing}, found {seen})")

    # Bus segments
    for net in dict.fromkeys(seg.net for seg in wiring.segments):
        chain = [seg for seg in wiring.segments if seg.net == net]
        wires += [f"rwbus_{net}{k} {seg.a} {seg.b} {seg.ohm:.6g}" for k, seg in enumerate(chain)]
    return "\n".join(lines[:end] + wires + lines[end:]) + "\n"


# ------------------------------------------------------------------------------
# Capacitance of a drawn net
# ------------------------------------------------------------------------------

# Metal -> its types and plane in the extraction file, bottom to top
CAP_KEYS: dict[str, str] = {
    "Metal1":    "allm1 metal1",
    "Metal2":    "allm2 metal2",
    "Metal3":    "allm3 metal3",
    "Metal4":    "allm4 metal4",
    "Metal5":    "allm5 metal5",
    "TopMetal1": "allm6 metal6",
}
# cmim's top plate (MIM) and its vias to TopMetal1 (Vmim), GDS numbers of the kit's sg13g2.lyp.
# MIM lies between Metal5 and TopMetal1 and shields them from each other, as the cap1 plane does
# in the extraction file; its own capacitance is the cap_cmim device's.
MIM = (36, 0)
VMIM = (129, 0)
STACK: tuple[str, ...] = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1")
AF = 1e-18
NM_PER_UM = 1000
# Flood fill across the vias: one pass a via level is enough for the drawn block; the bound only
# stops a fill that would never settle.
FILL_PASSES_MAX = 20


@dataclass(frozen=True)
class CapTable:
    """Parasitic capacitances of one section of the extraction file: aF/um^2, aF/um and um."""

    section: str
    area: dict[str, float]  # to the substrate, per metal
    perimeter: dict[str, float]  # fringe to the substrate, per metal
    sidewall: dict[str, tuple[float, float]]  # (aF/um at 1 um, offset in um): C = value x length / (space + offset)
    overlap: dict[tuple[str, str], float]  # (upper, lower) metal
    halo_um: float  # farthest a sidewall reaches


def _number(word: str, line: str, path: Path) -> float:
    try:
        value = float(word)
    except ValueError as exc:
        raise WiringError(f"{path}: garbled line {line.strip()!r}") from exc
    if not math.isfinite(value):
        raise WiringError(f"{path}: garbled line {line.strip()!r}")
    return value


def read_capacitance(section: str = "typical", path: Path | None = None) -> CapTable:
    """Area, perimeter, sidewall and overlap capacitances of Metal1 to TopMetal1 in one section."""
    path, text = _tech_text(section, path)
    block = _extract_block(text, path)

    # sidehalo sits ahead of every variants line
    halos = [line for line in block if line.split()[:1] == ["sidehalo"]]
    if len(halos) != 1 or len(halos[0].split()) != 2:
        raise WiringError(f"{path}: {len(halos)} sidehalo lines, not one of two words")
    halo = _number(halos[0].split()[1], halos[0], path)

    # Collect the wanted lines
    metal_of = {key: metal for metal, key in CAP_KEYS.items()}
    found: dict[tuple[str, ...], list[tuple[float, ...]]] = {}
    for line in _section(block, SECTIONS[section], path):
        words = line.split("#")[0].split()
        if len(words) < 3 or words[0] not in ("defaultareacap", "defaultperimeter", "defaultsidewall", "defaultoverlap"):
            continue
        first = metal_of.get(" ".join(words[1:3]))
        if first is None:
            continue
        if words[0] == "defaultoverlap":
            second = metal_of.get(" ".join(words[3:5]))
            if second is None:
                continue
            key, values = (words[0], first, second), words[5:]
        else:
            key, values = (words[0], first), words[3:]
        wanted = 2 if words[0] == "defaultsidewall" else 1
        if len(values) != wanted:
            raise WiringError(f"{path}: garbled line {line.strip()!r}")
        numbers = tuple(_number(w, line, path) for w in values)
        if not numbers[0] > 0:
            raise WiringError(f"{path}: no positive capacitance in {line.strip()!r}")
        found.setdefault(key, []).append(numbers)

    # Pick the wanted ones
    def one(*key: str) -> tuple[float, ...]:
        values = found.get(key, [])
        if len(values) != 1:
            raise WiringError(f"{path}: {len(values)} '{' '.join(key)}' lines in the {section} section, not one")
        return values[0]

    metals = list(CAP_KEYS)
    return CapTable(
        section=section,
        area={m: one("defaultareacap", m)[0] for m in metals},
        perimeter={m: one("defaultperimeter", m)[0] for m in metals},
        sidewall={m: one("defaultsidewall", m) for m in metals},
        overlap={(u, l): one("defaultoverlap", u, l)[0] for i, u in enumerate(metals) for l in metals[:i]},
        halo_um=halo,
    )


def _layer_region(ly: db.Layout, layers: list[tuple[int, int]]) -> db.Region:
    region = db.Region()
    top = _top(ly)
    for spec in layers:
        index = ly.find_layer(*spec)
        if index is not None:
            region += db.Region(top.begin_shapes_rec(index))
    return region.merged()


def _conductors(ly: db.Layout) -> tuple[dict[str, db.Region], list[tuple[str, str, db.Region]]]:
    """Every shape of each conductor in the stack, PCells included, and the vias between them."""
    layers = {m: [(routing.METAL_LAYER[m], routing.DRAWING_DT), (routing.METAL_LAYER[m], routing.PIN_DT)]
              for m in CAP_KEYS}
    layers["MIM"] = [MIM]
    shapes = {name: _layer_region(ly, layers[name]) for name in STACK}
    metals = list(CAP_KEYS)
    vias = [(lower, upper, _layer_region(ly, [(routing.VIAS[lower].layer, 0)])) for lower, upper in zip(metals, metals[1:])]
    vias.append(("MIM", "TopMetal1", _layer_region(ly, [VMIM])))
    return shapes, vias


def net_regions(ly: db.Layout, net: str, shapes: dict[str, db.Region] | None = None,
                vias: list[tuple[str, str, db.Region]] | None = None) -> dict[str, db.Region]:
    """The conductors of a net, from the pin that carries its label, followed through the vias."""
    if shapes is None or vias is None:
        shapes, vias = _conductors(ly)
    top = _top(ly)
    seeds = [(metal, box) for metal in CAP_KEYS for name, box in _pins(ly, top, metal).items() if name == net]
    if len(seeds) != 1:
        raise WiringError(f"{len(seeds)} pins labelled {net} in {top.name}, not one")
    metal, box = seeds[0]
    found = {name: db.Region() for name in STACK}
    found[metal] = shapes[metal].interacting(db.Region(box))
    for _ in range(FILL_PASSES_MAX):
        size = sum(r.count() for r in found.values())
        for lower, upper, cuts in vias:
            joined = cuts.interacting(found[lower]) + cuts.interacting(found[upper])
            found[lower] = shapes[lower].interacting(joined + found[lower])
            found[upper] = shapes[upper].interacting(joined + found[upper])
        if sum(r.count() for r in found.values()) == size:
            return found
    raise WiringError(f"the net {net} did not settle in {FILL_PASSES_MAX} passes over the vias")


@dataclass(frozen=True)
class NetCapacitance:
    """A drawn net's capacitance to everything else, in farads, by kind."""

    net: str
    section: str
    area_f: float  # to the substrate
    overlap_f: float  # to other nets' metal above or below
    perimeter_f: float  # fringe to the substrate
    sidewall_f: float  # to other nets' metal beside it

    @property
    def total_f(self) -> float:
        return self.area_f + self.overlap_f + self.perimeter_f + self.sidewall_f


def net_capacitance(ly: db.Layout, net: str, table: CapTable) -> NetCapacitance:
    """Area, overlap, fringe and sidewall capacitance of a drawn net.

    Area is taken to the nearest conductor below and the nearest above, each of any net shielding
    what lies past it; the part of another net gives an overlap term, the part over nothing gives
    the area term. The fringe of every edge goes to the substrate, and sidewalls are taken between
    facing edges within the file's sidehalo.
    """
    shapes, vias = _conductors(ly)
    mine = net_regions(ly, net, shapes, vias)
    others = {name: shapes[name] - mine[name] for name in STACK}
    um2 = float(NM_PER_UM * NM_PER_UM)
    area = overlap = perimeter = sidewall = 0.0
    for metal in CAP_KEYS:
        region = mine[metal]
        if region.is_empty():
            continue
        level = STACK.index(metal)

        # Below, nearest first, then the substrate
        rest = region.dup()
        for lower in reversed(STACK[:level]):
            if lower in CAP_KEYS:
                overlap += (rest & others[lower]).area() / um2 * table.overlap[(metal, lower)]
            rest -= shapes[lower]
        area += rest.area() / um2 * table.area[metal]

        # Above, nearest first
        rest = region.dup()
        for upper in STACK[level + 1 :]:
            if upper in CAP_KEYS:
                overlap += (rest & others[upper]).area() / um2 * table.overlap[(upper, metal)]
            rest -= shapes[upper]

        # Edges
        perimeter += region.perimeter() / NM_PER_UM * table.perimeter[metal]
        value, offset = table.sidewall[metal]
        reach = int(round(table.halo_um * NM_PER_UM))
        for pair in region.separation_check(others[metal], reach, False, db.Metrics.Projection).each():
            sidewall += pair.first.length() / NM_PER_UM * value / (pair.distance() / NM_PER_UM + offset)
    return NetCapacitance(net, table.section, area * AF, overlap * AF, perimeter * AF, sidewall * AF)


def if_node_capacitance(cell: MixerCell | MixerDiffCell, section: str = "typical", path: Path | None = None,
                        net: str | None = None) -> NetCapacitance:
    """Draw the cell and estimate the wiring capacitance at an IF node in one section of the extraction file.

    The mixer's node is ifout; the pair's must be named, ifp or ifn.
    """
    nodes = ("ifp", "ifn") if isinstance(cell, MixerDiffCell) else ("ifout",)
    net = nodes[0] if net is None and len(nodes) == 1 else net
    if net not in nodes:
        raise WiringError(f"{cell.name}'s IF node is one of {', '.join(nodes)}, not {net}")
    return net_capacitance(_drawn(cell), net, read_capacitance(section, path))


# ------------------------------------------------------------------------------
# Capacitance at a net of an extracted netlist
# ------------------------------------------------------------------------------

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_value(word: str) -> float:
    """A SPICE number such as 3.94813e-16, 20f or 1.2meg."""
    m = SPICE_NUMBER.match(word)
    if not m:
        raise WiringError(f"not a SPICE number: {word!r}")
    return float(m.group(1)) * SPICE_SCALE.get((m.group(2) or "").lower(), 1.0)


def on_net(node: str, net: str) -> bool:
    """An extracted node belongs to its net: 'ifout__label1xt9' is a piece of ifout."""
    node = node.lower()
    return node == net or node.startswith(f"{net}__")


def subckt_lines(text: str, cell: str) -> list[str]:
    """The lines inside .subckt cell ... .ends, continuations joined and comments dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    try:
        start = next(i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", l, re.I))
        end = next(i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    except StopIteration as exc:
        raise WiringError(f"no .subckt {cell} closed by .ends in the netlist") from exc
    return lines[start + 1 : end]


def netlist_capacitance(text: str, net: str, cell: str = "mixer", exclude: tuple[str, ...] = ()) -> float:
    """Sum of the capacitors of a subcircuit with one end on the net and the other off it, in farads;
    those whose other end is on a net of `exclude` are left out."""
    total = 0.0
    for line in subckt_lines(text, cell):
        if not line[0] in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise WiringError(f"capacitor line not understood: {line!r}")
        value = spice_value(words[3])
        if not value >= 0:
            raise WiringError(f"negative capacitor: {line!r}")
        ends = (words[1], words[2])
        if on_net(ends[0], net) != on_net(ends[1], net):
            other = ends[1] if on_net(ends[0], net) else ends[0]
            if not any(on_net(other, name) for name in exclude):
                total += value
    return total


# ------------------------------------------------------------------------------
# Resistance of a net in an extracted netlist
# ------------------------------------------------------------------------------


def net_resistors(lines: list[str], net: str) -> list[tuple[str, str, float]]:
    """Every resistor with both ends on the net, as (node, node, Ohm), node names in lower case."""
    found = []
    for line in lines:
        if line[0] not in "rR":
            continue
        words = line.split()
        if len(words) < 4:
            raise WiringError(f"resistor line not understood: {line!r}")
        a, b, value = words[1].lower(), words[2].lower(), spice_value(words[3])
        if not (on_net(a, net) and on_net(b, net)):
            continue
        if not value > 0:
            raise WiringError(f"resistor of no positive value: {line!r}")
        found.append((a, b, value))
    return found


def netlist_resistance(text: str, net: str, node: str, cell: str = "mixer") -> float:
    """Resistance of a net's extracted wiring from its port (the node named as the net) to another of its nodes, in Ohm."""
    net, node = net.lower(), node.lower()
    if not on_net(node, net):
        raise WiringError(f"{node} is not a node of {net}")
    resistors = net_resistors(subckt_lines(text, cell), net)
    if node == net:
        return 0.0

    # The port's part of the net
    links: dict[str, set[str]] = {}
    for a, b, _ in resistors:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    if net not in links:
        raise WiringError(f"no resistor of .subckt {cell} ends at the port {net}")
    reached, frontier = {net}, [net]
    while frontier:
        for other in links[frontier.pop()] - reached:
            reached.add(other)
            frontier.append(other)
    if node not in reached:
        raise WiringError(f"{node} is not joined to the port {net} by the net's resistors in .subckt {cell}")

    # Nodal solve with the port grounded and 1 A into the node
    order = sorted(reached - {net})
    index = {name: i for i, name in enumerate(order)}
    g = np.zeros((len(order), len(order)))
    for a, b, ohm in resistors:
        if a not in reached or a == b:
            continue
        for one, other in ((a, b), (b, a)):
            if one in index:
                g[index[one], index[one]] += 1 / ohm
                if other in index:
                    g[index[one], index[other]] -= 1 / ohm
    current = np.zeros(len(order))
    current[index[node]] = 1.0
    return float(np.linalg.solve(g, current)[index[node]])


def load_end(text: str, load: str, cell: str, kind: str = "rppd") -> str:
    """The first node of the one `kind` instance whose second node is on the net `load` (R_IF's vdd end for ifp)."""
    ends = []
    for line in subckt_lines(text, cell):
        words = line.split()
        at = [i for i, word in enumerate(words) if word.lower() == kind.lower()]
        if line[0] not in "xX" or not at:
            continue
        if at[0] < 3:
            raise WiringError(f"{kind} line not understood: {line!r}")
        if on_net(words[2], load):
            ends.append(words[1].lower())
    if len(ends) != 1:
        raise WiringError(f"{len(ends)} {kind} instances of .subckt {cell} end on {load}, not one")
    return ends[0]


def supply_to_loads(text: str, cell: str, supply: str = "vdd", loads: tuple[str, ...] = ("ifp", "ifn"),
                    kind: str = "rppd") -> dict[str, float]:
    """Resistance of the supply's extracted wiring from its port to the supply end of each load, in Ohm."""
    return {load: netlist_resistance(text, supply, load_end(text, load, cell, kind), cell) for load in loads}
