# ------------------------------------------------------------------------------
# cell.py
# Typed description of the mixer block
# ------------------------------------------------------------------------------
"""Typed description of the mixer block: devices with SI units in field names.

Each dataclass is frozen and checks its ranges on creation; a value past a
limit raises CellError with the limit and its source. Values at a RES or CAP
corner come from the kit's model files through pickmixbias.kit.

Block (the bias loop of docs/sizing.md, section 3):

    vdd ──┬───────────┬──────────────┬──────────────┐
          │ iref      M2 (diode) ── M3 (pmos)     R_IF (rppd)
          │  │          │   nd       │              ├──── ifout
          │  ├─ R_Z ─ C_INT   M1 ── vbias ── M4   C_LO (cmim) to vss
          │  │ (nint)   gate nint    │
          │ Q_rep ─ base on rfin     R_B (rppd) ── rfin = base of Q_mix and Q_rep
    vss ──┴── emitters, ptap substrate ties
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from pickmixbias import kit


class CellError(ValueError):
    """A cell description outside its valid range."""


def _positive(name: str, value: float) -> None:
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise CellError(f"{name} must be a positive number, got {value!r}")


@dataclass(frozen=True)
class Hbt:
    """A group of unit npn13G2 devices in parallel."""

    nx: int  # emitter multiplier of one unit device (the card's Nx)
    units: int  # unit devices in parallel

    def __post_init__(self) -> None:
        rng = kit.hbt_range()
        if not isinstance(self.nx, int) or isinstance(self.nx, bool):
            raise CellError(f"npn13G2 nx must be a whole number, got {self.nx!r}")
        if not rng.nx_min <= self.nx <= rng.nx_max:
            raise CellError(f"npn13G2 nx = {self.nx} is outside the card's valid range {rng.nx_min} to {rng.nx_max}")
        if not isinstance(self.units, int) or isinstance(self.units, bool) or self.units < 1:
            raise CellError(f"unit count must be a whole number >= 1, got {self.units!r}")

    @property
    def nx_total(self) -> int:
        return self.nx * self.units

    @property
    def ic_rated_a(self) -> float:
        """The card's valid-range collector current, 0.003 A x Nx, summed over the units."""
        return kit.hbt_range().ic_max_a_per_nx * self.nx_total


@dataclass(frozen=True)
class Mos:
    """sg13_lv_nmos or sg13_lv_pmos: one transistor of the bias loop."""

    channel: str  # "n" or "p"
    w_m: float  # total width
    l_m: float
    fingers: int

    L_MIN_M = 0.13e-6  # SG13G2 Layout Rules, Gat.a: min. GatPoly width (the lv gate length)
    W_FINGER_MIN_M = 0.15e-6  # sg13_lv_nmos and sg13_lv_pmos subcircuits: wmin

    def __post_init__(self) -> None:
        if self.channel not in ("n", "p"):
            raise CellError(f"mos channel must be 'n' or 'p', got {self.channel!r}")
        _positive("mos w_m", self.w_m)
        _positive("mos l_m", self.l_m)
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 1:
            raise CellError(f"mos fingers must be a whole number >= 1, got {self.fingers!r}")
        if self.l_m < self.L_MIN_M * (1 - 1e-9):
            raise CellError(f"mos l = {self.l_m * 1e6:.3f} um is under the kit minimum 0.13 um")
        if self.w_m / self.fingers < self.W_FINGER_MIN_M * (1 - 1e-9):
            raise CellError(f"mos finger width {self.w_m / self.fingers * 1e6:.3f} um is under the kit minimum 0.15 um")

    @property
    def model(self) -> str:
        return "sg13_lv_nmos" if self.channel == "n" else "sg13_lv_pmos"


@dataclass(frozen=True)
class Rppd:
    """An rppd resistor (b = 0, one straight body) and the DC current it must carry."""

    w_m: float
    l_m: float
    i_design_a: float = 0.0  # largest DC current the design puts through it

    def __post_init__(self) -> None:
        _positive("rppd w_m", self.w_m)
        _positive("rppd l_m", self.l_m)
        if self.w_m < kit.RPPD_MIN_W_M * (1 - 1e-9):
            raise CellError(f"rppd w = {self.w_m * 1e6:.3f} um is under the kit minimum 0.5 um (Rppd.a)")
        if self.l_m < kit.RPPD_MIN_L_M * (1 - 1e-9):
            raise CellError(f"rppd l = {self.l_m * 1e6:.3f} um is under the kit minimum 0.5 um (Rppd.e)")
        if not isinstance(self.i_design_a, (int, float)) or self.i_design_a < 0 or not math.isfinite(self.i_design_a):
            raise CellError(f"rppd i_design_a must be >= 0, got {self.i_design_a!r}")
        if self.i_design_a > self.i_rated_a:
            raise CellError(
                f"rppd w = {self.w_m * 1e6:.3f} um carries {self.i_design_a * 1e3:.3f} mA, over its rating "
                f"{self.i_rated_a * 1e3:.3f} mA (1.2 mA/um, SG13G2 Process Specification, section 2.8)"
            )

    @property
    def i_rated_a(self) -> float:
        return kit.RPPD_CURRENT_A_PER_M * self.w_m

    def r_ohm(self, corner: str = "typ") -> float:
        """Resistance at a RES corner, by the rppd subcircuit's own formula (b = 0)."""
        t = kit.rppd_terms(corner)
        weff = self.w_m + t.xw_m
        return t.rsh_ohm_sq * self.l_m / weff + 2.0 * t.rzspec_ohm_m / self.w_m


@dataclass(frozen=True)
class CapCmim:
    """A cap_cmim MIM capacitor."""

    w_m: float
    l_m: float

    def __post_init__(self) -> None:
        _positive("cmim w_m", self.w_m)
        _positive("cmim l_m", self.l_m)
        if min(self.w_m, self.l_m) < kit.CMIM_MIN_W_M * (1 - 1e-9):
            raise CellError(f"cmim side {min(self.w_m, self.l_m) * 1e6:.3f} um is under the kit minimum 1.14 um (MIM.a)")
        if self.w_m * self.l_m > kit.CMIM_MAX_AREA_M2 * (1 + 1e-9):
            raise CellError(f"cmim area {self.w_m * self.l_m * 1e12:.1f} um^2 is over the kit maximum 5625 um^2 (MIM.g)")

    def c_farad(self, corner: str = "typ") -> float:
        """Capacitance at a CAP corner: area and perimeter terms of cmim_core."""
        t = kit.cmim_terms(corner)
        w_um, l_um = self.w_m * 1e6, self.l_m * 1e6
        return t.carea_f_per_um2 * w_um * l_um + t.cjsw_f_per_um * 2.0 * (w_um + l_um)


@dataclass(frozen=True)
class BiasLoop:
    """The replica bias loop.

    Q_rep's base is rfin, the LO-driven node itself, so it carries the LO-on current of a
    unit of the core. Its collector is the integrating node nint (the iref port): iref flows
    in, Q_rep's collector current flows out, and R_Z in series with C_INT holds the
    difference. M1 (gate nint) and the mirror M2/M3 push vbias up, M4 (gate nd) pulls it
    down, and R_B feeds vbias to rfin. The loop settles where Q_rep's LO-on average current
    equals iref, so the core carries iref times the mirror ratio.
    """

    replica: Hbt  # Q_rep, base on rfin
    r_z: Rppd  # the integrator's zero
    c_int: CapCmim  # the integrator, one of c_int_count in parallel
    c_int_count: int
    m_in: Mos  # M1, gate nint, drain nd
    m_diode: Mos  # M2, pmos diode at nd
    m_up: Mos  # M3, pmos, nd to vbias
    m_down: Mos  # M4, nmos, gate nd, pulls vbias down
    r_b: Rppd  # vbias to rfin
    i_dc_a: float  # the core's LO-on DC current the loop holds
    iref_a: float  # the one bias current fed into iref, at every corner, temperature and sample
    iref_law: str = "constant"  # iref over temperature

    REPLICA_BASE = "rfin"  # the LO-driven node
    IREF_MAX_A = 1e-3  # a bias reference above 1 mA is a wiring mistake, not a design
    IREF_LAWS = ("constant",)
    RATIO_TOLERANCE = 1e-3  # iref x mirror ratio against i_dc_a, rounding of the design file

    def __post_init__(self) -> None:
        for name, mos, channel in (("m_in", self.m_in, "n"), ("m_diode", self.m_diode, "p"),
                                   ("m_up", self.m_up, "p"), ("m_down", self.m_down, "n")):
            if mos.channel != channel:
                raise CellError(f"{name} must be {channel}-channel, got {mos.channel!r}")
        if not isinstance(self.c_int_count, int) or isinstance(self.c_int_count, bool) or self.c_int_count < 1:
            raise CellError(f"c_int_count must be a whole number >= 1, got {self.c_int_count!r}")
        for name in ("iref_a", "i_dc_a"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise CellError(f"{name} must be a number, got {value!r}")
            if value <= 0:
                raise CellError(f"{name} must be positive, got {value!r} A")
        if self.iref_a > self.IREF_MAX_A:
            raise CellError(f"iref = {self.iref_a} A is over {self.IREF_MAX_A} A")
        if self.iref_law not in self.IREF_LAWS:
            raise CellError(f"iref law {self.iref_law!r} is not one of {self.IREF_LAWS}")

    def c_int_farad(self, corner: str = "typ") -> float:
        return self.c_int_count * self.c_int.c_farad(corner)


@dataclass(frozen=True)
class Operating:
    """The sizing's operating point at its worst corners (checked against the card's range, R5)."""

    a_l_v: float  # LO amplitude at the base, V peak
    v_b_v: float  # DC base voltage, the highest over the corners
    i_pk_a: float  # peak collector current over the LO cycle, the highest over the corners
    i_dc_a: float  # collector DC current with the LO on, the highest over the corners

    def __post_init__(self) -> None:
        for name in ("a_l_v", "v_b_v", "i_pk_a", "i_dc_a"):
            _positive(name, getattr(self, name))


@dataclass(frozen=True)
class MixerCell:
    """The whole block: mixer core, replica bias loop, IF load, LO bypass."""

    core: Hbt
    loop: BiasLoop
    r_if: Rppd
    c_lo: CapCmim
    operating: Operating
    name: str = "mixer"
    notes: dict[str, str] = field(default_factory=dict, compare=False)

    def __post_init__(self) -> None:
        rng = kit.hbt_range()
        if self.loop.replica.nx != self.core.nx:
            raise CellError(
                f"core and replica must share one unit device: core nx = {self.core.nx}, replica nx = {self.loop.replica.nx}"
            )
        drawn = self.loop.iref_a * self.mirror_ratio
        if abs(drawn / self.loop.i_dc_a - 1) > self.loop.RATIO_TOLERANCE:
            raise CellError(
                f"iref x mirror ratio = {drawn * 1e3:.4f} mA, not the loop's DC current {self.loop.i_dc_a * 1e3:.4f} mA"
            )
        op = self.operating
        if op.i_pk_a > self.core.ic_rated_a:
            raise CellError(
                f"peak collector current {op.i_pk_a * 1e3:.2f} mA is over the card's 3 mA x Nx = "
                f"{self.core.ic_rated_a * 1e3:.2f} mA (Nx = {self.core.nx_total})"
            )
        vbe_peak = op.v_b_v + op.a_l_v
        if not rng.vbe_min_v - 1e-9 <= vbe_peak <= rng.vbe_max_v + 1e-9:
            raise CellError(
                f"peak V_be' = V_b + A_L = {vbe_peak:.3f} V is outside the card's {rng.vbe_min_v} to {rng.vbe_max_v} V"
            )
        if op.i_dc_a > self.r_if.i_rated_a:
            raise CellError(f"R_IF carries {op.i_dc_a * 1e3:.3f} mA, over its rating {self.r_if.i_rated_a * 1e3:.3f} mA")

    @property
    def mirror_ratio(self) -> float:
        """Nx of the core over Nx of the replica."""
        return self.core.nx_total / self.loop.replica.nx_total

    @property
    def vbe_peak_v(self) -> float:
        return self.operating.v_b_v + self.operating.a_l_v

    def figures(self, corner: str = "typ") -> dict[str, float]:
        """Derived figures that travel with the cell, in SI units."""
        return {
            "core_nx": float(self.core.nx_total),
            "replica_nx": float(self.loop.replica.nx_total),
            "mirror_ratio": self.mirror_ratio,
            "iref_a": self.loop.iref_a,
            "i_dc_a": self.loop.i_dc_a,
            "core_ic_rated_a": self.core.ic_rated_a,
            "vbe_peak_v": self.vbe_peak_v,
            "r_b_ohm": self.loop.r_b.r_ohm(corner),
            "r_z_ohm": self.loop.r_z.r_ohm(corner),
            "c_int_farad": self.loop.c_int_farad(corner),
            "r_if_ohm": self.r_if.r_ohm(corner),
            "r_if_rated_a": self.r_if.i_rated_a,
            "c_lo_farad": self.c_lo.c_farad(corner),
        }


@dataclass(frozen=True)
class MixerDiffCell:
    """The differential pair: two halves of the mixer's core sharing one bias loop (architecture, section 13.1).

        vdd ─┬──────────── R_IF_p ── ifp = collectors of half p      R_IF_n ── ifn = collectors of half n
             │ iref           C_LO_p to vss                            C_LO_n to vss
             ├─ R_Z ─ C_INT
             │ Q_rep_p (base rfp) ‖ Q_rep_n (base rfn): collectors on the integrating node (iref)
             └─ M1 to M4 ── vbias ──┬── R_B_p ── rfp = bases of half p and Q_rep_p
                                    └── R_B_n ── rfn = bases of half n and Q_rep_n

    The loop's replica is `loop.replica` on each base, so at balance each replica unit carries half
    of iref, each half carries its units times that, and `loop.i_dc_a` is both halves' LO-on DC
    current. R_IF, C_LO and R_B are one a half, each of the sizes given. The halves are given apart,
    so that a design with unequal halves (the planted fault of one half's emitter multiplier halved)
    is still a cell.
    """

    half_p: Hbt
    half_n: Hbt
    loop: BiasLoop  # replica: the unit on each base; r_b: each base's; i_dc_a: both halves
    r_if: Rppd  # each half's IF load
    c_lo: CapCmim  # each half's LO bypass
    operating: Operating  # one half's, at A_L on its base
    name: str = "mixer_diff"
    notes: dict[str, str] = field(default_factory=dict, compare=False)

    SIDES = ("p", "n")
    REPLICA_SIDES = 2  # a replica on each base

    def __post_init__(self) -> None:
        for side in self.SIDES:
            half = self.half(side)
            if half.nx != self.loop.replica.nx:
                raise CellError(f"half {side} and the replica must share one unit device: "
                                f"half nx = {half.nx}, replica nx = {self.loop.replica.nx}")
        drawn = self.loop.iref_a * self.mirror_ratio
        if abs(drawn / self.loop.i_dc_a - 1) > self.loop.RATIO_TOLERANCE:
            raise CellError(
                f"iref x mirror ratio = {drawn * 1e3:.4f} mA, not the loop's DC current {self.loop.i_dc_a * 1e3:.4f} mA"
            )
        for side in self.SIDES:
            self.half_cell(side)  # each half is the mixer's core: its ratings and the card's range hold

    def half(self, side: str) -> Hbt:
        if side not in self.SIDES:
            raise CellError(f"a half is 'p' or 'n', got {side!r}")
        return self.half_p if side == "p" else self.half_n

    @property
    def mirror_ratio(self) -> float:
        """Nx of both halves over Nx of both replica units."""
        return (self.half_p.nx_total + self.half_n.nx_total) / (self.REPLICA_SIDES * self.loop.replica.nx_total)

    def half_cell(self, side: str = "p") -> MixerCell:
        """One half as the mixer: its core, the replica on its base fed half of iref, its R_IF, C_LO and R_B.

        The model, the sizing and the benches' start take the pair as this half circuit, driven with
        half of the differential RF amplitude.
        """
        core = self.half(side)
        iref_a = self.loop.iref_a / self.REPLICA_SIDES
        loop = BiasLoop(
            replica=self.loop.replica, r_z=self.loop.r_z, c_int=self.loop.c_int, c_int_count=self.loop.c_int_count,
            m_in=self.loop.m_in, m_diode=self.loop.m_diode, m_up=self.loop.m_up, m_down=self.loop.m_down,
            r_b=self.loop.r_b, i_dc_a=iref_a * core.nx_total / self.loop.replica.nx_total, iref_a=iref_a,
            iref_law=self.loop.iref_law,
        )
        return MixerCell(core=core, loop=loop, r_if=self.r_if, c_lo=self.c_lo, operating=self.operating,
                         name=f"{self.name}_{side}")

    def figures(self, corner: str = "typ") -> dict[str, float]:
        """Derived figures that travel with the cell, in SI units."""
        return {
            "half_p_nx": float(self.half_p.nx_total),
            "half_n_nx": float(self.half_n.nx_total),
            "replica_nx": float(self.REPLICA_SIDES * self.loop.replica.nx_total),
            "mirror_ratio": self.mirror_ratio,
            "iref_a": self.loop.iref_a,
            "i_dc_a": self.loop.i_dc_a,
            "half_ic_rated_a": self.half_p.ic_rated_a,
            "vbe_peak_v": self.operating.v_b_v + self.operating.a_l_v,
            "r_b_ohm": self.loop.r_b.r_ohm(corner),
            "r_z_ohm": self.loop.r_z.r_ohm(corner),
            "c_int_farad": self.loop.c_int_farad(corner),
            "r_if_ohm": self.r_if.r_ohm(corner),
            "r_if_rated_a": self.r_if.i_rated_a,
            "c_lo_farad": self.c_lo.c_farad(corner),
        }
