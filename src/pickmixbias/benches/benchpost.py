# ------------------------------------------------------------------------------
# benchpost.py
# Figures of the conv and loop benches
# ------------------------------------------------------------------------------
"""Measurements of the benches: read what a deck wrote in its run folder and give the figures.

pickmixbias.benches.benchrun calls these after each ngspice run and prints the figures as `name = number`.
A missing or garbled waveform file, a window that is not whole, a drifting run or an LO
amplitude off its target raises BenchError, which voids the run.
"""

from __future__ import annotations

import dataclasses
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pickmixbias.benches.blocks import MIXER
from pickmixbias.model import tones
from pickmixbias.model.mixer import IfLoad

LIMITS_FILE = MIXER.limits
CONFIG_FILE = MIXER.config
DESIGN_FILE = MIXER.design

# conv: the vectors that benches/conv.sp writes (ASCII rawfile), and the device probes that
# pickmixbias.benches.benchrun saves (conv_probes.spice), named as the netlist names the unit devices:
# collector and base current of every core unit, base current of every replica unit.
CONV_NETS = ("v(rfin)", "v(ifout)", "v(xdut.vbias)", "v(iref)", "v(vdd)", "i(vdd)")
UNIT_PROBE = re.compile(r"^i\(@q\.xdut\.([^.]+)\.qnpn13g2\[(ic|ib)\]\)$")
CONV_OP_COLUMNS = ("v_rfin", "v_vbias")

# Design review R7: a run whose DC current or V_b moves more
# than 0.5 % between the last two 1 ns windows has not settled.
DRIFT_LIMIT = 0.005
# The V_b error left at the window, drift per ns times the loop's time constant, stays under
# 0.5 mV. The time constant is the bound of the loop_tau row of signoff/mixer.toml, which the
# loop bench holds with the envelope it measures (design review R9).
RESIDUAL_LIMIT_V = 0.5e-3
TAU_ROW = "loop_tau"
# The LO amplitude at the base must be the specification's 0.3 V within 1 %.
A_L_TARGET_V = 0.3
A_L_TOLERANCE = 0.01
# Rounding of a figure computed in floating point, not a margin.
FLOAT_TOLERANCE = 1e-9


class BenchError(RuntimeError):
    """A run that can't give a figure."""


def read_wrdata(path: Path, names: tuple[str, ...], min_rows: int = 1) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read an ngspice wrdata file: a (scale, value) pair of columns for each vector."""
    if not path.is_file():
        raise BenchError(f"{path}: waveform file missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"{path}: garbled waveform file: {exc}") from exc
    if data.shape[1] != 2 * len(names):
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {list(names)}")
    if data.shape[0] < min_rows:
        raise BenchError(f"{path}: {data.shape[0]} rows, expected at least {min_rows}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return data[:, 0], {n: data[:, 2 * i + 1] for i, n in enumerate(names)}


def read_raw(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read an ngspice ASCII rawfile of one real plot: the scale and every vector by name."""
    if not path.is_file():
        raise BenchError(f"{path}: waveform file missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        n_vars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        n_points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        i_vars = lines.index("Variables:")
        i_vals = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as exc:
        raise BenchError(f"{path}: garbled rawfile header") from exc
    if any(l.startswith("Flags:") and "complex" in l for l in lines[:i_vars]):
        raise BenchError(f"{path}: a complex plot, expected a real one")
    names = []
    for line in lines[i_vars + 1 : i_vars + 1 + n_vars]:
        parts = line.split()
        if len(parts) < 3:
            raise BenchError(f"{path}: garbled variable line {line!r}")
        names.append(parts[1])
    tokens = " ".join(lines[i_vals + 1 :]).split()
    if len(tokens) != n_points * (n_vars + 1):
        raise BenchError(f"{path}: {len(tokens)} values, expected {n_points * (n_vars + 1)} for {n_points} points")
    try:
        table = np.array(tokens, dtype=float).reshape(n_points, n_vars + 1)
    except ValueError as exc:
        raise BenchError(f"{path}: a value is not a number") from exc
    if not np.all(np.isfinite(table[:, 1:])):
        raise BenchError(f"{path}: a value is not finite")
    if not np.array_equal(table[:, 0], np.arange(n_points)):
        raise BenchError(f"{path}: point indices out of order")
    return table[:, 1], {n: table[:, 2 + i] for i, n in enumerate(names[1:])}


def unit_currents(vectors: dict[str, np.ndarray]) -> tuple[np.ndarray, np.ndarray]:
    """Collector current summed over the core units, base current summed over the core and replica units.

    The core units are those with a collector probe; every one of them must have a base probe too,
    and at least one unit (the replica) has a base probe alone.
    """
    probes: dict[str, dict[str, np.ndarray]] = {}
    for name, v in vectors.items():
        m = UNIT_PROBE.match(name)
        if m:
            probes.setdefault(m.group(2), {})[m.group(1)] = v
    collector, base = probes.get("ic", {}), probes.get("ib", {})
    if not collector:
        raise BenchError(f"no core collector-current probe in the run (names: {sorted(vectors)[:8]} ...)")
    if not set(collector) <= set(base):
        raise BenchError(f"no base-current probe of core units {sorted(set(collector) - set(base))}")
    if not set(base) - set(collector):
        raise BenchError("no replica base-current probe in the run")
    return np.sum(list(collector.values()), axis=0), np.sum(list(base.values()), axis=0)


@dataclass(frozen=True)
class Window:
    """One window of whole cycles: its samples and its sample count."""

    index: slice
    samples: int


def last_windows(t_s: np.ndarray, count: int) -> list[Window]:
    """The last `count` windows of tones.WINDOW_S at tones.STEP_S, newest first."""
    n = tones.samples_per_window()
    if t_s.size < count * n + 1:
        raise BenchError(f"{t_s.size} samples, need {count * n + 1} for {count} windows")
    steps = np.diff(t_s[-(count * n + 1):])
    if not np.allclose(steps, tones.STEP_S, rtol=1e-3, atol=0):
        raise BenchError(f"samples are not uniform at {tones.STEP_S} s; linearize the run")
    end = t_s.size - 1  # the last sample closes the newest window
    return [Window(slice(end - (k + 1) * n, end - k * n), n) for k in range(count)]


def tone_phasor(x: np.ndarray, f_hz: float) -> complex:
    """Complex amplitude (peak) of a tone in one window of whole cycles."""
    n = x.size
    k = tones.bin_of(f_hz)
    return complex(2.0 * np.fft.rfft(x)[k] / n)


def spec_bound(name: str, bound: str, path: Path) -> float:
    """The min or max of a [[spec]] row of a configuration or limits file."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise BenchError(f"{path}: can't read it: {exc}") from exc
    for row in data.get("spec", []):
        if row.get("name") == name and bound in row:
            return float(row[bound])
    raise BenchError(f"{path}: no row {name!r} with a {bound}")


def spec_min(name: str, path: Path = LIMITS_FILE) -> float:
    """The min of a row of the specification."""
    return spec_bound(name, "min", path)


def spec_max(name: str, path: Path = CONFIG_FILE) -> float:
    """The max of a row of the project's own configuration."""
    return spec_bound(name, "max", path)


@dataclass(frozen=True)
class ConvSetup:
    """What the conv figures need from the design and the specification."""

    gmc_min_ms: float  # the gmc row's limit, for gmc_pass
    if_node: IfLoad  # R_IF and every capacitance at ifout, the junctions taken at the run's own levels
    iref_a: float  # the design's one reference current
    mirror_ratio: float  # drawn: core units over replica units
    tau_s: float  # bound of the loop's time constant


def relative_move(new: float, old: float) -> float:
    if old == 0:
        return math.inf if new != 0 else 0.0
    return abs(new - old) / abs(old)


def input_tones(v_rfin: np.ndarray) -> tuple[float, float]:
    """A_L and A_R at rfin over one window; raises BenchError unless A_L is 300 mV within 1 % and an RF tone is there."""
    a_l = abs(tone_phasor(v_rfin, tones.F_LO_HZ))
    a_r = abs(tone_phasor(v_rfin, tones.F_RF_HZ))
    if abs(a_l / A_L_TARGET_V - 1) > A_L_TOLERANCE:
        raise BenchError(f"A_L at rfin is {a_l * 1e3:.2f} mV, not 300 mV within 1 %")
    if a_r <= 0:
        raise BenchError("no RF tone at rfin")
    return a_l, a_r


def settled(vb: list[float], idc: list[float], tau_s: float) -> float:
    """V_b left to settle, from window means newest first; raises BenchError on a run still moving."""
    for label, values in (("collector DC current", idc), ("V_b", vb)):
        move = relative_move(values[0], values[1])
        if move > DRIFT_LIMIT:
            raise BenchError(f"not settled: {label} moved {move * 100:.3f} % between the last two windows (limit 0.5 %)")
    residual_v = abs(vb[0] - vb[1]) * (tau_s / tones.WINDOW_S)
    if residual_v > RESIDUAL_LIMIT_V:
        raise BenchError(f"not settled: V_b drifts {abs(vb[0] - vb[1]) * 1e3:.4f} mV/ns; x tau {tau_s * 1e9:.0f} ns = "
                         f"{residual_v * 1e3:.3f} mV left (limit 0.5 mV)")
    return residual_v


def conv_figures(
    t_s: np.ndarray,
    w: dict[str, np.ndarray],
    op: dict[str, np.ndarray],
    setup: ConvSetup,
) -> dict[str, float]:
    """Figures of the conv bench; raises BenchError on a run that is not settled or not at A_L."""
    wins = last_windows(t_s, 3)
    for name in CONV_NETS:
        if name not in w:
            raise BenchError(f"vector {name} missing from the run")
    ic, ib = unit_currents(w)
    newest, prior, oldest = wins
    sl = newest.index

    vb = [float(np.mean(w["v(rfin)"][x.index])) for x in wins]
    idc = [float(np.mean(ic[x.index])) for x in wins]
    residual_v = settled(vb, idc, setup.tau_s)

    a_l, a_r = input_tones(w["v(rfin)"][sl])
    ic_if = tone_phasor(ic[sl], tones.F_IF_HZ)
    v_if = tone_phasor(w["v(ifout)"][sl], tones.F_IF_HZ)
    # Second measurement: R_IF's IF current less what the node's capacitance takes, the core's
    # junctions included because the probe holds no charge current. R_IF's current is read across
    # it, since i(vdd) also carries the loop's own IF current (loop_if_ua) through R_Z.
    c_node_f = float(setup.if_node.capacitance_f(float(np.mean(w["v(ifout)"][sl])), vb[0]))
    i_rif = (tone_phasor(w["v(vdd)"][sl], tones.F_IF_HZ) - v_if) / setup.if_node.r_ohm
    i_loop = -tone_phasor(w["i(vdd)"][sl], tones.F_IF_HZ) - i_rif
    ic_if_supply = i_rif - 1j * 2 * math.pi * tones.F_IF_HZ * c_node_f * v_if
    gmc_ms = abs(ic_if) / a_r * 1e3
    vb_off = float(op["v_rfin"][0])
    # The source that feeds iref hangs from vdd; its room is vdd less the port's level.
    headroom_v = float(np.mean(w["v(vdd)"][sl] - w["v(iref)"][sl]))
    dc_over_iref = idc[0] / setup.iref_a
    return {
        "gmc_ms": gmc_ms,
        "gmc_supply_ms": abs(ic_if_supply) / a_r * 1e3,
        "c_ifout_ff": c_node_f * 1e15,
        "loop_if_ua": abs(i_loop) * 1e6,
        "icc_ma": idc[0] * 1e3,
        "gc_db": 20 * math.log10(abs(v_if) / a_r),
        "gmc_pass": 1.0 if gmc_ms >= setup.gmc_min_ms * (1 - FLOAT_TOLERANCE) else 0.0,
        "al_mv": a_l * 1e3,
        "ar_mv": a_r * 1e3,
        "ipk_ma": float(np.max(ic[sl])) * 1e3,
        "vb_mv": vb[0] * 1e3,
        # LO-on base DC current of core and replica, which R_B carries (design review R6). The
        # devices' own static currents, because the mean of the R_B drop also holds the charge
        # currents' Newton error, which grows as the time step shrinks.
        "ib_ua": float(np.mean(ib[sl])) * 1e6,
        "vb_shift_mv": (vb_off - vb[0]) * 1e3,
        "vb_residual_mv": residual_v * 1e3,
        "drift_pct": relative_move(idc[0], idc[1]) * 100,
        "iref_headroom_mv": headroom_v * 1e3,
        "dc_over_iref": dc_over_iref,
        "ratio_error_pct": abs(dc_over_iref / setup.mirror_ratio - 1) * 100,
    }


def measure_conv(run_dir: Path, cap_corner: str, hbt_corner: str | None = None, res_corner: str | None = None,
                 netlist: Path | None = None) -> dict[str, float]:
    """The conv figures of one run folder.

    The node at ifout holds the design's C_LO at the CAP corner, the bench's 20 fF, the capacitors
    that the netlist under test (run_dir/cells.spice unless given) has at ifout, and the card's
    junctions of the core at the HBT corner; R_IF is taken at the RES corner. Both corners are
    the CAP corner unless given.
    """
    from pickmixbias.emit import wiring
    from pickmixbias.design import load

    t_s, w = read_raw(run_dir / "conv.raw")
    _, op = read_wrdata(run_dir / "conv_op.txt", CONV_OP_COLUMNS)
    netlist = run_dir / "cells.spice" if netlist is None else Path(netlist)
    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise BenchError(f"{netlist}: the netlist under test can't be read ({exc})") from exc
    try:
        wiring_f = wiring.netlist_capacitance(text, "ifout")
    except wiring.WiringError as exc:
        raise BenchError(f"{netlist}: {exc}") from exc
    cell = load(DESIGN_FILE)
    node = IfLoad.of_cell(cell, cap_corner, hbt_corner=hbt_corner or cap_corner, wiring_f=wiring_f)
    setup = ConvSetup(
        gmc_min_ms=spec_min("gmc"),
        if_node=dataclasses.replace(node, r_ohm=cell.r_if.r_ohm(res_corner or cap_corner)),
        iref_a=cell.loop.iref_a,
        mirror_ratio=cell.mirror_ratio,
        tau_s=spec_max(TAU_ROW) * 1e-9,
    )
    out = conv_figures(t_s, w, op, setup)
    out.update(start_figures(run_dir))
    return out


def start_figures(run_dir: Path) -> dict[str, float]:
    """The V_b that the run started from and the model's settled V_b, from the run's start file."""
    from pickmixbias.benches import start

    told = start.read(run_dir, "conv")
    return {"vb_start_mv": told["v_b_v"] * 1e3, "vb_model_mv": told["model_v_b_v"] * 1e3}


def run_conv(run_dir: Path) -> dict[str, float]:
    """measure_conv at the corners signoff gives the run, on its netlist."""
    told = {name: os.environ.get(name) for name in ("SIGNOFF_CAP", "SIGNOFF_HBT", "SIGNOFF_RES", "SIGNOFF_NETLIST")}
    missing = [name for name, value in told.items() if not value]
    if missing:
        raise BenchError(f"{', '.join(missing)} (the run's corners and netlist) must be set")
    return measure_conv(run_dir, told["SIGNOFF_CAP"], told["SIGNOFF_HBT"], told["SIGNOFF_RES"],
                        Path(told["SIGNOFF_NETLIST"]))


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

LOOP_NETS = ("v(rfin)", "i(@iref[current])")
# The deck writes ngspice's own time points (no linearize), at most this far apart (its tmax).
LOOP_MAX_STEP_S = 2e-12
LO_PERIOD_S = 1 / tones.F_LO_HZ
SETTLE_BAND = 0.05  # settling time: the last exit from 5 % of the step
ENVELOPE_BAND = (0.02, 0.3)  # |error| range the envelope time constant is fitted over
PRE_STEP_DRIFT = 0.1  # V_b may move at most 10 % of the step in the 8 ns before it
PRE_STEP_S = 8e-9
FINAL_S = 5e-9  # the final value: the mean over the last 5 ns
# The scatter of the per-period V_b about its trend over the 8 ns before the step, peak to peak:
# what the time step leaves of the LO in each period's mean. Over 2 % of the step, the overshoot
# could be off by a point, and the run is void.
RIPPLE_LIMIT = 0.02


def period_means(t_s: np.ndarray, v: np.ndarray, period_s: float) -> tuple[np.ndarray, np.ndarray]:
    """Mean of v over each whole period k * period_s to (k + 1) * period_s inside t_s, and its centre.

    v is taken as linear between its samples, as the simulator's time points give it, and
    integrated exactly, so the mean of a whole period holds no LO and none of its harmonics
    beyond what the time step leaves.
    """
    area = np.concatenate([[0.0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t_s))])
    edges = np.arange(math.ceil(t_s[0] / period_s), math.floor(t_s[-1] / period_s) + 1) * period_s
    if edges.size < 2:
        raise BenchError("the run holds no whole LO period")
    i = np.clip(np.searchsorted(t_s, edges, side="right") - 1, 0, t_s.size - 2)
    into = edges - t_s[i]
    v_edge = v[i] + (v[i + 1] - v[i]) / (t_s[i + 1] - t_s[i]) * into
    area_edge = area[i] + into * (v[i] + v_edge) / 2
    return (edges[:-1] + edges[1:]) / 2, np.diff(area_edge) / period_s


def lo_amplitude(t_s: np.ndarray, v: np.ndarray, end_s: float, periods: int = 21, harmonics: int = 5) -> float:
    """Peak amplitude of the LO over the whole LO periods that end at the last period edge before end_s.

    A least-squares fit of DC and the LO's first harmonics to the samples themselves: linear
    interpolation between time points 2 ps apart would take 0.6 % off a 21 GHz sine.
    """
    stop = math.floor(end_s / LO_PERIOD_S * (1 + FLOAT_TOLERANCE)) * LO_PERIOD_S
    start = stop - periods * LO_PERIOD_S
    if start < t_s[0]:
        raise BenchError("the run keeps too little before the step to read A_L")
    keep = (t_s >= start) & (t_s <= stop)
    phase = 2 * math.pi * tones.F_LO_HZ * t_s[keep]
    columns = [np.ones(phase.size)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    coef, *_ = np.linalg.lstsq(np.column_stack(columns), v[keep], rcond=None)
    return float(math.hypot(coef[1], coef[2]))


def loop_figures(t_s: np.ndarray, w: dict[str, np.ndarray], base: str = "v(rfin)",
                 where: str = "rfin") -> dict[str, float]:
    """Overshoot, settling time and envelope time constant of V_b after the step of iref.

    V_b is the mean of the base's vector (v(rfin)) over each LO period (design review R20): the
    loop at 1 pF rings at about 1.5 ns, which a mean over a longer window would cut. `where`
    names the base in messages.
    """
    for name in (base, *LOOP_NETS[1:]):
        if name not in w:
            raise BenchError(f"vector {name} missing from the run")
    steps = np.diff(t_s)
    if t_s.size < 2 or not np.all(steps > 0):
        raise BenchError("time does not increase from sample to sample")
    if np.max(steps) > LOOP_MAX_STEP_S * (1 + 1e-3):
        raise BenchError(f"a time step of {np.max(steps) * 1e12:.3f} ps, over the deck's {LOOP_MAX_STEP_S * 1e12:g} ps")
    t, vb = period_means(t_s, w[base], LO_PERIOD_S)
    i_ref = w["i(@iref[current])"]
    i0, i1 = float(i_ref[0]), float(i_ref[-1])
    if not i1 > i0 > 0:
        raise BenchError(f"iref does not step up: {i0 * 1e6:.3f} uA to {i1 * 1e6:.3f} uA")
    t_step = float(t_s[np.argmax(i_ref > (i0 + i1) / 2)])
    if t_step - PRE_STEP_S < t[0]:
        raise BenchError("the run keeps too little before the step")

    before = float(vb[np.nonzero(t + LO_PERIOD_S / 2 <= t_step * (1 + FLOAT_TOLERANCE))[0][-1]])  # the last whole period before it
    final = float(np.mean(vb[t > t[-1] - FINAL_S]))
    step = final - before
    if step <= 0:
        raise BenchError(f"V_b moved {step * 1e3:.4f} mV for a rise of iref; the loop is not holding it")
    drift = before - float(np.interp(t_step - PRE_STEP_S, t, vb))
    if abs(drift) > PRE_STEP_DRIFT * step:
        raise BenchError(f"not settled before the step: V_b moved {drift * 1e3:.4f} mV in {PRE_STEP_S * 1e9:.0f} ns, "
                         f"over {PRE_STEP_DRIFT * 100:.0f} % of the {step * 1e3:.4f} mV step")
    pre = (t > t_step - PRE_STEP_S) & (t < t_step)
    scatter = vb[pre] - np.polyval(np.polyfit(t[pre], vb[pre], 1), t[pre])
    ripple = float(np.ptp(scatter)) / step
    if ripple > RIPPLE_LIMIT:
        raise BenchError(f"V_b per LO period scatters {ripple * 100:.2f} % of the step before it "
                         f"(limit {RIPPLE_LIMIT * 100:.0f} %); the time step is too coarse")

    after = t > t_step
    err = (vb[after] - final) / step
    t_after = t[after] - t_step
    outside = np.nonzero(np.abs(err) > SETTLE_BAND)[0]
    settle_s = float(t_after[outside[-1]]) if outside.size else 0.0
    if settle_s > t[-1] - t_step - 2 * FINAL_S:
        raise BenchError(f"not settled within the run: V_b still {abs(err[outside[-1]]) * 100:.1f} % off at its end")
    low, high = ENVELOPE_BAND
    ring = (np.abs(err) >= low) & (np.abs(err) <= high)
    if not np.any(ring):
        raise BenchError("no sample of the settling to fit the envelope on")
    tau_s = float(np.max(t_after[ring] / np.log(1 / np.abs(err[ring]))))

    # LO amplitude over the last whole LO periods before the step; held to A_L_TARGET_V like conv's
    a_l = lo_amplitude(t_s, w[base], t_step)
    if abs(a_l / A_L_TARGET_V - 1) > A_L_TOLERANCE:
        raise BenchError(f"A_L at {where} is {a_l * 1e3:.2f} mV, not 300 mV within 1 %")
    return {
        "step_mv": step * 1e3,
        "overshoot_pct": max(0.0, float(np.max(err))) * 100,
        "settle_ns": settle_s * 1e9,
        "tau_ns": tau_s * 1e9,
        "vb_mv": before * 1e3,
        "al_mv": a_l * 1e3,
        "ripple_pct": ripple * 100,
    }


def run_loop(run_dir: Path) -> dict[str, float]:
    t_s, w = read_raw(run_dir / "loop.raw")
    return loop_figures(t_s, w)


BENCHES = {"conv": run_conv, "loop": run_loop}
