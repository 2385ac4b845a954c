# ------------------------------------------------------------------------------
# p1db.py
# Input-referred 1 dB compression, model against ngspice
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pickmixbias.model import device, linearity
from pickmixbias.model.linearity import A_R_REFERENCE_V, COMPRESSION_DB, ModelIp1db, held, ip1db
from pickmixbias.model import tones
from pickmixbias.benches.benchpost import (TAU_ROW, BenchError, input_tones, last_windows, read_wrdata, settled,
                                          spec_max, tone_phasor)

# Bench: the RF source's amplitude at each step, the first as conv's run, then one every HOLD_S
STEP_SOURCE_V = (0.00204, 0.016, 0.024, 0.032, 0.040, 0.048, 0.056, 0.064)
FIRST_END_S = 40e-9
WINDOWS_S = 3.1e-9         # kept before each step's end: three 1 ns windows and the 0.1 ns the cut needs
HOLD_S = 20e-9
EDGE_S = 0.5e-9            # amplitude ramp at the start of a step
REFERENCE_TOLERANCE = 0.05  # the first step's A_R at the base against A_R_REFERENCE_V
END_TOLERANCE_S = 0.25e-12
STEP_NETS = ("v(rfin)", "v(ifout)", "v(xdut.vbias)", "icore")


# ==============================================================================
# The 1 dB point of the steps
# ==============================================================================

def crossing(a_r_v, gain_db, level_db: float) -> float:
    """linearity.crossing, failing as the bench does."""
    try:
        return linearity.crossing(a_r_v, gain_db, level_db)
    except device.ModelError as exc:
        raise BenchError(str(exc)) from exc


# ==============================================================================
# The bench
# ==============================================================================

@dataclass(frozen=True)
class Schedule:
    """Amplitude steps inside one transient: the first read before first_end_s, then one every hold_s.

    The bench NAME's deck includes NAME_steps.spice (the source's PWL and the ngspice variables
    NAME_ends, NAME_stop, NAME_keep and NAME_icore); NAME_steps.txt lists each step's end in ps
    and its amplitude for the post script.
    """
    name: str
    first_end_s: float
    hold_s: float
    edge_s: float       # amplitude ramp at the start of a step
    least: int          # steps a run must hold

    @property
    def spice_file(self) -> str:
        return f"{self.name}_steps.spice"

    @property
    def table_file(self) -> str:
        return f"{self.name}_steps.txt"

    def ends_s(self, count: int) -> list[float]:
        return [self.first_end_s + k * self.hold_s for k in range(count)]

    def pwl(self, amplitudes_v) -> str:
        """PWL points of the amplitude: each step ramps over edge_s from the end of the one before."""
        ends = self.ends_s(len(amplitudes_v))
        points = [(0.0, amplitudes_v[0])]
        for end, amplitude in zip(ends, amplitudes_v[1:]):
            points += [(end, points[-1][1]), (end + self.edge_s, amplitude)]
        points.append((ends[-1], amplitudes_v[-1]))
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)

    def write(self, run_dir: Path, about: str, probes: str, amplitudes_v) -> list[str]:
        """Write both files into the run folder; the steps' ends in ps, as the step files are named."""
        times = self.ends_s(len(amplitudes_v))
        ends = [f"{round(t * 1e12)}" for t in times]  # in ps: ngspice rewrites 1.3e-07 as 1.3E-07 in a file name
        n = self.name
        (run_dir / self.spice_file).write_text(
            f"* Written by pickmixbias.benches.benchrun: {about} and the core's collector current.\n"
            f"vamp amp 0 pwl({self.pwl(amplitudes_v)})\n"
            f".control\nset {n}_ends = ( {' '.join(ends)} )\nset {n}_stop = {times[-1]:.6g}\n"
            f"set {n}_keep = {times[0] - WINDOWS_S:.6g}\n"
            f"set {n}_icore = ( {' '.join(core_sum(probes))} )\n.endc\n")
        (run_dir / self.table_file).write_text("".join(f"{e} {a:.6g}\n" for e, a in zip(ends, amplitudes_v)))
        return ends

    def read(self, run_dir: Path) -> list[tuple[str, float]]:
        """Each step's end in ps and its amplitude, from the run folder; at least `least` steps that rise."""
        path = run_dir / self.table_file
        if not path.is_file():
            raise BenchError(f"{path}: the run's steps are missing")
        steps = []
        for line in path.read_text().splitlines():
            words = line.split()
            try:
                if len(words) != 2:
                    raise ValueError(line)
                steps.append((words[0], float(words[1])))
                float(words[0])
            except ValueError as exc:
                raise BenchError(f"{path}: garbled steps file at {line!r}") from exc
        ends = [float(end) for end, _ in steps]
        if len(steps) < self.least or any(b <= a for a, b in zip(ends, ends[1:])):
            raise BenchError(f"{path}: fewer than {self.least} steps, or their ends do not rise")
        return steps


SCHEDULE = Schedule("p1db", FIRST_END_S, HOLD_S, EDGE_S, least=2)
STEPS_FILE = SCHEDULE.spice_file
STEPS_TABLE = SCHEDULE.table_file


def step_ends_s(count: int = len(STEP_SOURCE_V)) -> list[float]:
    return SCHEDULE.ends_s(count)


def source_pwl(amplitudes_v=STEP_SOURCE_V) -> str:
    return SCHEDULE.pwl(amplitudes_v)


def core_sum(probes: str) -> list[str]:
    """The sum of the core units' collector currents, as words of an ngspice expression."""
    collectors = [w for line in probes.splitlines() if line.startswith(".save")
                  for w in line.split()[1:] if w.endswith("[ic]")]
    if not collectors:
        raise BenchError("no core collector-current probe to sum")
    return " + ".join(collectors).split()


def prepare(run_dir: Path, probes: str, amplitudes_v=STEP_SOURCE_V) -> list[str]:
    """Write the steps and the core's current for benches/p1db.sp into the run folder."""
    return SCHEDULE.write(run_dir, "the RF amplitude's steps", probes, amplitudes_v)


def read_steps(run_dir: Path) -> list[tuple[str, float]]:
    return SCHEDULE.read(run_dir)


def step_windows(t_s: np.ndarray, w: dict[str, np.ndarray], end_s: float, tau_s: float):
    """A step's last three windows, newest first, and the V_b left to settle; the step's samples must end
    at end_s, and V_b and the core's DC current must have settled by conv's rules."""
    if abs(t_s[-1] - end_s) > END_TOLERANCE_S:
        raise BenchError(f"the step's samples end at {t_s[-1] * 1e9:.4f} ns, not at its end {end_s * 1e9:.4f} ns")
    wins = last_windows(t_s, 3)
    vb = [float(np.mean(w["v(rfin)"][x.index])) for x in wins]
    idc = [float(np.mean(w["icore"][x.index])) for x in wins]
    return wins, settled(vb, idc, tau_s)


def step_figures(t_s: np.ndarray, w: dict[str, np.ndarray], end_s: float, tau_s: float) -> dict[str, float]:
    """A_R, G_c, gm_c, DC current and V_b of one step, over its last window; the step must have settled."""
    wins, residual_v = step_windows(t_s, w, end_s, tau_s)
    vb = [float(np.mean(w["v(rfin)"][x.index])) for x in wins]
    idc = [float(np.mean(w["icore"][x.index])) for x in wins]

    sl = wins[0].index
    a_l, a_r = input_tones(w["v(rfin)"][sl])
    v_if = abs(tone_phasor(w["v(ifout)"][sl], tones.F_IF_HZ))
    i_if = abs(tone_phasor(w["icore"][sl], tones.F_IF_HZ))
    return {
        "a_r_v": a_r,
        "a_l_v": a_l,
        "gc_db": 20 * math.log10(v_if / a_r),
        "gmc_s": i_if / a_r,
        "i_dc_a": idc[0],
        "v_b_v": vb[0],
        "v_bias_v": float(np.mean(w["v(xdut.vbias)"][sl])),
        "residual_v": residual_v,
    }


def figures(steps: list[dict[str, float]], model: ModelIp1db | None = None,
            model_db: np.ndarray | None = None) -> dict[str, float]:
    """ip1db_mv and each step's figures; the first step is the 2 mV reference."""
    if len(steps) < 2:
        raise BenchError(f"{len(steps)} steps, need the reference and at least one more")
    a_r = np.array([s["a_r_v"] for s in steps])
    if abs(a_r[0] / A_R_REFERENCE_V - 1) > REFERENCE_TOLERANCE:
        raise BenchError(f"the reference step's A_R is {a_r[0] * 1e3:.3f} mV, not {A_R_REFERENCE_V * 1e3:g} mV "
                         f"within {REFERENCE_TOLERANCE * 100:.0f} %")
    gain = np.array([s["gc_db"] for s in steps]) - steps[0]["gc_db"]
    ip1db_v = crossing(a_r, gain, -COMPRESSION_DB)
    out = {"ip1db_mv": ip1db_v * 1e3}
    for k, s in enumerate(steps):
        out[f"ar_mv_{k}"] = s["a_r_v"] * 1e3
        out[f"gc_db_{k}"] = s["gc_db"]
        out[f"compression_db_{k}"] = float(gain[k])
        out[f"gmc_ms_{k}"] = s["gmc_s"] * 1e3
        out[f"icc_ma_{k}"] = s["i_dc_a"] * 1e3
        out[f"vb_mv_{k}"] = s["v_b_v"] * 1e3
        if model_db is not None:
            out[f"compression_model_db_{k}"] = float(model_db[k])
    out["vb_residual_mv"] = max(s["residual_v"] for s in steps) * 1e3
    out["icc_move_pct"] = float(np.ptp([s["i_dc_a"] for s in steps]) / steps[0]["i_dc_a"] * 100)
    if model is not None:
        out["ip1db_model_mv"] = model.refined_v * 1e3
        out["ip1db_paper_mv"] = model.paper_v * 1e3
        out["ip1db_model_error_db"] = abs(20 * math.log10(model.refined_v / ip1db_v))
        out["vb_model_mv"] = model.v_b_v * 1e3
    return out


def step_file(run_dir: Path, end: str) -> Path:
    return run_dir / f"p1db_{end}.txt"


def measure(run_dir: Path, corners, tau_s: float | None = None) -> dict[str, float]:
    """The p1db figures of one run folder, with the model's at the run's corners."""
    from pickmixbias.benches.benchpost import DESIGN_FILE
    from pickmixbias.design import load
    from pickmixbias.benches.peak import fit_of, model_load

    tau_s = spec_max(TAU_ROW) * 1e-9 if tau_s is None else tau_s
    steps = []
    for end, _ in read_steps(run_dir):
        t_s, w = read_wrdata(step_file(run_dir, end), STEP_NETS, min_rows=2)
        steps.append(step_figures(t_s, w, float(end) * 1e-12, tau_s))
    cell = load(DESIGN_FILE)
    fit = fit_of(cell, corners)
    try:
        model = ip1db(fit, model_load(cell, fit, corners), cell.loop.i_dc_a)
        curve = held(fit, [s["a_r_v"] for s in steps], cell.loop.i_dc_a, model.v_c_v, start_v=model.v_b_v)
    except device.ModelError as exc:
        raise BenchError(f"the model's IP1dB: {exc}") from exc
    return figures(steps, model, curve.db(model.reference_s))


def run_p1db(run_dir: Path) -> dict[str, float]:
    from pickmixbias.benches.peak import run_corners

    return measure(run_dir, run_corners())
