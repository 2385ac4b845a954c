# ------------------------------------------------------------------------------
# pair.py
# Sizing of the differential pair as its half circuit
# ------------------------------------------------------------------------------
"""The differential pair (mixer_diff) sized as its half circuit (architecture, section 13.1).

One half is the mixer's core driven with half of the differential RF amplitude, so the pair's
gm_c, |I_cp - I_cn| over A_Rd, is one half's gm_c, and the mixer's sizing steps hold for the half
unchanged. Taken for the pair: the DC cap (both halves) and the yield margin, whose sigma the inputs
give for the pair. The halves' mismatch is not in the model; the sizing states it from the kit's unit
mismatch (design review R21), and the pair's 40 mismatch samples hold it once.

Mismatch, a hand calculation. The halves share V_b, so their LO-on DC currents differ by the mean of N units'
mismatch on each side: sigma of (I_p - I_n) / I = unit sigma x sqrt(2 / N). Each half's LO current and
its IF-port voltages scale with its DC current, so

    if_offset sigma   = sigma_d x I_half x R_IF                (DC at the IF ports)
    lo_leak sigma     = sigma_d x |V_c(f_LO)|                  (differential LO, peak)
    lo_rejection      = 20 log10(1 / d), d = |I_p - I_n| / I   (common-mode over differential LO)

and a sample fails lo_rejection's 20 dB where d > 0.1, with probability 2 Phi(-0.1 / sigma_d).
"""

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pickmixbias.benches import peak
from pickmixbias.model import mixer
from pickmixbias.sizing import size as one

INPUTS_FILE = Path("designs/mixer_diff.size.toml")
DESIGN_FILE = Path("designs/mixer_diff.toml")
HALVES = 2
SAMPLES = 40                  # the specification's mismatch rows
LO_REJECTION_DB = 20.0        # lo_rejection_pass at or over this
IF_OFFSET_MAX_V = 30e-3       # the if_offset row
LO_LEAK_MAX_V = 10e-3         # the lo_leak row
# Forty samples know a sigma to about 11 %: a stated sigma holds within 25 % of theirs
SAMPLE_TOLERANCE = 0.25


def holds_to_samples(stated: float, measured: float) -> bool:
    """Whether a stated sigma lies within SAMPLE_TOLERANCE of the samples' own; a value that is not
    positive and finite never holds."""
    if not (math.isfinite(stated) and math.isfinite(measured) and stated > 0 and measured > 0):
        return False
    return abs(stated / measured - 1) < SAMPLE_TOLERANCE


def half_inputs(inputs: one.Inputs) -> one.Inputs:
    """The half circuit's inputs: the pair's DC cap shared by its halves."""
    if inputs.block != "mixer_diff":
        raise one.SizeError(f"the pair's sizing takes the inputs of block mixer_diff, got {inputs.block!r}")
    return dataclasses.replace(inputs, idc_design_max_a=inputs.idc_design_max_a / HALVES)


def stand_in_pair(inputs: one.Inputs, units: int):
    """The pair drawn from the kept sizes with a stand-in bias, as size.stand_in_cell draws the mixer."""
    from pickmixbias.design import build_diff

    half = one.stand_in_cell(inputs, units)
    tables = {**inputs.kept, "half_p": {"nx": inputs.core_nx, "units": units},
              "half_n": {"nx": inputs.core_nx, "units": units},
              "bias": {"i_dc_a": HALVES * half.loop.i_dc_a, "iref_a": HALVES * half.loop.iref_a},
              "operating": {"a_l_v": half.operating.a_l_v, "v_b_v": half.operating.v_b_v,
                            "i_pk_a": half.operating.i_pk_a, "i_dc_a": half.operating.i_dc_a}}
    return build_diff(inputs.header, tables)


def block_loads(inputs: one.Inputs, units: int):
    """Each fit's IF load of one half: R_IF and C_LO at its corner, and the wiring of the pair's drawn IF
    node, the larger of ifp and ifn, in place of the mixer's."""
    from pickmixbias.emit import wiring

    pair = stand_in_pair(inputs, units)
    wiring_f = max(wiring.if_node_capacitance(pair, net=net).total_f for net in ("ifp", "ifn"))
    half = one.stand_in_cell(inputs, units)
    return lambda f: mixer.IfLoad.of_cell(half, f.corner, fit=f.params, vdd_v=inputs.supply_v, wiring_f=wiring_f)


def size_pair(inputs: one.Inputs, fits) -> one.Sizing:
    """The half circuit's sizing: one half's units and LO-on DC current, on the pair's IF node."""
    half = half_inputs(inputs)
    units = {int(f.params.device["units"]) for f in fits if f.params.device}
    loads = block_loads(half, units.pop()) if len(units) == 1 else None
    return one.size(half, fits, loads)


@dataclass(frozen=True)
class Mismatch:
    """The halves' mismatch at typ and 27 C, stated from the kit's unit mismatch."""

    unit_sigma_rel: float       # one unit's DC current
    units: int                  # a half's
    i_half_a: float             # one half's LO-on DC current
    r_if_ohm: float             # at typ
    lo_swing_v: float           # the LO fundamental at one half's collector, peak, model at typ and 27 C

    @property
    def sigma_d(self) -> float:
        """sigma of (I_p - I_n) / I between the halves."""
        return self.unit_sigma_rel * math.sqrt(HALVES / self.units)

    @property
    def if_offset_sigma_v(self) -> float:
        return self.sigma_d * self.i_half_a * self.r_if_ohm

    @property
    def lo_leak_sigma_v(self) -> float:
        return self.sigma_d * self.lo_swing_v

    @property
    def lo_rejection_1sigma_db(self) -> float:
        return 20 * math.log10(1 / self.sigma_d)

    @property
    def lo_rejection_fail(self) -> float:
        """Probability that a sample's lo_rejection is under 20 dB."""
        edge = 10 ** (-LO_REJECTION_DB / 20)
        return math.erfc(edge / self.sigma_d / math.sqrt(2))

    def lines(self) -> list[str]:
        """`name = number` lines, with the count of 40 samples that each row's rule expects."""
        offset_z = IF_OFFSET_MAX_V / self.if_offset_sigma_v
        leak_z = LO_LEAK_MAX_V / self.lo_leak_sigma_v
        all_pass = lambda z: (1 - math.erfc(z / math.sqrt(2))) ** SAMPLES  # noqa: E731
        return [
            f"halves_dc_sigma_pct = {self.sigma_d * 100:.3f}",
            f"if_offset_sigma_mv = {self.if_offset_sigma_v * 1e3:.3f}",
            f"if_offset_limit_sigmas = {offset_z:.2f}",
            f"if_offset_all_{SAMPLES}_pass = {all_pass(offset_z):.4f}",
            f"lo_leak_sigma_mv = {self.lo_leak_sigma_v * 1e3:.3f}",
            f"lo_leak_limit_sigmas = {leak_z:.2f}",
            f"lo_rejection_1sigma_db = {self.lo_rejection_1sigma_db:.2f}",
            f"lo_rejection_fail_fraction = {self.lo_rejection_fail:.4f}",
        ]


def mismatch(inputs: one.Inputs, sizing: one.Sizing, fits) -> Mismatch:
    """The halves' mismatch at the fit of typ and 27 C, at the design's DC current."""
    fit = next((f for f in fits if f.corner == "typ" and round(f.temp_c) == 27), None)
    if fit is None:
        raise one.SizeError("the halves' mismatch needs the fit of typ at 27 C")
    row = next(r for r in sizing.rows if r.corner == "typ" and round(r.temp_c) == 27)
    load = block_loads(inputs, sizing.units)(fit)
    collector = mixer.collector_level(fit.params, inputs.a_l_v, np.array([row.v_b_settled_v]), load)
    return Mismatch(
        unit_sigma_rel=inputs.unit_sigma_rel, units=sizing.units, i_half_a=sizing.i_dc_a,
        r_if_ohm=load.r_ohm, lo_swing_v=float(peak.lo_swing_v(collector.solution)[0]),
    )


def design_text(sizing: one.Sizing, inputs: one.Inputs, inputs_path: Path = INPUTS_FILE,
                estimate: Mismatch | None = None) -> str:
    """designs/mixer_diff.toml: the half circuit's sizing written for the pair.

    Each half holds the half circuit's units; the loop's DC current is both halves', and iref is
    twice the half circuit's, half of it through the replica unit on each base.
    """
    half = one.design_text(sizing, inputs_path).splitlines()
    header = [line for line in half if line.startswith("#")]
    header[0] = header[0].replace("src/pickmixbias/sizing/size.py", "src/pickmixbias/sizing/pair.py")
    header[0] = header[0].replace("make size", "make size-diff")
    header.insert(1, f"# The pair sized as its half circuit (one half at A_Rd / 2): each half is the sizing's core, "
                     f"the DC cap {inputs.idc_design_max_a * 1e3:.4g} mA is the pair's.")
    if estimate is not None:
        header.append(f"# Halves' mismatch from the unit's {estimate.unit_sigma_rel * 100:.3g} % "
                      f"({inputs.mismatch_source}): sigma {estimate.sigma_d * 100:.3g} % of a half's DC current, "
                      f"if_offset {estimate.if_offset_sigma_v * 1e3:.3g} mV and lo_leak "
                      f"{estimate.lo_leak_sigma_v * 1e3:.3g} mV sigma.")
    i_pair = HALVES * sizing.i_dc_a
    iref = HALVES * sizing.iref_a * inputs.kept["replica"]["units"]
    out = header
    skip = False
    for line in half:
        if line.startswith("#"):
            continue
        if line == "[core]":
            out += [f"[half_p]", f"nx    = {inputs.core_nx}", f"units = {sizing.units}", "",
                    f"[half_n]", f"nx    = {inputs.core_nx}", f"units = {sizing.units}"]
            skip = True
            continue
        if skip:
            if line == "":
                skip = False
                out.append(line)
            continue
        if line.startswith("i_dc_a = ") and out and out[-1] == "[bias]":
            out.append(f"i_dc_a = {i_pair:.6g}")
            continue
        if line.startswith("iref_a = "):
            out.append(f"iref_a = {iref:.6g}")
            continue
        out.append(line)
    return "\n".join(out) + "\n"
