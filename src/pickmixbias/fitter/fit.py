# ------------------------------------------------------------------------------
# fit.py
# Gummel-Poon terms and waveform shape from ngspice runs
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy import optimize

from pickmixbias.model import device, waveform
from pickmixbias.fitter import fitfile
from pickmixbias import kit
from pickmixbias.benches import spice
from pickmixbias.model import tones
from pickmixbias.model.device import GpParams
from pickmixbias.model.params import ModelParams
from pickmixbias.model.ranges import TRAN_AL_V, tran_grid_vb
from pickmixbias.model.waveform import WaveShape

VCE_V = 0.8
TEMP_C = 27.0

# Sweeps, at TEMP_C
GUMMEL_VBE_V = (0.40, 1.05, 0.005)
EARLY_VCE_V = (0.0, 1.2, 0.01)
EARLY_FIT_VCE_V = (0.5, 1.1)          # above quasi-saturation, below the card's avalanche
SATURATION_VCE_V = (0.0, 0.8, 0.01)
SATURATION_FIT_VCE_V = (0.05, 0.6)
SATURATION_BASE_VCE_V = (0.02, 0.25)     # where the B-C junction's own base current shows
AC_FREQUENCIES = "dec 10 1g 40g"
TRAN_STEPS_PER_PERIOD = 128
TRAN_SETTLE_PERIODS = 10

# Away from TEMP_C the sweeps move by these slopes times (temp_c - TEMP_C). V_BE at a fixed current
# falls about 2.1 mV/K at nA, where the junction alone sets it, but only 0.7 to 1 mV/K at 1 to 24 mA,
# where RB, RE and high injection take much of it (Gummel runs of 8 x Nx = 1 at -40, 27 and 85 C).
# The Gummel sweep's ends are rounded outwards to its step.
GUMMEL_LOW_SLOPE_V_PER_K = -2.0e-3
GUMMEL_HIGH_SLOPE_V_PER_K = -0.75e-3

# Collector currents per unit of total Nx that pick the points of each fit
IDEAL_IC_PER_NX_A = (2.5e-10, 2.5e-7)       # Is, NF: no resistive drop, no high injection
DC_IC_PER_NX_A = (2.5e-9, None)             # IKF, RE, BF: up to the card's valid current
BF_IC_PER_NX_A = (2.5e-6, 0.75e-3)          # base current fitted over the mixer's range
EARLY_IC_PER_NX_A = 2.5e-6
SATURATION_IC_PER_NX_A = 0.5e-3
SATURATION_HIGH_IC_PER_NX_A = 2.5e-3       # near the LO peaks, where the epi saturates
AC_IC_PER_NX_A = (0.01e-3, 0.05e-3, 0.15e-3, 0.4e-3, 0.8e-3, 1.5e-3, 2.5e-3)
# The mixer converts with peaks of mA; under this the B-C charge current left after its removal
# is a sizeable part of a collector pulse, so such points are left out of the k fit.
TRAN_MIN_PEAK_PER_NX_A = 0.125e-3

# The knee of Eq. 15: V_tt is where the DC current is this fraction of I_pk.
KNEE_FRACTION = 0.05
# Two periods of a settled transient agree within this fraction of the peak.
PERIODIC_TOLERANCE = 2e-3

# Iteration counts of the solvers
DC_EVALUATIONS = 400
JOINT_EVALUATIONS = 600
K_ITERATIONS = 100

RC_PASSES = 2
BR_BOUNDS = (1.0, 1e6)
BR_START = 1e3
DERIVATIVE_STEP_V = 1e-6
MIN_RESISTANCE_OHM = 1e-3

# Parameters the runs do not determine, taken from the card: name in GpParams -> card name
FROM_CARD = {"var_v": "ver", "vje_v": "pe", "mje": "me", "vjc_v": "pc", "mjc": "mc", "fc": "fc",
             "vtf_v": "vtf", "tr_s": "tr"}


class FitError(RuntimeError):
    """A fit that can't be made from the runs it was given."""


# ==============================================================================
# Device and runs
# ==============================================================================

@dataclass(frozen=True)
class Setup:
    """What is fitted: units of npn13G2 of emitter multiplier nx in parallel, at a HBT corner."""

    corner: str
    nx: int
    units: int = 1
    dtemp_k: float = 0.0
    vce_v: float = VCE_V
    temp_c: float = TEMP_C
    idc_a: float = 0.0          # LO-on DC current of all units, which sets dtemp_k

    def __post_init__(self) -> None:
        rng = kit.hbt_range()
        if not rng.nx_min <= self.nx <= rng.nx_max:
            raise FitError(f"Nx = {self.nx} is outside the card's {rng.nx_min} to {rng.nx_max}")
        if self.units < 1:
            raise FitError(f"units must be >= 1, got {self.units}")
        if not math.isfinite(self.dtemp_k) or self.dtemp_k < 0:
            raise FitError(f"dtemp must be finite and >= 0 K, got {self.dtemp_k}")
        if not math.isfinite(self.idc_a) or self.idc_a < 0:
            raise FitError(f"the operating DC current must be finite and >= 0, got {self.idc_a}")
        low, high = card_temp_range()
        if not (math.isfinite(self.temp_c) and low <= self.temp_c <= high):
            raise FitError(f"{self.temp_c:g} C is outside the card's {low:g} to {high:g} C")

    @property
    def nx_total(self) -> int:
        return self.nx * self.units

    @property
    def name(self) -> str:
        return fitfile.fit_name(self.corner, self.temp_c, self.nx, self.units)

    def gummel_vbe_v(self) -> tuple[float, float, float]:
        return gummel_range(self.temp_c)

    def tran_vb_v(self) -> tuple[float, ...]:
        return tran_grid_vb(self.temp_c)

    def card(self) -> dict[str, float]:
        # the card's temper is the circuit's temperature; dtemp acts inside the device
        return kit.hbt_card(self.nx, self.corner, self.temp_c)

    def device_lines(self, self_heating: bool = False) -> str:
        """The kit's corner library and the units, each with its self-heating off at the fit's
        temperature, or, for a comparison, with the card's own self-heating as in the block."""
        kit.hbt_card(self.nx, self.corner)  # fails on a corner the kit does not have
        thermal = "selft=1 dtemp=0" if self_heating else f"selft=0 dtemp={self.dtemp_k:.6g}"
        lines = [f".lib {kit.models_dir() / 'cornerHBT.lib'} hbt_{self.corner}", f".temp {self.temp_c:g}"]
        lines += [f"xq{i} c b 0 0 npn13G2 Nx={self.nx} {thermal}" for i in range(1, self.units + 1)]
        return "\n".join(lines)


@lru_cache(maxsize=None)
def card_temp_range() -> tuple[float, float]:
    """The temperature range the npn13G2 card's header states (Temp: -40 C - +125 C)."""
    path = kit.models_dir() / "sg13g2_hbt_mod.lib"
    if not path.is_file():
        raise kit.KitError(f"kit file missing: {path}")
    m = re.search(r"^\*\s*Temp:\s*([-+]?\d+(?:\.\d+)?)\D*?-\s*([-+]?\d+(?:\.\d+)?)",
                  path.read_text(errors="replace"), re.M)
    if not m:
        raise kit.KitError(f"{path}: the npn13G2 card states no temperature range")
    return float(m.group(1)), float(m.group(2))


def gummel_range(temp_c: float) -> tuple[float, float, float]:
    """V_BE from, to and step of the Gummel sweep at temp_c."""
    lo, hi, step = GUMMEL_VBE_V
    delta = temp_c - TEMP_C
    lo = math.floor(round((lo + GUMMEL_LOW_SLOPE_V_PER_K * delta) / step, 6)) * step
    hi = math.ceil(round((hi + GUMMEL_HIGH_SLOPE_V_PER_K * delta) / step, 6)) * step
    return round(lo, 6), round(hi, 6), step


def operating_dtemp_k(nx: int, units: int, idc_a: float, vce_v: float = VCE_V, corner: str = "typ") -> float:
    """Temperature rise of each unit at the mixer's LO-on DC current: the card's rth times its power."""
    if not math.isfinite(idc_a) or idc_a < 0:
        raise FitError(f"the operating DC current must be finite and >= 0, got {idc_a}")
    return kit.hbt_card(nx, corner)["rth"] * vce_v * idc_a / units


def _deck(title: str, device_lines: str, sources: str, control: str) -> str:
    return f"{title}\n{device_lines}\n{sources}\n.control\n{control.strip()}\n.endc\n.end\n"


def gummel_run(device_lines: str, vce_v: float = VCE_V, temp_c: float = TEMP_C) -> spice.Run:
    lo, hi, step = gummel_range(temp_c)
    return spice.Run("gummel", _deck(
        "fit: forward Gummel sweep", device_lines,
        f"vb b 0 dc {lo}\nvc c 0 dc {vce_v}",
        f"dc vb {lo} {hi} {step}\nwrdata gummel.txt i(vc) i(vb)",
    ), ("gummel.txt",))


def output_runs(device_lines: str, early_vbe_v: float, saturation_vbe_v: float,
                saturation_high_vbe_v: float) -> list[spice.Run]:
    runs = []
    for name, vbe, (lo, hi, step) in (("early", early_vbe_v, EARLY_VCE_V),
                                      ("saturation", saturation_vbe_v, SATURATION_VCE_V),
                                      ("saturation_high", saturation_high_vbe_v, SATURATION_VCE_V)):
        runs.append(spice.Run(name, _deck(
            f"fit: output sweep at V_BE = {vbe:.6g} V", device_lines,
            f"vb b 0 dc {vbe:.6g}\nvc c 0 dc {hi}",
            f"dc vc {lo} {hi} {step}\nwrdata {name}.txt i(vc) i(vb)",
        ), (f"{name}.txt",)))
    return runs


def ac_run(device_lines: str, index: int, vbe_v: float, vce_v: float = VCE_V) -> spice.Run:
    """Y-parameters at one bias: the base driven, then the collector."""
    return spice.Run(f"ac{index}", _deck(
        f"fit: Y-parameters at V_BE = {vbe_v:.6g} V", device_lines,
        f"vb b 0 dc {vbe_v:.6g} ac 1\nvc c 0 dc {vce_v} ac 0",
        f"op\nwrdata op.txt i(vc) i(vb)\n"
        f"ac {AC_FREQUENCIES}\nwrdata y_base.txt i(vb) i(vc)\n"
        f"alter vb ac = 0\nalter vc ac = 1\n"
        f"ac {AC_FREQUENCIES}\nwrdata y_collector.txt i(vb) i(vc)",
    ), ("op.txt", "y_base.txt", "y_collector.txt"))


def tran_run(device_lines: str, index: int, v_b_v: float, a_l_v: float, vce_v: float = VCE_V) -> spice.Run:
    """The LO alone on the base, a cosine from its peak at t = 0; two settled periods written."""
    tp = 1.0 / tones.F_LO_HZ
    step = tp / TRAN_STEPS_PER_PERIOD
    # one step either side: linearize's first sample is not a solution point
    start, stop = TRAN_SETTLE_PERIODS * tp - step, (TRAN_SETTLE_PERIODS + 2) * tp + step
    return spice.Run(f"tran{index}", _deck(
        f"fit: collector current at V_b = {v_b_v:.6g} V, A_L = {a_l_v:.6g} V", device_lines,
        f"vb b 0 dc {v_b_v:.6g} sin({v_b_v:.6g} {a_l_v:.6g} {tones.F_LO_HZ:.6g} 0 0 90)\nvc c 0 dc {vce_v}",
        f"op\nwrdata op.txt i(vc) i(vb)\n"
        f"tran {step:.9g} {stop:.9g} {start:.9g} {step:.9g}\nlinearize v(b) i(vc)\n"
        f"wrdata tran.txt v(b) i(vc)",
    ), ("op.txt", "tran.txt"))


# ==============================================================================
# Reading the runs
# ==============================================================================

def read_table(path: Path, columns: int, min_rows: int = 1) -> np.ndarray:
    """An ngspice wrdata file of `columns` columns; lines starting with '*' are comments."""
    if not path.is_file():
        raise FitError(f"{path}: ngspice output missing")
    try:
        data = np.loadtxt(path, comments="*", ndmin=2)
    except ValueError as exc:
        raise FitError(f"{path}: garbled ngspice output: {exc}") from exc
    if data.shape[0] < min_rows or data.shape[1] != columns:
        raise FitError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected at least "
                       f"{min_rows} rows of {columns}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return data


def _currents(path: Path, min_rows: int = 1) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Sweep value, collector and base current (into the device) of a two-vector DC file."""
    data = read_table(path, 4, min_rows)
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise FitError(f"{path}: the two vectors are not on one sweep")
    return data[:, 0], -data[:, 1], -data[:, 3]


@dataclass(frozen=True)
class Sweep:
    """A DC sweep: the swept voltage, collector and base current into the device."""

    v: np.ndarray
    ic: np.ndarray
    ib: np.ndarray
    fixed_v: float = math.nan   # V_BE of an output sweep


@dataclass(frozen=True)
class AcPoint:
    vbe_v: float
    ic_a: float
    f_hz: np.ndarray
    y: np.ndarray       # (4, frequencies): Y11, Y12, Y21, Y22


@dataclass(frozen=True)
class TranPoint:
    v_b_v: float
    a_l_v: float
    i_bm_a: float        # DC with the LO off
    t_s: np.ndarray      # one period
    v_drive_v: np.ndarray
    ic_a: np.ndarray     # into the collector terminal


@dataclass(frozen=True)
class Runs:
    gummel: Sweep
    early: Sweep
    saturation: Sweep
    saturation_high: Sweep
    ac: tuple[AcPoint, ...]
    tran: tuple[TranPoint, ...]


def read_gummel(folder: Path) -> Sweep:
    v, ic, ib = _currents(folder / "gummel.txt", min_rows=20)
    if np.any(np.diff(v) <= 0):
        raise FitError(f"{folder / 'gummel.txt'}: V_BE does not rise")
    if np.any(ic <= 0):
        raise FitError(f"{folder / 'gummel.txt'}: a collector current is not positive")
    return Sweep(v, ic, ib)


def read_output(folder: Path, name: str, vbe_v: float) -> Sweep:
    v, ic, ib = _currents(folder / f"{name}.txt", min_rows=10)
    return Sweep(v, ic, ib, vbe_v)


def _complex_pair(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    data = read_table(path, 6, min_rows=3)
    if not np.array_equal(data[:, 0], data[:, 3]):
        raise FitError(f"{path}: the two vectors are not on one frequency scale")
    return data[:, 0], -(data[:, 1] + 1j * data[:, 2]), -(data[:, 4] + 1j * data[:, 5])


def read_ac(folder: Path, vbe_v: float) -> AcPoint:
    _, ic, _ = _currents(folder / "op.txt")
    f_b, y11, y21 = _complex_pair(folder / "y_base.txt")
    f_c, y12, y22 = _complex_pair(folder / "y_collector.txt")
    if not np.array_equal(f_b, f_c):
        raise FitError(f"{folder}: the two AC runs differ in frequency")
    return AcPoint(vbe_v, float(ic[0]), f_b, np.array([y11, y12, y21, y22]))


def read_tran(folder: Path, v_b_v: float, a_l_v: float) -> TranPoint:
    _, i_bm, _ = _currents(folder / "op.txt")
    n = TRAN_STEPS_PER_PERIOD
    data = read_table(folder / "tran.txt", 4, min_rows=2 * n + 1)
    t, v, ic = data[1 : 2 * n + 1, 0], data[1 : 2 * n + 1, 1], -data[1 : 2 * n + 1, 3]
    tp = 1.0 / tones.F_LO_HZ
    if not np.allclose(np.diff(t), tp / n, rtol=1e-3, atol=0):
        raise FitError(f"{folder / 'tran.txt'}: samples are not uniform at Tp/{n}")
    first, last = ic[:n], ic[n:]
    peak = float(np.max(np.abs(last)))
    if np.max(np.abs(first - last)) > PERIODIC_TOLERANCE * peak:
        raise FitError(f"{folder / 'tran.txt'}: the last two LO periods differ by more than "
                       f"{PERIODIC_TOLERANCE:.1%} of the peak; the run has not settled")
    return TranPoint(v_b_v, a_l_v, float(i_bm[0]), t[n:] - t[n], v[n:], last)


# ==============================================================================
# DC: Is, NF, VAF, IKF, RE, BF, RC
# ==============================================================================

def _select(values: np.ndarray, lo: float | None, hi: float | None) -> np.ndarray:
    keep = np.ones(values.shape, dtype=bool)
    if lo is not None:
        keep &= values >= lo
    if hi is not None:
        keep &= values <= hi
    return keep


def _enough(keep: np.ndarray, what: str, at_least: int = 4) -> np.ndarray:
    if np.count_nonzero(keep) < at_least:
        raise FitError(f"{what}: {np.count_nonzero(keep)} points in range, need {at_least}")
    return keep


def vaf_from_early(early: Sweep, var_v: float) -> float:
    """Forward Early voltage from the slope of I_C against V_CE in low injection.

    With q1 = 1/(1 - V_BE/VAR - V_BC/VAF), I_C = a + b V_CE, and b/a = (1/VAF) / (1 - V_BE/VAR - V_BE/VAF).
    """
    keep = _enough(_select(early.v, *EARLY_FIT_VCE_V), "Early sweep")
    slope, intercept = np.polyfit(early.v[keep], early.ic[keep], 1)
    if slope <= 0 or intercept <= 0:
        raise FitError(f"Early sweep: I_C does not rise with V_CE (slope {slope:.3g} A/V)")
    ratio = slope / intercept
    return float((1.0 + ratio * early.fixed_v) / (ratio * (1.0 - early.fixed_v / var_v)))


def ideal_terms(gummel: Sweep, vce_v: float, var_v: float, vaf_v: float, vt_v: float,
                scale: float) -> tuple[float, float]:
    """Is and NF by a straight line through ln I_C less ln(1/q1), where no resistance or knee acts."""
    lo, hi = IDEAL_IC_PER_NX_A
    keep = _enough(_select(gummel.ic, lo * scale, hi * scale), "ideal region of the Gummel sweep")
    v = gummel.v[keep]
    early = 1.0 - v / var_v - (v - vce_v) / vaf_v
    slope, intercept = np.polyfit(v, np.log(gummel.ic[keep]) - np.log(early), 1)
    if slope <= 0:
        raise FitError("Gummel sweep: I_C does not rise with V_BE")
    return float(math.exp(intercept)), float(1.0 / (slope * vt_v))


def model_dc(p: GpParams, vbe_v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    j = device.junction(p, device.dc_internal(p, vbe_v))
    return j.ic_a, j.ib_a


def dc_errors(p: GpParams, gummel: Sweep, keep_c: np.ndarray, keep_b: np.ndarray) -> np.ndarray:
    """ln(model / ngspice) of I_C over keep_c and of I_B over keep_b."""
    ic_m, _ = model_dc(p, gummel.v[keep_c])
    _, ib_m = model_dc(p, gummel.v[keep_b])
    return np.concatenate([np.log(ic_m / gummel.ic[keep_c]), np.log(ib_m / gummel.ib[keep_b])])


def dc_ranges(gummel: Sweep, ic_max_a: float, scale: float) -> tuple[np.ndarray, np.ndarray]:
    """The Gummel points of the I_C fit (up to the card's valid current) and of the I_B fit (the mixer's range)."""
    keep_c = _enough(_select(gummel.ic, DC_IC_PER_NX_A[0] * scale, ic_max_a), "Gummel sweep")
    lo, hi = BF_IC_PER_NX_A
    keep_b = _enough(_select(gummel.ic, lo * scale, hi * scale) & (gummel.ib > 0), "base current of the Gummel sweep")
    return keep_c, keep_b


def saturation_current(p: GpParams, vbe_v: float, vce_v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Collector and base current at an external (V_BE, V_CE) with RB, RE, RC and the epi, both
    junctions free (the device's own static solve)."""
    try:
        return device.static_currents(p, np.full(np.shape(vce_v), vbe_v), np.asarray(vce_v, dtype=float))
    except device.ModelError as exc:
        raise FitError(f"a saturation point at V_BE = {vbe_v:.4g} V did not solve: {exc}") from exc


def saturation_errors(saturation: Sweep, p: GpParams) -> np.ndarray:
    """Model less ngspice I_C over the knee of the output sweep, relative to the sweep's largest I_C."""
    keep = _enough(_select(saturation.v, *SATURATION_FIT_VCE_V), "saturation sweep")
    ic = saturation.ic[keep]
    return (saturation_current(p, saturation.fixed_v, saturation.v[keep])[0] - ic) / np.max(ic)


def base_errors(saturation: Sweep, p: GpParams) -> np.ndarray:
    """ln of the model's base current over ngspice's, deep in saturation."""
    keep = _enough(_select(saturation.v, *SATURATION_BASE_VCE_V) & (saturation.ib > 0), "base current in saturation")
    ib = saturation_current(p, saturation.fixed_v, saturation.v[keep])[1]
    if np.any(ib <= 0):
        raise FitError("the model's base current in saturation is not positive")
    return np.log(ib / saturation.ib[keep])


def fit_collector(sweeps: tuple[Sweep, ...], p: GpParams, scale: float) -> GpParams:
    """RC, the extrinsic part in series with the card's epi, and BR, by least squares on I_C over the
    knee of each output sweep and on ln I_B deep in saturation."""
    def residual(x: np.ndarray) -> np.ndarray:
        trial = dataclasses.replace(p, rc_ohm=x[0], br=math.exp(x[1]))
        return np.concatenate([saturation_errors(s, trial) for s in sweeps]
                              + [0.1 * base_errors(s, trial) for s in sweeps])

    low, high = (np.log(b) for b in BR_BOUNDS)
    start = [min(max(p.rc_ohm, 0.0), 500.0 / scale), min(max(math.log(p.br), low), high)]
    result = optimize.least_squares(residual, start, bounds=([0.0, low], [500.0 / scale, high]),
                                    max_nfev=DC_EVALUATIONS)
    if result.status <= 0:
        raise FitError(f"RC and BR fit did not converge: {result.message}")
    return dataclasses.replace(p, rc_ohm=float(result.x[0]), br=float(math.exp(result.x[1])))


# ==============================================================================
# AC: CJE, CJC, TF, XTF, ITF, RB
# ==============================================================================

@dataclass(frozen=True)
class SmallSignal:
    """Intrinsic small-signal terms at internal (V_BE, V_BC): partial derivatives of each current and charge."""

    gbe: np.ndarray
    gm_be: np.ndarray
    gm_bc: np.ndarray
    cbe_be: np.ndarray
    cbe_bc: np.ndarray
    cbc_be: np.ndarray
    cbc_bc: np.ndarray


def small_signal(p: GpParams, vbe_v: np.ndarray, vbc_v: np.ndarray) -> SmallSignal:
    at = lambda vbe, vbc: _junction_at(p, vbe, vbc)
    h = DERIVATIVE_STEP_V
    be_up, be_dn = at(vbe_v + h, vbc_v), at(vbe_v - h, vbc_v)
    bc_up, bc_dn = at(vbe_v, vbc_v + h), at(vbe_v, vbc_v - h)
    d = lambda up, dn: (up - dn) / (2 * h)
    return SmallSignal(
        gbe=d(be_up.ib_a, be_dn.ib_a),
        gm_be=d(be_up.ic_a, be_dn.ic_a),
        gm_bc=d(bc_up.ic_a, bc_dn.ic_a),
        cbe_be=d(be_up.q_be_c, be_dn.q_be_c),
        cbe_bc=d(bc_up.q_be_c, bc_dn.q_be_c),
        cbc_be=d(be_up.q_bc_c, be_dn.q_bc_c),
        cbc_bc=d(bc_up.q_bc_c, bc_dn.q_bc_c),
    )


def _junction_at(p: GpParams, vbe_v: np.ndarray, vbc_v: np.ndarray) -> device.Junction:
    """device.junction at independent internal V_BE and V_BC, point by point."""
    parts = [device.junction(dataclasses.replace(p, vce_v=float(u - w)), np.array([u]))
             for u, w in zip(np.ravel(vbe_v), np.ravel(vbc_v))]
    return device.Junction(*(np.array([getattr(j, f.name)[0] for j in parts])
                             for f in dataclasses.fields(device.Junction)))


# nodes of the two-port: external base and collector, internal base, collector and emitter
B, C, BI, CI, EI = range(5)


def y_parameters(p: GpParams, ss: SmallSignal, f_hz: np.ndarray) -> np.ndarray:
    """Y11, Y12, Y21, Y22 of the Gummel-Poon device with RB, RC and RE, emitter grounded.

    Shapes: ss terms (biases,), f (frequencies,); result (4, biases, frequencies).
    """
    w = 2j * math.pi * np.asarray(f_hz)[None, :]
    nb, nf = ss.gbe.size, w.shape[1]
    y = np.zeros((nb, nf, 5, 5), dtype=complex)

    def conductance(a: int, b: int | None, g) -> None:
        g = np.broadcast_to(g, (nb, nf))
        y[..., a, a] += g
        if b is not None:
            y[..., b, b] += g
            y[..., a, b] -= g
            y[..., b, a] -= g

    def branch(a: int, b: int, p_node: int, q_node: int, g) -> None:
        """Current from a to b through the device, controlled by V(p_node) - V(q_node)."""
        g = np.broadcast_to(g, (nb, nf))
        y[..., a, p_node] += g
        y[..., a, q_node] -= g
        y[..., b, p_node] -= g
        y[..., b, q_node] += g

    col = lambda x: np.asarray(x)[:, None]
    conductance(B, BI, 1.0 / max(p.rb_ohm, MIN_RESISTANCE_OHM))
    conductance(C, CI, 1.0 / max(p.rc_ohm + p.rci_ohm, MIN_RESISTANCE_OHM))
    conductance(EI, None, 1.0 / max(p.re_ohm, MIN_RESISTANCE_OHM))
    branch(BI, EI, BI, EI, col(ss.gbe) + w * col(ss.cbe_be))
    branch(BI, EI, BI, CI, w * col(ss.cbe_bc))
    branch(BI, CI, BI, CI, w * col(ss.cbc_bc))
    branch(BI, CI, BI, EI, w * col(ss.cbc_be))
    branch(CI, EI, BI, EI, col(ss.gm_be))
    branch(CI, EI, BI, CI, col(ss.gm_bc))

    outer, inner = [B, C], [BI, CI, EI]
    yee = y[..., outer, :][..., :, outer]
    yei = y[..., outer, :][..., :, inner]
    yie = y[..., inner, :][..., :, outer]
    yii = y[..., inner, :][..., :, inner]
    two_port = yee - yei @ np.linalg.solve(yii, yie)
    return np.moveaxis(two_port.reshape(nb, nf, 4), -1, 0)


def operating_points(p: GpParams, points: tuple[AcPoint, ...]) -> tuple[np.ndarray, np.ndarray]:
    """Internal V_BE and V_BC at each AC bias, the external collector at p.vce_v and the epi at its
    low-injection RCI."""
    u = device.dc_internal(p, np.array([pt.vbe_v for pt in points]))
    j = device.junction(p, u)
    return u, u - (p.vce_v - (p.rc_ohm + p.rci_ohm) * j.ic_a - p.re_ohm * (j.ic_a + j.ib_a))


FITTED_Y = (0, 1, 2)   # Y11, Y12, Y21; the model holds the collector at a fixed voltage, so Y22 is not fitted
Y_NAMES = ("y11", "y12", "y21")


def measured_y(points: tuple[AcPoint, ...]) -> np.ndarray:
    f = points[0].f_hz
    if any(not np.array_equal(pt.f_hz, f) for pt in points):
        raise FitError("the AC runs differ in frequency")
    return np.array([pt.y for pt in points]).transpose(1, 0, 2)[list(FITTED_Y)]


def model_y(p: GpParams, points: tuple[AcPoint, ...]) -> np.ndarray:
    u, vbc = operating_points(p, points)
    return y_parameters(p, small_signal(p, u, vbc), points[0].f_hz)[list(FITTED_Y)]


# The joint fit: GpParams field -> fitted on a log scale; bounds per unit of total Nx (currents,
# capacitances) or per 1/Nx (resistances) where the quantity scales so.
JOINT = {
    "ikf_a":  (True,  1e-5,  1.0,   "nx"),
    "re_ohm": (False, 0.0,   400.0, "per_nx"),
    "bf":     (True,  5.0,   1e5,   None),
    "cje_f":  (True,  1e-17, 1e-12, "nx"),
    "cjc_f":  (True,  1e-17, 1e-12, "nx"),
    "tf_s":   (True,  1e-15, 1e-10, None),
    "xtf":    (False, 0.0,   1e3,   None),
    "itf_a":  (True,  1e-5,  10.0,  "nx"),
    "rb_ohm": (True,  0.1,   4e4,   "per_nx"),
}


def fit_joint(runs: "Runs", base: GpParams, ic_max_a: float, scale: float) -> tuple[GpParams, dict[str, float]]:
    """IKF, RE, BF and CJE, CJC, TF, XTF, ITF, RB in one least-squares fit of the Gummel sweep
    (ln I_C, ln I_B) and of Y11, Y12, Y21 at every AC bias (error relative to |Y|).

    The two parts are weighted to count alike whatever their numbers of points.
    """
    keep_c, keep_b = dc_ranges(runs.gummel, ic_max_a, scale)
    measured = measured_y(runs.ac)
    n_dc = np.count_nonzero(keep_c) + np.count_nonzero(keep_b)
    weight_dc = math.sqrt(2 * measured.size / n_dc)

    names = list(JOINT)
    log_scaled = np.array([JOINT[n][0] for n in names])
    factor = {"nx": scale, "per_nx": 1.0 / scale, None: 1.0}
    lower = np.array([JOINT[n][1] * factor[JOINT[n][3]] for n in names])
    upper = np.array([JOINT[n][2] * factor[JOINT[n][3]] for n in names])
    to_x = lambda v: np.where(log_scaled, np.log(np.maximum(v, 1e-300)), v)

    def params(x: np.ndarray) -> GpParams:
        values = np.array(x, dtype=float)
        values[log_scaled] = np.exp(values[log_scaled])
        return dataclasses.replace(base, **{n: float(v) for n, v in zip(names, values)})

    def residual(x: np.ndarray) -> np.ndarray:
        p = params(x)
        error = (model_y(p, runs.ac) - measured) / np.abs(measured)
        return np.concatenate([weight_dc * dc_errors(p, runs.gummel, keep_c, keep_b),
                               error.real.ravel(), error.imag.ravel()])

    x0 = np.clip(to_x(np.array([getattr(base, n) for n in names])), to_x(lower) + 1e-9, to_x(upper) - 1e-9)
    result = optimize.least_squares(residual, x0, bounds=(to_x(lower), to_x(upper)), x_scale="jac",
                                    max_nfev=JOINT_EVALUATIONS)
    if result.status <= 0:
        raise FitError(f"DC and AC fit did not converge: {result.message}")
    p = params(result.x)
    dc = dc_errors(p, runs.gummel, keep_c, keep_b)
    n_c = np.count_nonzero(keep_c)
    magnitude = np.abs(np.abs(model_y(p, runs.ac)) - np.abs(measured)) / np.abs(measured)
    figures = {
        "gummel_ic_rms_log": float(np.sqrt(np.mean(dc[:n_c] ** 2))),
        "gummel_ib_rms_log": float(np.sqrt(np.mean(dc[n_c:] ** 2))),
        "ac_y_rms": float(np.sqrt(np.mean(magnitude ** 2))),
    }
    for i, name in enumerate(Y_NAMES):
        figures[f"ac_{name}_rms"] = float(np.sqrt(np.mean(magnitude[i] ** 2)))
    return p, figures


# ==============================================================================
# Transient: m and f of k
# ==============================================================================

def periodic_derivative(x: np.ndarray, f_hz: float) -> np.ndarray:
    """d/dt of one period of a periodic signal (last axis), sampled uniformly, through its spectrum."""
    n = np.shape(x)[-1]
    harmonic = np.fft.fftfreq(n, 1.0 / n)
    return np.fft.ifft(2j * math.pi * f_hz * harmonic * np.fft.fft(x, axis=-1), axis=-1).real


def transport_current(gp: GpParams, point: TranPoint) -> np.ndarray:
    """The collector current of the model's current source: ngspice's terminal current plus the
    charge current of the fitted B-C capacitance along the drive (I_C = i_t - dQ_bc/dt)."""
    q_bc, _ = device.depletion(point.v_drive_v - gp.vce_v, gp.cjc_f, gp.vjc_v, gp.mjc, gp.fc)
    return point.ic_a + periodic_derivative(q_bc, tones.F_LO_HZ)


def aligned(gp: GpParams, point: TranPoint) -> tuple[np.ndarray, np.ndarray]:
    """One period of the transport current, its time moved so that its LO fundamental has zero phase."""
    ic = transport_current(gp, point)
    n = ic.size
    tp = 1.0 / tones.F_LO_HZ
    phase = np.angle(np.mean(ic * np.exp(-2j * math.pi * np.arange(n) / n)))
    return point.t_s + phase / (2 * math.pi) * tp, ic


def clipped(params: ModelParams, point: TranPoint, k: float, t_s: np.ndarray, ic_a: np.ndarray) -> np.ndarray:
    """Eqs. 9-11 at a point, with ngspice's I_bm and I_pk and the model's V_tt."""
    tp = 1.0 / tones.F_LO_HZ
    i_pk = float(device.periodic_peak(ic_a))
    v_tt = device.external_for_current(params.gp, np.array([params.shape.knee_fraction * i_pk]))
    t1 = waveform.t1_s(v_tt, point.v_b_v, point.a_l_v, tp)
    return waveform.current(t_s, point.i_bm_a, i_pk, t1, k, tp)


def waveform_error(params: ModelParams, point: TranPoint, k: float) -> float:
    """RMS of the clipped cosine less the ngspice current over one period, relative to the peak."""
    t, ic = aligned(params.gp, point)
    return float(np.sqrt(np.mean((clipped(params, point, k, t, ic) - ic) ** 2)) / np.max(ic))


def fit_shape(points: tuple[TranPoint, ...], gp: GpParams) -> tuple[WaveShape, dict[str, float], np.ndarray]:
    """k at each point, then the straight line k = m V_b + f through them."""
    if len(points) < 2 or len({pt.v_b_v for pt in points}) < 2:
        raise FitError("the k fit needs points at two V_b values at least")
    trial = ModelParams(gp, WaveShape(0.0, 1.5, KNEE_FRACTION))
    best = []
    for pt in points:
        result = optimize.minimize_scalar(lambda k: waveform_error(trial, pt, k), bounds=(waveform.K_MIN, waveform.K_MAX),
                                          method="bounded", options={"xatol": 1e-4, "maxiter": K_ITERATIONS})
        if not result.success:
            raise FitError(f"k fit at V_b = {pt.v_b_v} V, A_L = {pt.a_l_v} V did not converge")
        best.append(result.x)
    best = np.array(best)
    v_b = np.array([pt.v_b_v for pt in points])
    m, f = np.polyfit(v_b, best, 1)
    shape = WaveShape(float(m), float(f), KNEE_FRACTION)
    fitted = ModelParams(gp, shape)
    errors = np.array([waveform_error(fitted, pt, float(shape.k(pt.v_b_v))) for pt in points])
    own = np.array([waveform_error(trial, pt, k) for pt, k in zip(points, best)])
    return shape, {"k_rms": float(np.sqrt(np.mean(errors ** 2))), "k_point_rms": float(np.sqrt(np.mean(own ** 2)))}, best


# ==============================================================================
# The whole fit
# ==============================================================================

@dataclass(frozen=True)
class Fit:
    setup: Setup
    params: ModelParams
    residuals: dict[str, float]
    k_points: tuple[tuple[float, float, float], ...]   # (V_b, A_L, best k)


def _vbe_for(gummel: Sweep, ic_a: float) -> float:
    if not gummel.ic[0] < ic_a < gummel.ic[-1]:
        raise FitError(f"the Gummel sweep does not reach {ic_a:.3g} A")
    return float(np.interp(math.log(ic_a), np.log(gummel.ic), gummel.v))


def second_runs(setup: Setup, gummel: Sweep, device_lines: str | None = None,
                grid: list[tuple[float, float]] | None = None) -> tuple[list[spice.Run], dict]:
    """Output, AC and transient runs, placed on the Gummel sweep; with the plan to read them back."""
    lines = device_lines if device_lines is not None else setup.device_lines()
    scale = setup.nx_total
    early_v = _vbe_for(gummel, EARLY_IC_PER_NX_A * scale)
    saturation_v = _vbe_for(gummel, SATURATION_IC_PER_NX_A * scale)
    saturation_high_v = _vbe_for(gummel, SATURATION_HIGH_IC_PER_NX_A * scale)
    ac_v = [_vbe_for(gummel, i * scale) for i in AC_IC_PER_NX_A]
    grid = grid if grid is not None else [(v, a) for v in setup.tran_vb_v() for a in TRAN_AL_V]
    runs = output_runs(lines, early_v, saturation_v, saturation_high_v)
    runs += [ac_run(lines, i, v, setup.vce_v) for i, v in enumerate(ac_v)]
    runs += [tran_run(lines, i, v, a, setup.vce_v) for i, (v, a) in enumerate(grid)]
    return runs, {"early": early_v, "saturation": saturation_v, "saturation_high": saturation_high_v, "ac": ac_v,
                  "tran": grid}


def read_runs(folder: Path, plan: dict) -> Runs:
    folder = Path(folder)
    return Runs(
        gummel=read_gummel(folder / "gummel"),
        early=read_output(folder / "early", "early", plan["early"]),
        saturation=read_output(folder / "saturation", "saturation", plan["saturation"]),
        saturation_high=read_output(folder / "saturation_high", "saturation_high", plan["saturation_high"]),
        ac=tuple(read_ac(folder / f"ac{i}", v) for i, v in enumerate(plan["ac"])),
        tran=tuple(read_tran(folder / f"tran{i}", v, a) for i, (v, a) in enumerate(plan["tran"])),
    )


def fit_runs(runs: Runs, setup: Setup, card: dict[str, float], epi: kit.EpiTerms | None = None) -> Fit:
    """Every parameter from the runs of one setup; the card gives only what FROM_CARD names, the
    epi (the card's at the device's temperature unless given, one device's) and the start values."""
    u = setup.units
    scale = setup.nx_total
    fixed = {name: card[card_name] for name, card_name in FROM_CARD.items()}
    if epi is None:
        epi = kit.hbt_epi(setup.nx, setup.corner, setup.temp_c + setup.dtemp_k)
    start = GpParams(
        is_a=card["is"] * u, nf=card["nf"], nr=card["nf"], vaf_v=card["vef"], ikf_a=card["ikf"] * u,
        ikr_a=card["ikr"] * u, bf=100.0, br=BR_START, cje_f=(card["cje"] + card["cbeo"]) * u,
        cjc_f=(card["cjc"] + card["cbco"] + card["cjep"]) * u, tf_s=card["tf"], xtf=card["xtf"],
        itf_a=card["itf"] * u, rb_ohm=(card["rbx"] + card["rbi"]) / u, re_ohm=card["re"] / u,
        rc_ohm=epi.rcx_ohm / u, rci_ohm=epi.rci_ohm / u, gamm=epi.gamm, vo_v=epi.vo_v, hrcf=epi.hrcf,
        temp_c=setup.temp_c + setup.dtemp_k, vce_v=setup.vce_v, **fixed,
    )
    vaf = vaf_from_early(runs.early, start.var_v)
    is_a, nf = ideal_terms(runs.gummel, setup.vce_v, start.var_v, vaf, start.vt_v, scale)
    p = dataclasses.replace(start, vaf_v=vaf, is_a=is_a, nf=nf, nr=nf)
    ic_max = kit.hbt_range().ic_max_a_per_nx * scale

    # RC enters the AC network and RE, RB the saturation sweeps: alternate, a fixed number of passes
    sweeps = (runs.saturation, runs.saturation_high)
    for _ in range(RC_PASSES):
        p, residuals = fit_joint(runs, p, ic_max, scale)
        p = fit_collector(sweeps, p, scale)
    p, residuals = fit_joint(runs, p, ic_max, scale)
    for name, sweep in zip(("saturation_rms", "saturation_high_rms"), sweeps):
        residuals[name] = float(np.sqrt(np.mean(saturation_errors(sweep, p) ** 2)))
    residuals["saturation_ib_rms_log"] = float(np.sqrt(np.mean(np.concatenate([base_errors(s, p) for s in sweeps]) ** 2)))

    # the card is valid up to its stated current, and under the mixer's peaks the k fit is not needed
    inside = tuple(pt for pt in runs.tran if TRAN_MIN_PEAK_PER_NX_A * scale <= np.max(pt.ic_a) <= ic_max)
    shape, wave, best = fit_shape(inside, p)
    residuals.update(wave)
    k_points = tuple((pt.v_b_v, pt.a_l_v, float(k)) for pt, k in zip(inside, best))
    return Fit(setup, ModelParams(p, shape, setup.name), residuals, k_points)


def run_fit(setup: Setup, workdir: Path, workers: int | None = None) -> Fit:
    """The runs of one setup in workdir (Gummel first, then the rest placed on it), and the fit."""
    workdir = Path(workdir)
    first = spice.run_batch([gummel_run(setup.device_lines(), setup.vce_v, setup.temp_c)], workdir, workers)
    gummel = read_gummel(first["gummel"].folder)
    runs, plan = second_runs(setup, gummel)
    spice.run_batch(runs, workdir, workers)
    return fit_runs(read_runs(workdir, plan), setup, setup.card())


# ==============================================================================
# Fit file
# ==============================================================================

GP_FORMAT = {"is_a": ".6e", "ikf_a": ".6e", "ikr_a": ".6e", "itf_a": ".6e", "cje_f": ".6e", "cjc_f": ".6e",
             "tf_s": ".6e", "tr_s": ".6e"}


def _value(name: str, value: float) -> str:
    return format(value, GP_FORMAT.get(name, ".6g"))


def fit_file_text(result: Fit, command: str) -> str:
    """The fit file of one corner and size, as pickmixbias.fitter.fitfile reads it."""
    s, p, shape = result.setup, result.params.gp, result.params.shape
    gp_names = [f.name for f in dataclasses.fields(GpParams) if f.name not in ("temp_c", "vce_v")]
    card_taken = ", ".join(f"{name} = {card}" for name, card in FROM_CARD.items())
    lines = [
        "# Generated by pickmixbias fit (src/pickmixbias/fitter/fit.py); do not edit. Regenerate with:",
        f"#   {command}",
        f"# ngspice runs of npn13G2 from cornerHBT.lib hbt_{s.corner}: {s.units} unit(s) of Nx = {s.nx} in parallel,",
        f"# V_CE = {s.vce_v:g} V, {s.temp_c:g} C plus the operating temperature rise; Gummel sweep "
        f"{s.gummel_vbe_v()[0]:g} to {s.gummel_vbe_v()[1]:g} V, waveform V_b {min(s.tran_vb_v()):g} to "
        f"{max(s.tran_vb_v()):g} V.",
        "# Fitted: Is, NF (ideal region), VAF (output sweep), IKF, RE, BF, CJE, CJC, TF, XTF, ITF, RB (one",
        "# least-squares fit of the Gummel sweep and of Y11, Y12, Y21 from 1 to 40 GHz, the epi taken as",
        f"# its RCI there), RC and BR (output sweeps at {SATURATION_IC_PER_NX_A * 1e3:g} and "
        f"{SATURATION_HIGH_IC_PER_NX_A * 1e3:g} mA per Nx: I_C over the knee and ln I_B",
        f"# from {SATURATION_BASE_VCE_V[0]:g} to {SATURATION_BASE_VCE_V[1]:g} V, with the epi; alternated with that fit), "
        "m and f (collector waveforms at 21 GHz).",
        "# RC is the extrinsic collector resistance (VBIC's RCX) in series with the epi. The epi (rci_ohm, gamm,",
        "# vo_v, hrcf) is the card's RCI, GAMM, VO and HRCF at the fit's temperature by VBIC's own laws, RCI",
        "# over the units: the runs do not separate it from RC.",
        f"# Taken from the card, which the runs do not determine: {card_taken}; NR is set to NF.",
        f'about = "npn13G2, {s.units} x Nx = {s.nx}, hbt_{s.corner}, {s.temp_c:g} C, fitted to ngspice"',
        f'source = "{result.params.source}"',
        f'corner = "{s.corner}"',
        f'self_heating = "fitted at the operating temperature: selft = 0 and dtemp = {s.dtemp_k:.4g} K, the card\'s '
        f'rth times V_CE times the operating DC current of a unit"',
        "",
        "[device]",
        f"nx       = {s.nx}",
        f"units    = {s.units}",
        f"dtemp_k  = {s.dtemp_k:.6g}",
        f"idc_a    = {s.idc_a:.6g}",
        "",
        "[conditions]",
        f"temp_c = {p.temp_c:.10g}",
        f"vce_v  = {p.vce_v:.6g}",
        "",
        "[gp]",
    ]
    lines += [f"{name:<6} = {_value(name, getattr(p, name))}" for name in gp_names]
    lines += ["", "[waveform]",
              f"m_per_v       = {shape.m_per_v:.6g}",
              f"f             = {shape.f:.6g}",
              f"knee_fraction = {shape.knee_fraction:.6g}",
              "", "# RMS residuals: ln(I) for the Gummel sweep, |Y| relative for the AC fit, I_C relative to",
              "# its maximum for the saturation sweep, the waveform relative to I_pk for k.",
              "[residuals]"]
    lines += [f"{name:<17} = {value:.4g}" for name, value in result.residuals.items()]
    return "\n".join(lines) + "\n"


def write_fit_file(result: Fit, folder: Path, command: str) -> Path:
    path = Path(folder) / f"{result.setup.name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(fit_file_text(result, command))
    return path
