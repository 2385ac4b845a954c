# ------------------------------------------------------------------------------
# pairpost.py
# Figures of the differential pair's conv and loop benches
# ------------------------------------------------------------------------------
"""Measurements of the mixer_diff benches, on the mixer's rules taken at each base.

pickmixbias.benches.benchrun calls run_conv or run_loop after each ngspice run of
benches/mixer_diff/NAME.sp. A missing or garbled file, a missing vector, a window that is not
whole, a base whose LO amplitude is off 0.3 V by more than 1 % or a run that has not settled
raises BenchError, which voids the run.
"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pickmixbias.benches import blocks
from pickmixbias.benches.benchpost import (A_L_TARGET_V, A_L_TOLERANCE, FLOAT_TOLERANCE, TAU_ROW, BenchError,
                                           last_windows, lo_amplitude, loop_figures, read_raw, settled, spec_bound,
                                           tone_phasor)
from pickmixbias.model import tones

# Each group of unit devices by its collector and base nets
GROUP_NETS = {
    "p": ("ifp", "rfp"),
    "n": ("ifn", "rfn"),
    "replica_p": ("iref", "rfp"),
    "replica_n": ("iref", "rfn"),
}
SIDES = ("p", "n")
UNITS_FILE = "{bench}_units.txt"
CONV_NETS = ("v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(iref)", "v(vdd)")
LOOP_NETS = ("v(rfp)", "v(rfn)", "i(@iref[current])")
# The bases' mean, the V_b of the pair's loop
LOOP_BASE = "(v(rfp)+v(rfn))/2"
LO_REJECTION_MIN_DB = 20.0

# The pair's loop deck sets its LO source for A_L = 0.3 V at each base behind csrc. On the
# schematic the base's input at 21 GHz acts as 37, 42 and 47 fF at bcs, typ and wcs (loop at 1 pF,
# the source set for 38 fF: A_L 300.27, 298.81 and 297.36 mV), so the middle one is taken; an
# extracted netlist adds its own capacitors on the base.
# The base devices' share of a base's input at 21 GHz behind csrc, by HBT corner (schematic, 1 pF)
BASE_DEVICES_F = {"bcs": 37e-15, "typ": 42e-15, "wcs": 47e-15}
LOOP_DRIVE_FILE = "loop_drive.spice"
CONV_DRIVE_FILE = "conv_drive.spice"


# ------------------------------------------------------------------------------
# Unit devices
# ------------------------------------------------------------------------------

def write_units(path: Path, units: dict[str, list[str]]) -> None:
    lines = ["* Written by pickmixbias.benches.benchrun: the pair's unit devices by group, found by their nets"]
    lines += [f"{group} {' '.join(devices)}" for group, devices in units.items()]
    path.write_text("\n".join(lines) + "\n")


def read_units(path: Path) -> dict[str, list[str]]:
    """A run's unit devices by group; a missing or garbled table, or one without every group, fails."""
    if not path.is_file():
        raise BenchError(f"{path}: the run's table of unit devices is missing")
    units: dict[str, list[str]] = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        group, devices = words[0], words[1:]
        if group not in GROUP_NETS or group in units or not devices:
            raise BenchError(f"{path}: garbled line {line!r}")
        units[group] = [d.lower() for d in devices]
    missing = [group for group in GROUP_NETS if group not in units]
    if missing:
        raise BenchError(f"{path}: no devices of {missing}")
    every = [d for devices in units.values() for d in devices]
    if len(set(every)) != len(every):
        raise BenchError(f"{path}: a device is in two groups")
    return units


def probe(device: str, terminal: str, instance: str = "xdut") -> str:
    return f"i(@q.{instance}.{device}.qnpn13g2[{terminal}])"


def group_current(w: dict[str, np.ndarray], devices: list[str], terminal: str) -> np.ndarray:
    """The summed collector (ic) or base (ib) current of a group's devices; a missing probe fails."""
    missing = [probe(d, terminal) for d in devices if probe(d, terminal) not in w]
    if missing:
        raise BenchError(f"probe {missing[0]} missing from the run ({len(missing)} of {len(devices)} of its group)")
    return np.sum([w[probe(d, terminal)] for d in devices], axis=0)


# ------------------------------------------------------------------------------
# conv
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PairSetup:
    """What the pair's conv figures need from the design and the specification."""

    gmc_min_ms: float
    iref_a: float           # the pair's one reference current
    mirror_ratio: float     # drawn: both halves over both replica units
    tau_s: float            # bound of the loop's time constant


def base_lo(v: np.ndarray, where: str) -> float:
    """A_L at one base over one window; off 0.3 V by more than 1 % fails."""
    a_l = abs(tone_phasor(v, tones.F_LO_HZ))
    if abs(a_l / A_L_TARGET_V - 1) > A_L_TOLERANCE:
        raise BenchError(f"A_L at {where} is {a_l * 1e3:.2f} mV, not 300 mV within 1 %")
    return a_l


def conv_figures(t_s: np.ndarray, w: dict[str, np.ndarray], units: dict[str, list[str]],
                 setup: PairSetup) -> dict[str, float]:
    """Figures of the pair's conv bench; raises BenchError on a run not settled or not at A_L."""
    for name in CONV_NETS:
        if name not in w:
            raise BenchError(f"vector {name} missing from the run")
    wins = last_windows(t_s, 3)
    sl = wins[0].index
    collector = {side: group_current(w, units[side], "ic") for side in SIDES}
    base = sum(group_current(w, devices, "ib") for devices in units.values())

    # Settled, each base with its own half
    vb: dict[str, list[float]] = {}
    residual_v = 0.0
    for side in SIDES:
        vb[side] = [float(np.mean(w[f"v(rf{side})"][x.index])) for x in wins]
        idc = [float(np.mean(collector[side][x.index])) for x in wins]
        try:
            residual_v = max(residual_v, settled(vb[side], idc, setup.tau_s))
        except BenchError as exc:
            raise BenchError(f"rf{side}: {exc}") from exc

    # Drive
    a_l = {side: base_lo(w[f"v(rf{side})"][sl], f"rf{side}") for side in SIDES}
    a_rd = abs(tone_phasor(w["v(rfp)"][sl] - w["v(rfn)"][sl], tones.F_RF_HZ))
    if not a_rd > 0:
        raise BenchError("no differential RF tone between rfp and rfn")

    # Differential and common mode at the IF ports
    v_diff = w["v(ifp)"][sl] - w["v(ifn)"][sl]
    v_common = (w["v(ifp)"][sl] + w["v(ifn)"][sl]) / 2
    i_if = tone_phasor(collector["p"][sl] - collector["n"][sl], tones.F_IF_HZ)
    v_if = tone_phasor(v_diff, tones.F_IF_HZ)
    lo_diff_v = abs(tone_phasor(v_diff, tones.F_LO_HZ))
    lo_common_v = abs(tone_phasor(v_common, tones.F_LO_HZ))
    if not (lo_diff_v > 0 and lo_common_v > 0):
        raise BenchError(f"no LO at the IF ports to reject: {lo_common_v:g} V common, {lo_diff_v:g} V differential")
    lo_rejection_db = 20 * math.log10(lo_common_v / lo_diff_v)

    gmc_ms = abs(i_if) / a_rd * 1e3
    icc_a = float(np.mean(collector["p"][sl] + collector["n"][sl]))
    dc_over_iref = icc_a / setup.iref_a
    return {
        "gmc_ms": gmc_ms,
        "gmc_pass": 1.0 if gmc_ms >= setup.gmc_min_ms * (1 - FLOAT_TOLERANCE) else 0.0,
        "icc_ma": icc_a * 1e3,
        "icc_p_ma": float(np.mean(collector["p"][sl])) * 1e3,
        "icc_n_ma": float(np.mean(collector["n"][sl])) * 1e3,
        "gc_db": 20 * math.log10(abs(v_if) / a_rd),
        "lo_rejection_db": lo_rejection_db,
        "lo_rejection_pass": 1.0 if lo_rejection_db >= LO_REJECTION_MIN_DB * (1 - FLOAT_TOLERANCE) else 0.0,
        "lo_leak_mv": lo_diff_v * 1e3,
        "lo_common_mv": lo_common_v * 1e3,
        "if_offset_mv": abs(float(np.mean(v_diff))) * 1e3,
        "vbp_mv": vb["p"][0] * 1e3,
        "vbn_mv": vb["n"][0] * 1e3,
        "al_mv": min(a_l.values()) * 1e3,
        "alp_mv": a_l["p"] * 1e3,
        "aln_mv": a_l["n"] * 1e3,
        "ard_mv": a_rd * 1e3,
        "iref_headroom_mv": float(np.mean(w["v(vdd)"][sl] - w["v(iref)"][sl])) * 1e3,
        "dc_over_iref": dc_over_iref,
        "ratio_error_pct": abs(dc_over_iref / setup.mirror_ratio - 1) * 100,
        "vb_residual_mv": residual_v * 1e3,
        # LO-on base DC current of both halves and both replica units, which the two R_B carry
        "ib_ua": float(np.mean(base[sl])) * 1e6,
    }


def setup_of(block: blocks.Block) -> PairSetup:
    from pickmixbias.design import load

    cell = load(block.design)
    return PairSetup(
        gmc_min_ms=spec_bound("gmc", "min", block.limits),
        iref_a=cell.loop.iref_a,
        mirror_ratio=cell.mirror_ratio,
        tau_s=spec_bound(TAU_ROW, "max", block.tau_config) * 1e-9,
    )


def measure_conv(run_dir: Path, block: blocks.Block = blocks.MIXER_DIFF) -> dict[str, float]:
    """The pair's conv figures of one run folder."""
    from pickmixbias.benches import start

    t_s, w = read_raw(run_dir / "conv.raw")
    units = read_units(run_dir / UNITS_FILE.format(bench="conv"))
    out = conv_figures(t_s, w, units, setup_of(block))
    told = start.read(run_dir, "conv")
    out.update({"vb_start_mv": told["v_b_v"] * 1e3, "vb_model_mv": told["model_v_b_v"] * 1e3})
    return out


def run_conv(run_dir: Path, block: blocks.Block = blocks.MIXER_DIFF) -> dict[str, float]:
    return measure_conv(run_dir, block)


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

def step_time(t_s: np.ndarray, i_ref: np.ndarray) -> float:
    """When iref crosses halfway up its step, as the mixer's loop figures take it."""
    i0, i1 = float(i_ref[0]), float(i_ref[-1])
    return float(t_s[np.argmax(i_ref > (i0 + i1) / 2)])


def pair_loop_figures(t_s: np.ndarray, w: dict[str, np.ndarray]) -> dict[str, float]:
    """The mixer's loop figures on V_b = the bases' mean, and A_L held at each base."""
    for name in LOOP_NETS:
        if name not in w:
            raise BenchError(f"vector {name} missing from the run")
    mean = {LOOP_BASE: (w["v(rfp)"] + w["v(rfn)"]) / 2, "i(@iref[current])": w["i(@iref[current])"]}
    out = loop_figures(t_s, mean, base=LOOP_BASE, where="the bases' mean")
    t_step = step_time(t_s, w["i(@iref[current])"])
    a_l = {}
    for side in SIDES:
        a_l[side] = lo_amplitude(t_s, w[f"v(rf{side})"], t_step)
        if abs(a_l[side] / A_L_TARGET_V - 1) > A_L_TOLERANCE:
            raise BenchError(f"A_L at rf{side} is {a_l[side] * 1e3:.2f} mV, not 300 mV within 1 %")
    out.update({"al_mv": min(a_l.values()) * 1e3, "alp_mv": a_l["p"] * 1e3, "aln_mv": a_l["n"] * 1e3})
    return out


def run_loop(run_dir: Path, block: blocks.Block = blocks.MIXER_DIFF) -> dict[str, float]:
    t_s, w = read_raw(run_dir / "loop.raw")
    return pair_loop_figures(t_s, w)


def base_capacitance_f(netlist: str, cell: str, hbt: str) -> float:
    """What the LO source sees at a base behind csrc: the devices' share at the HBT corner and the
    netlist's own capacitors on the base, the larger of the two bases. A capacitor between the bases
    carries no LO, which drives both in phase, so it is left out."""
    from pickmixbias.emit import wiring

    if hbt not in BASE_DEVICES_F:
        raise BenchError(f"no base capacitance for HBT corner {hbt!r}; known: {sorted(BASE_DEVICES_F)}")
    try:
        wired = max(wiring.netlist_capacitance(netlist, f"rf{side}", cell, exclude=(f"rf{other}",))
                    for side, other in zip(SIDES, reversed(SIDES)))
    except wiring.WiringError as exc:
        raise BenchError(f"the netlist under test: {exc}") from exc
    return BASE_DEVICES_F[hbt] + wired


def run_hbt() -> str:
    """The HBT corner that signoff gives the run."""
    told = os.environ.get("SIGNOFF_HBT")
    if not told:
        raise BenchError("SIGNOFF_HBT (the run's HBT corner) must be set")
    return told


def prepare_loop(run_dir: Path, netlist: str, block: blocks.Block = blocks.MIXER_DIFF, hbt: str | None = None) -> float:
    """loop_drive.spice: the base's input capacitance, which the deck's LO source is set by."""
    return write_drive(run_dir / LOOP_DRIVE_FILE, netlist, block, hbt or run_hbt())


def prepare_conv(run_dir: Path, netlist: str, block: blocks.Block = blocks.MIXER_DIFF, hbt: str | None = None) -> float:
    """conv_drive.spice, as loop_drive.spice: the extracted pair's base wiring (about 65 fF a base)
    would take A_L 1 % under 0.3 V behind conv's 4 pF blocks at a fixed source."""
    return write_drive(run_dir / CONV_DRIVE_FILE, netlist, block, hbt or run_hbt())


def write_drive(path: Path, netlist: str, block: blocks.Block, hbt: str) -> float:
    c_in_f = base_capacitance_f(netlist, block.cell, hbt)
    path.write_text(
        "* Written by pickmixbias.benches.pairpost: the base's input at 21 GHz as a capacitance, the devices'\n"
        f"* {BASE_DEVICES_F[hbt] * 1e15:g} fF at hbt {hbt} and the netlist's own capacitors on the base.\n"
        f".param c_in_f = {c_in_f:.6e}\n")
    return c_in_f
