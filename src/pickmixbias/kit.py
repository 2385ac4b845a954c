# ------------------------------------------------------------------------------
# kit.py
# Values read from the IHP SG13G2 kit
# ------------------------------------------------------------------------------
"""Values read from the IHP SG13G2 kit under $PDK_ROOT, never retyped.

Sources (all under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models):
- sg13g2_hbt_mod.lib: the npn13G2 card's valid range (comment block) and every term of its VBIC model;
  cornerHBT.lib: the vbic_* factors of each HBT corner.
- cornerRES.lib: rsh_rppd at each RES corner; resistors_mod.lib: the rppd subcircuit's geometry terms.
- cornerCAP.lib: cap_carea at each CAP corner; capacitors_mod.lib: the cmim_core perimeter term.

One figure is not in the model files: the rppd current rating, from the
SG13G2 Process Specification, section 2.8 Rppd (IMRPPD, 1.2 mA/um, 11 years at 105 C).
"""

from __future__ import annotations

import ast
import math
import operator
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
CORNERS = ("typ", "bcs", "wcs")

# SG13G2 Process Specification, section 2.8 Rppd: max. current density IMRPPD.
RPPD_CURRENT_A_PER_M = 1.2e-3 / 1e-6
# SG13G2 Layout Rules, Rppd.a: min. GatPoly width.
RPPD_MIN_W_M = 0.50e-6
# SG13G2 Layout Rules, Rppd.e: min. SalBlock length (the body's length).
RPPD_MIN_L_M = 0.50e-6
# SG13G2 Layout Rules, MIM.a: min. MIM width; MIM.g: max. MIM area per device.
CMIM_MIN_W_M = 1.14e-6
CMIM_MAX_AREA_M2 = 5625.0e-12


class KitError(RuntimeError):
    """The kit is missing, or a file of it does not say what is expected."""


def kit_root(kit: str = KIT_NAME) -> Path:
    """The kit's folder under $PDK_ROOT; raises KitError when absent."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit!r} not found under PDK_ROOT={pdk_root}")
    return root


def models_dir(kit: str = KIT_NAME) -> Path:
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def _read(path: Path) -> str:
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path.read_text(errors="replace")


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.Pow: operator.pow}


def _arith(expr: str, names: dict[str, float] | None = None) -> float:
    """Evaluate a SPICE arithmetic expression such as '0.9*1.5E-15' or '7.13E+00*(4/Nx)**1*vbic_re'."""
    names = {k.lower(): v for k, v in (names or {}).items()}
    try:
        node = ast.parse(expr.strip(), mode="eval").body
    except SyntaxError as exc:
        raise KitError(f"not an arithmetic expression: {expr!r}") from exc

    def ev(n: ast.AST) -> float:
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.Name) and n.id.lower() in names:
            return float(names[n.id.lower()])
        if isinstance(n, ast.BinOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.left), ev(n.right))
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.USub, ast.UAdd)):
            value = ev(n.operand)
            return -value if isinstance(n.op, ast.USub) else value
        raise KitError(f"not an arithmetic expression of known names: {expr!r}")

    return ev(node)


def _lib_section(text: str, name: str) -> str:
    m = re.search(rf"^\.LIB\s+{re.escape(name)}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"section .LIB {name} not found")
    return m.group(1)


def _param(section: str, name: str) -> float:
    m = re.search(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)", section, re.M | re.I)
    if not m:
        raise KitError(f"parameter {name} not found")
    return _arith(m.group(1))


def _check_corner(corner: str) -> None:
    if corner not in CORNERS:
        raise KitError(f"corner {corner!r} is not one of the kit's {CORNERS}")


@dataclass(frozen=True)
class HbtRange:
    """The npn13G2 card's stated valid range."""

    nx_min: int
    nx_max: int
    ic_max_a_per_nx: float
    vbe_min_v: float
    vbe_max_v: float
    vce_min_v: float
    vce_max_v: float


@lru_cache(maxsize=None)
def hbt_range(kit: str = KIT_NAME) -> HbtRange:
    """Parse the valid-range comment of the npn13G2 card."""
    text = _read(models_dir(kit) / "sg13g2_hbt_mod.lib")
    m_rng = re.search(
        r"ic:\s*<\(\s*([\d.eE+-]+)\s*\*\s*Nx\)\s*A\s+vbe\s*:\s*\(([\d.]+)\s*-\s*([\d.]+)\)\s*V\s+"
        r"vce\s*:\s*\(([\d.]+)\s*-\s*([\d.]+)\)\s*V",
        text,
    )
    m_nx = re.search(r"Valid numbers:\s*NX\s*=\s*(\d+)\s*-\s*(\d+)", text, re.I)
    if not m_rng or not m_nx:
        raise KitError("npn13G2 valid-range comment not found in sg13g2_hbt_mod.lib")
    return HbtRange(
        nx_min=int(m_nx.group(1)),
        nx_max=int(m_nx.group(2)),
        ic_max_a_per_nx=float(m_rng.group(1)),
        vbe_min_v=float(m_rng.group(2)),
        vbe_max_v=float(m_rng.group(3)),
        vce_min_v=float(m_rng.group(4)),
        vce_max_v=float(m_rng.group(5)),
    )


CARD_NAMES_FIXED = {"sw_nqs": 0.0}


@lru_cache(maxsize=None)
def hbt_card(nx: int, corner: str = "typ", temp_c: float = 27.0, selft: int = 1, kit: str = KIT_NAME) -> dict[str, float]:
    """Every parameter of the npn13G2 card's VBIC model for one device of emitter multiplier nx,
    evaluated with the corner's vbic_* factors, as the card writes them (e.g. is = 4.81E-17*(Nx*0.25)*vbic_is)."""
    _check_corner(corner)
    section = _lib_section(_read(models_dir(kit) / "cornerHBT.lib"), f"hbt_{corner}")
    names = {m.group(1): _arith(m.group(2)) for m in re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", section, re.M | re.I)}
    names.update(CARD_NAMES_FIXED, nx=float(nx), temper=float(temp_c), selft=float(selft))
    card = _read(models_dir(kit) / "sg13g2_hbt_mod.lib")
    m = re.search(r"^\.model\s+npn13G2_NX_vbic\s+npn\s*$(.*?)^\s*$", card, re.M | re.S | re.I)
    if not m:
        raise KitError("model npn13G2_NX_vbic not found in sg13g2_hbt_mod.lib")
    values: dict[str, float] = {}
    for line in filter(str.strip, m.group(1).splitlines()):
        item = re.fullmatch(r"\+\s*(\w+)\s*=\s*'?([^']+?)'?\s*", line.strip())
        if not item:
            raise KitError(f"npn13G2 card line not understood: {line.strip()!r}")
        values[item.group(1).lower()] = _arith(item.group(2), names)
    for needed in ("is", "nf", "ikf", "re", "rbx", "rbi", "cje", "cjc", "tf", "rth"):
        if needed not in values:
            raise KitError(f"npn13G2 card has no {needed}")
    return values


@dataclass(frozen=True)
class RppdTerms:
    """Terms of the kit's rppd (b = 0): R = rsh * l / (w + xw_m) + 2 * rzspec / w.

    The width offset is counted twice in the kit: the subcircuit passes W = w + 0.006 um, and the
    r3_cmc card res_rppd adds its own xw = 0.006 um. xw_m is their sum.
    """

    rsh_ohm_sq: float
    xw_m: float
    rzspec_ohm_m: float


@lru_cache(maxsize=None)
def rppd_terms(corner: str = "typ", kit: str = KIT_NAME) -> RppdTerms:
    _check_corner(corner)
    rsh = _param(_lib_section(_read(models_dir(kit) / "cornerRES.lib"), f"res_{corner}"), "rsh_rppd")
    sub = _read(models_dir(kit) / "resistors_mod.lib")
    m_sub = re.search(r"^\.subckt rppd\b(.*?)^\.ends", sub, re.M | re.S)
    if not m_sub:
        raise KitError("subcircuit rppd not found in resistors_mod.lib")
    body = m_sub.group(1)
    m_w = re.search(r"weff\s*=\s*w\s*\+\s*([\d.eE+-]+)", body)
    m_rz = re.search(r"rzspec\s*=\s*([\d.eE+-]+)", body)
    if not m_w or not m_rz:
        raise KitError("rppd weff or rzspec not found in resistors_mod.lib")

    # The card's own width offset, in um
    m_card = re.search(r"^\.model\s+res_rppd\s+r3_cmc\b(.*?)(?=^\s*$|^\.)", body, re.M | re.S)
    m_xw = re.search(r"^\+\s*xw\s*=\s*([\d.eE+-]+)", m_card.group(1), re.M) if m_card else None
    if not m_xw:
        raise KitError("rppd card res_rppd or its xw not found in resistors_mod.lib")
    return RppdTerms(rsh_ohm_sq=rsh, xw_m=float(m_w.group(1)) + float(m_xw.group(1)) * 1e-6,
                     rzspec_ohm_m=float(m_rz.group(1)))


@dataclass(frozen=True)
class CmimTerms:
    """cmim_core: C = carea * A/um^2 + cjsw * P/um (the model's units)."""

    carea_f_per_um2: float
    cjsw_f_per_um: float


@lru_cache(maxsize=None)
def cmim_terms(corner: str = "typ", kit: str = KIT_NAME) -> CmimTerms:
    _check_corner(corner)
    carea = _param(_lib_section(_read(models_dir(kit) / "cornerCAP.lib"), f"cap_{corner}"), "cap_carea")
    mod = _read(models_dir(kit) / "capacitors_mod.lib")
    m = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", mod, re.I)
    if not m:
        raise KitError("model cmim_core not found in capacitors_mod.lib")
    m_sw = re.search(r"CJSW\s*=\s*([\d.eE+-]+)", m.group(1), re.I)
    if not m_sw:
        raise KitError("cmim_core CJSW not found")
    return CmimTerms(carea_f_per_um2=carea, cjsw_f_per_um=float(m_sw.group(1)))


@dataclass(frozen=True)
class JunctionTerms:
    """A graded depletion capacitance of the npn13G2 card: CJ (1 - V/VJ)^-M, linear above FC VJ."""

    cj_f: float
    vj_v: float
    m: float
    fc: float

    def __post_init__(self) -> None:
        if not (self.cj_f >= 0 and self.vj_v > 0 and 0 <= self.m < 1 and 0 <= self.fc < 1):
            raise KitError(f"npn13G2 junction out of range: CJ {self.cj_f} F, VJ {self.vj_v} V, M {self.m}, FC {self.fc}")


def _card_values(nx: int, corner: str, names: tuple[str, ...], kit: str) -> list[float]:
    card = hbt_card(nx, corner, kit=kit)
    missing = [name for name in names if name not in card]
    if missing:
        raise KitError(f"npn13G2 card has no {', '.join(missing)}")
    return [card[name] for name in names]


def collector_substrate(nx: int, corner: str = "typ", kit: str = KIT_NAME) -> JunctionTerms:
    """The card's collector-substrate junction of one device: cjcp graded by ps and ms."""
    cj, vj, m, fc = _card_values(nx, corner, ("cjcp", "ps", "ms", "fc"), kit)
    return JunctionTerms(cj, vj, m, fc)


def collector_base(nx: int, corner: str = "typ", kit: str = KIT_NAME) -> tuple[JunctionTerms, float]:
    """The card's collector-base capacitance of one device: the intrinsic and extrinsic junctions
    (cjc and cjep, both graded by pc and mc) and the fixed overlap cbco, in farads."""
    cjc, cjep, vj, m, fc, overlap = _card_values(nx, corner, ("cjc", "cjep", "pc", "mc", "fc", "cbco"), kit)
    if overlap < 0:
        raise KitError(f"npn13G2 cbco is negative: {overlap} F")
    return JunctionTerms(cjc + cjep, vj, m, fc), overlap


@dataclass(frozen=True)
class EpiTerms:
    """The card's collector of one device at a temperature: the extrinsic RCX and the epi (Kull's
    RCI, GAMM, VO and HRCF), each moved from TNOM by VBIC's own temperature law."""

    rcx_ohm: float
    rci_ohm: float
    gamm: float
    vo_v: float
    hrcf: float


def hbt_epi(nx: int, corner: str, temp_c: float, kit: str = KIT_NAME) -> EpiTerms:
    """RCX and RCI scale as (T/TNOM)^XRC, VO as (T/TNOM)^XVO, and GAMM as (T/TNOM)^XIS
    exp(-EA (1 - T/TNOM) / V_T), with T the device's own temperature (temp_c)."""
    card = hbt_card(nx, corner, temp_c, kit=kit)
    missing = [name for name in ("rcx", "rci", "gamm", "vo", "hrcf", "tnom", "xrc", "xvo", "xis", "ea") if name not in card]
    if missing:
        raise KitError(f"npn13G2 card has no {', '.join(missing)}")
    t = temp_c + 273.15
    ratio = t / (card["tnom"] + 273.15)
    vt = 1.380649e-23 * t / 1.602176634e-19
    return EpiTerms(
        rcx_ohm=card["rcx"] * ratio ** card["xrc"],
        rci_ohm=card["rci"] * ratio ** card["xrc"],
        gamm=card["gamm"] * ratio ** card["xis"] * math.exp(-card["ea"] * (1.0 - ratio) / vt),
        vo_v=card["vo"] * ratio ** card["xvo"],
        hrcf=card["hrcf"],
    )
