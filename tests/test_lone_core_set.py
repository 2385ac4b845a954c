# ------------------------------------------------------------------------------
# test_lone_core_set.py
# The model's G_c against the lone core's stored ngspice set
# ------------------------------------------------------------------------------

from __future__ import annotations

import importlib.util
import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import lone_core as lc
from lone_core import SetError
from pickmixbias.design import load
from pickmixbias.fitter import fitfile
from pickmixbias.model import device, mixer

SETS = [(corner, temp_c) for temp_c in lc.TEMPS_C for corner in lc.CORNERS]
SET_IDS = [f"{corner}-{lc.temp_tag(temp_c)}" for corner, temp_c in SETS]
REFERENCE = lc.set_path("typ", 27.0)

GC_TOLERANCE_DB = 1.0
PEAK_TOLERANCE_V = 10e-3


# ==============================================================================
# Reader
# ==============================================================================

def mutated(tmp_path: Path, change) -> Path:
    lines = REFERENCE.read_text().splitlines()
    path = tmp_path / "set.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def column_line(lines: list[str]) -> int:
    return next(i for i, line in enumerate(lines) if not line.startswith("#"))


def replace_field(lines: list[str], row: int, column: str, text: str) -> list[str]:
    k = column_line(lines)
    index = list(lc.COLUMNS).index(column)
    fields = lines[k + 1 + row].split(",")
    fields[index] = text
    return lines[:k + 1 + row] + [",".join(fields)] + lines[k + 2 + row:]


def drop_column(lines: list[str], column: str) -> list[str]:
    k = column_line(lines)
    index = list(lc.COLUMNS).index(column)
    return lines[:k] + [",".join(f for i, f in enumerate(line.split(",")) if i != index) for line in lines[k:]]


def swap_rows(lines: list[str], first: int) -> list[str]:
    k = column_line(lines) + 1 + first
    return lines[:k] + [lines[k + 1], lines[k]] + lines[k + 2:]


def set_figure(lines: list[str], name: str, text: str | None) -> list[str]:
    out = []
    for line in lines:
        if line.startswith(f"# {name} = "):
            if text is None:
                continue
            line = f"# {name} = {text}"
        out.append(line)
    return out


def test_reader_reads_the_reference() -> None:
    core = lc.read(REFERENCE)
    assert list(core.columns) == list(lc.COLUMNS)
    assert core.figures["corner"] == "typ" and core.figures["temp_c"] == 27.0
    assert core.columns["v_b_v"].size >= 3


@pytest.mark.parametrize("change", [
    pytest.param(lambda lines: [], id="empty"),
    pytest.param(lambda lines: [line for line in lines if line.startswith("#")], id="no-column-line"),
    pytest.param(lambda lines: drop_column(lines, "drift"), id="missing-column"),
    pytest.param(lambda lines: [line.replace("gc_db,", "gc_dB,") for line in lines], id="garbled-column"),
    pytest.param(lambda lines: [line if line.startswith("#") else line + ",0" for line in lines], id="extra-column"),
    pytest.param(lambda lines: replace_field(lines, 2, "gc_db", "7.1x"), id="garbled-number"),
    pytest.param(lambda lines: replace_field(lines, 2, "gc_db", ""), id="empty-field"),
    pytest.param(lambda lines: replace_field(lines, 2, "gc_db", "nan"), id="nan"),
    pytest.param(lambda lines: replace_field(lines, 2, "idc_a", "inf"), id="inf"),
    pytest.param(lambda lines: lines[:column_line(lines) + 3] + [lines[column_line(lines) + 3].rsplit(",", 1)[0]]
                 + lines[column_line(lines) + 4:], id="short-row"),
    pytest.param(lambda lines: swap_rows(lines, 3), id="out-of-order"),
    pytest.param(lambda lines: replace_field(lines, 4, "v_b_v", lines[column_line(lines) + 4].split(",")[0]),
                 id="repeated-v_b"),
    pytest.param(lambda lines: lines[:column_line(lines) + 3], id="two-points"),
    pytest.param(lambda lines: lines[:column_line(lines) + 3] + ["# a note"] + lines[column_line(lines) + 3:],
                 id="comment-among-points"),
    pytest.param(lambda lines: set_figure(lines, "edge_v_b_v", None), id="missing-figure"),
    pytest.param(lambda lines: set_figure(lines, "kit_sha256", None), id="missing-text-figure"),
    pytest.param(lambda lines: set_figure(lines, "edge_v_b_v", "0.6x"), id="garbled-figure"),
    pytest.param(lambda lines: set_figure(lines, "peak_v_b_v", "nan"), id="nan-figure"),
    pytest.param(lambda lines: set_figure(lines, "corner", "xcs"), id="unknown-corner"),
    pytest.param(lambda lines: lines[:3] + ["# runs = 12"] + lines[3:], id="repeated-figure"),
])
def test_reader_fails_on_a_damaged_set(tmp_path: Path, change) -> None:
    with pytest.raises(SetError):
        lc.read(mutated(tmp_path, change))


def test_reader_fails_on_a_missing_file(tmp_path: Path) -> None:
    with pytest.raises(SetError, match="no such file"):
        lc.read(tmp_path / "npn13g2_nx1x8_typ_27c.csv")


# ==============================================================================
# Figures of one run
# ==============================================================================

N = lc.samples_per_window()
IDC_A = 2.0e-3
V_C_IF_V = 5e-3


def tran_file(tmp_path: Path, a_l: float = lc.A_L_V, a_r: float = lc.A_R_V, drift: float = 0.0,
              rows: int = 2 * N + 2, columns: int = 8) -> Path:
    t = 2.0e-9 + lc.STEP_S * np.arange(rows)
    v_b = 0.6 + a_l * np.sin(2 * np.pi * lc.F_LO_HZ * t) + a_r * np.sin(2 * np.pi * lc.F_RF_HZ * t)
    v_c = 0.5 + 0.1 * np.sin(2 * np.pi * lc.F_LO_HZ * t) + V_C_IF_V * np.sin(2 * np.pi * lc.F_IF_HZ * t)
    i_supply = np.full(rows, -IDC_A)
    i_supply[-2 * N - 1:-N - 1] = -IDC_A / (1 + drift)
    i_core = IDC_A * (1 + np.cos(2 * np.pi * lc.F_LO_HZ * t))
    data = np.column_stack([t, v_b, t, v_c, t, i_supply, t, i_core])[:, :columns]
    path = tmp_path / "tran.txt"
    np.savetxt(path, data, fmt="%.12e")
    return path


def test_measure_reads_the_figures(tmp_path: Path) -> None:
    figures = lc.measure(tran_file(tmp_path), 0.6)
    assert list(figures) == list(lc.COLUMNS)
    assert figures["gc_db"] == pytest.approx(20 * math.log10(V_C_IF_V / lc.A_R_V), abs=1e-6)
    assert figures["idc_a"] == pytest.approx(IDC_A, rel=1e-9)
    assert figures["v_c_v"] == pytest.approx(0.5, abs=1e-9)
    assert figures["low_v"] == pytest.approx(0.5 - 0.1 - V_C_IF_V, abs=1e-9)
    assert figures["margin_v"] == pytest.approx(0.5 - 0.1 - V_C_IF_V - (0.6 + lc.A_L_V - lc.HEADROOM_V), abs=1e-9)
    assert figures["i_pk_unit_a"] == pytest.approx(2 * IDC_A / lc.UNITS, rel=1e-6)


@pytest.mark.parametrize("drift", [0.0049, -0.0049])
def test_measure_takes_a_drift_inside_the_limit(tmp_path: Path, drift: float) -> None:
    assert lc.measure(tran_file(tmp_path, drift=drift), 0.6)["drift"] == pytest.approx(abs(drift), rel=1e-6)


@pytest.mark.parametrize("drift", [0.0051, -0.0051])
def test_measure_fails_a_drift_past_the_limit(tmp_path: Path, drift: float) -> None:
    with pytest.raises(SetError, match="moved"):
        lc.measure(tran_file(tmp_path, drift=drift), 0.6)


@pytest.mark.parametrize("name", ["a_l", "a_r"])
@pytest.mark.parametrize("ratio", [1.0009, 0.9991])
def test_measure_takes_a_drive_inside_the_limit(tmp_path: Path, name: str, ratio: float) -> None:
    nominal = {"a_l": lc.A_L_V, "a_r": lc.A_R_V}[name]
    figures = lc.measure(tran_file(tmp_path, **{name: nominal * ratio}), 0.6)
    assert figures[f"{name}_v"] == pytest.approx(nominal * ratio, rel=1e-9)


@pytest.mark.parametrize("name", ["a_l", "a_r"])
@pytest.mark.parametrize("ratio", [1.0011, 0.9989])
def test_measure_fails_a_drive_past_the_limit(tmp_path: Path, name: str, ratio: float) -> None:
    nominal = {"a_l": lc.A_L_V, "a_r": lc.A_R_V}[name]
    with pytest.raises(SetError, match="the base carries"):
        lc.measure(tran_file(tmp_path, **{name: nominal * ratio}), 0.6)


def test_measure_fails_on_a_missing_file(tmp_path: Path) -> None:
    with pytest.raises(SetError, match="no such file"):
        lc.measure(tmp_path / "tran.txt", 0.6)


@pytest.mark.parametrize("damage", ["text", "columns", "rows", "step", "nan"])
def test_measure_fails_on_a_damaged_file(tmp_path: Path, damage: str) -> None:
    if damage == "columns":
        path = tran_file(tmp_path, columns=7)
    elif damage == "rows":
        path = tran_file(tmp_path, rows=2 * N)
    else:
        path = tran_file(tmp_path)
        lines = path.read_text().splitlines()
        fields = lines[-N].split()
        fields[{"text": 1, "step": 0, "nan": 3}[damage]] = {"text": "0.6x", "step": "4.5e-09", "nan": "nan"}[damage]
        lines[-N] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SetError):
        lc.measure(path, 0.6)


# ==============================================================================
# Peak, edge and span
# ==============================================================================

V = [0.600, 0.605, 0.610, 0.615, 0.620]


def test_peak_of_a_symmetric_top() -> None:
    assert lc.peak(V, [0.0, 1.0, 2.0, 1.0, 0.0]) == pytest.approx((0.610, 2.0), abs=1e-12)


@pytest.mark.parametrize("gc, expected_v", [
    ([0.0, 1.0, 3.0, 2.0, 0.0], 0.610 + 0.005 / 6),
    ([0.0, 2.0, 3.0, 1.0, 0.0], 0.610 - 0.005 / 6),
])
def test_peak_leans_to_the_higher_neighbour(gc: list[float], expected_v: float) -> None:
    v_peak, gc_peak = lc.peak(V, gc)
    assert v_peak == pytest.approx(expected_v, abs=1e-12)
    assert gc_peak == pytest.approx(3.0 + 1.0 / 24, abs=1e-12)


@pytest.mark.parametrize("gc, expected_v", [
    ([0.0, 4.0, 3.0, 3.5, 0.0], 0.605),
    ([0.0, 3.5, 3.0, 4.0, 0.0], 0.615),
])
def test_peak_takes_the_greatest(gc: list[float], expected_v: float) -> None:
    assert lc.peak(V, gc)[0] == pytest.approx(expected_v, abs=2.5e-3)


@pytest.mark.parametrize("v, gc", [
    pytest.param(V, [5.0, 4.0, 3.0, 2.0, 1.0], id="highest-first"),
    pytest.param(V, [1.0, 2.0, 3.0, 4.0, 5.0], id="highest-last"),
    pytest.param(V, [0.0, 1.0, math.nan, 1.0, 0.0], id="nan"),
    pytest.param(V[:2], [0.0, 1.0], id="two-points"),
    pytest.param([0.600, 0.610, 0.605, 0.615, 0.620], [0.0, 1.0, 2.0, 1.0, 0.0], id="v_b-not-rising"),
])
def test_peak_fails_without_a_top(v, gc) -> None:
    with pytest.raises(SetError):
        lc.peak(v, gc)


@pytest.mark.parametrize("margin, expected", [
    ([0.2, 0.1, -0.1, -0.3, -0.5], 0.6075),
    ([0.2, 0.1, -0.3, -0.4, -0.5], 0.605 + 0.005 / 4),
    ([0.2, 0.0, -0.1, -0.3, -0.5], 0.605),
])
def test_edge_between_points(margin: list[float], expected: float) -> None:
    assert lc.edge(V, margin) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("margin", [
    pytest.param([0.4, 0.3, 0.2, 0.1, 0.05], id="never"),
    pytest.param([-0.1, -0.2, -0.3, -0.4, -0.5], id="past-at-the-start"),
    pytest.param([0.2, -0.1, 0.1, -0.1, -0.2], id="twice"),
    pytest.param([0.2, 0.1, math.nan, -0.1, -0.2], id="nan"),
])
def test_edge_fails_without_one_crossing(margin: list[float]) -> None:
    with pytest.raises(SetError):
        lc.edge(V, margin)


def points(mvs, edge_mv: float = 597.75, i_pk_a=None) -> dict[int, dict[str, float]]:
    """A made-up sweep: G_c a parabola with its 10 dB top at 620 mV, the margin falling 5 mV a mV."""
    out = {}
    for mv in mvs:
        out[mv] = {"gc_db": 10.0 - 0.0039 * (mv - 620) ** 2, "margin_v": 5e-3 * (edge_mv - mv),
                   "i_pk_unit_a": (i_pk_a or {}).get(mv, 1e-3)}
    return out


def test_span_runs_from_10_db_under_the_peak_to_80_mv_past_the_edge() -> None:
    # 0.25 dB at 570 mV, -4.04 dB at 560 mV
    grid = lc.span(points(range(540, 700, 10)))
    assert grid == list(range(560, 681, 5))


@pytest.mark.parametrize("gc_db, start", [(-0.001, 570), (0.001, 560)])
def test_span_starts_at_the_highest_point_10_db_under(gc_db: float, start: int) -> None:
    sweep = points(range(540, 700, 10))
    sweep[570]["gc_db"] = gc_db
    assert lc.span(sweep)[0] == start


@pytest.mark.parametrize("edge_mv, end", [(600.0, 680), (600.001, 685), (597.75, 680)])
def test_span_ends_80_mv_past_the_edge(edge_mv: float, end: int) -> None:
    assert lc.span(points(range(540, 700, 10), edge_mv=edge_mv))[-1] == end


@pytest.mark.parametrize("i_pk_a, end", [
    ({650: 3.001e-3}, 645),
    ({650: 2.999e-3}, 680),
    ({640: 3.1e-3, 660: 3.2e-3}, 635),
    ({640: 3.2e-3, 660: 3.1e-3}, 635),
])
def test_span_ends_before_a_unit_over_the_card_current(i_pk_a: dict[int, float], end: int) -> None:
    assert lc.span(points(range(540, 700, 10), i_pk_a=i_pk_a))[-1] == end


def test_span_fails_off_the_grid() -> None:
    with pytest.raises(SetError, match="grid"):
        lc.span(points([540, 550, 560, 562, 570, 580, 590, 600, 610, 620, 630, 640, 650]))


def test_span_fails_without_a_point_10_db_under() -> None:
    with pytest.raises(SetError, match="under the peak"):
        lc.span(points(range(580, 700, 10)))


@pytest.fixture
def generator(monkeypatch: pytest.MonkeyPatch):
    """The generator script with made-up runs in place of ngspice; the V_b of every run is logged."""
    spec = importlib.util.spec_from_file_location("lone_core_set", lc.ROOT / lc.GENERATOR)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    asked: list[float] = []
    monkeypatch.setattr(lc, "run", lambda deck, folder: folder / "tran.txt")

    def measure(path: Path, v_b_v: float) -> dict[str, float]:
        asked.append(v_b_v)
        return points([round(v_b_v * 1e3)], edge_mv=edge_mv[0])[round(v_b_v * 1e3)]

    edge_mv = [597.75]
    monkeypatch.setattr(lc, "measure", measure)
    return script, asked, edge_mv


def test_generator_scans_then_fills_the_span(tmp_path: Path, generator) -> None:
    script, asked, _ = generator
    core = lc.Core("typ", 27.0, 0.84, 3e-6, 3.4e-6, 14e-6, 14e-6)
    with ThreadPoolExecutor(max_workers=1) as pool:
        sweep = script.Sweep(core, tmp_path, pool)
        sweep.coarse()
        assert sorted(sweep.points) == list(range(400, 691, 10))
        # 565 mV, run for the span, lies 10 dB under as well and becomes its start
        assert sweep.fine() == list(range(565, 681, 5))
    assert len(asked) == len(set(asked)) == 30 + 12


def test_generator_fails_without_an_edge(tmp_path: Path, generator) -> None:
    script, asked, edge_mv = generator
    edge_mv[0] = 5000.0
    core = lc.Core("typ", 27.0, 0.84, 3e-6, 3.4e-6, 14e-6, 14e-6)
    with ThreadPoolExecutor(max_workers=1) as pool, pytest.raises(SetError, match="no peak and headroom edge"):
        script.Sweep(core, tmp_path, pool).coarse()
    assert len(asked) == script.COARSE_ROUNDS * script.COARSE_BATCH


# ==============================================================================
# ngspice runs
# ==============================================================================

def fake_ngspice(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, script: str) -> None:
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_run_fails_without_ngspice(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SetError, match="not on PATH"):
        lc.run("deck", tmp_path / "run")


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: unknown subckt: npn13G2'; exit 1", "exit 1"),
    ("echo 'Warning: timestep too small'", "not understood"),
    ("echo 'Note: Simulation executed from .control section'", "no tran.txt"),
])
def test_run_fails_on_a_bad_run(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, script: str, message: str) -> None:
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(SetError, match=message):
        lc.run("deck", tmp_path / "run")


def test_run_returns_the_waveforms(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    fake_ngspice(tmp_path, monkeypatch, "echo 'Note: Simulation executed from .control section'; echo 1 > tran.txt")
    assert lc.run("deck", tmp_path / "run") == tmp_path / "run" / "tran.txt"
    assert "osdi" in (tmp_path / "run" / ".spiceinit").read_text()


# ==============================================================================
# Stored sets
# ==============================================================================

@pytest.fixture(scope="module")
def design() -> dict:
    with (lc.ROOT / "designs" / "mixer.toml").open("rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("corner, temp_c", SETS, ids=SET_IDS)
def test_stored_set_holds_its_span(corner: str, temp_c: float) -> None:
    core = lc.read(lc.set_path(corner, temp_c))
    f, c = core.figures, core.columns
    v = c["v_b_v"]
    assert (f["corner"], f["temp_c"]) == (corner, temp_c)
    assert np.allclose(np.diff(v), lc.GRID_MV * 1e-3, rtol=0, atol=1e-9)

    # figures follow from the points
    assert lc.edge(v, c["margin_v"]) == pytest.approx(f["edge_v_b_v"], abs=2e-6)
    v_peak, gc_peak = lc.peak(v, c["gc_db"])
    assert v_peak == pytest.approx(f["peak_v_b_v"], abs=2e-6)
    assert gc_peak == pytest.approx(f["peak_gc_db"], abs=1e-3)

    # span and run limits
    assert c["gc_db"][0] <= f["peak_gc_db"] - lc.UNDER_PEAK_DB
    assert v[-1] >= f["edge_v_b_v"] + lc.PAST_EDGE_MV * 1e-3 - 1e-9
    assert np.all(c["i_pk_unit_a"] <= lc.UNIT_PEAK_A_PER_NX * lc.NX)
    assert np.all(c["drift"] <= lc.DRIFT_LIMIT)
    assert np.all(np.abs(c["a_l_v"] / lc.A_L_V - 1) <= lc.AMPLITUDE_LIMIT)
    assert np.all(np.abs(c["a_r_v"] / lc.A_R_V - 1) <= lc.AMPLITUDE_LIMIT)
    assert f["runs"] >= v.size


@pytest.mark.parametrize("corner, temp_c", SETS, ids=SET_IDS)
def test_stored_set_is_of_this_design_fit_and_kit(corner: str, temp_c: float, design: dict) -> None:
    """A set made before the design, the fit's dtemp or the kit changed must be made again."""
    f = lc.read(lc.set_path(corner, temp_c)).figures
    with lc.fit_path(corner, temp_c).open("rb") as handle:
        fit_device = tomllib.load(handle)["device"]
    assert f["dtemp_k"] == pytest.approx(float(fit_device["dtemp_k"]), rel=1e-9)
    assert (f["units"], f["nx"]) == (design["core"]["units"], design["core"]["nx"]) == (lc.UNITS, lc.NX)
    for part in ("r_if", "c_lo"):
        for size in ("w_m", "l_m"):
            assert f[f"{part}_{size}"] == pytest.approx(float(design[part][size]), rel=1e-9)
    assert f["kit_sha256"] == lc.kit_digest()
    assert (f["vdd_v"], f["a_l_v"], f["a_r_v"], f["c_if_f"]) == (lc.VDD_V, lc.A_L_V, lc.A_R_V, lc.C_IF_F)


# ==============================================================================
# Model against the set
# ==============================================================================

def model_gc(fit, load, v_b: np.ndarray) -> tuple[np.ndarray, list[str]]:
    """The refined G_c at every V_b, nan with its message where the model raises ModelError.

    One call takes the whole array and fails whole on any point, so a failing run is split in
    halves down to the points that fail.
    """
    gc = np.full(v_b.shape, np.nan)
    errors: list[str] = []

    def solve(low: int, high: int) -> None:
        try:
            gc[low:high] = mixer.predict(fit, lc.A_L_V, v_b[low:high], load).refined.gc_db
        except device.ModelError as exc:
            if high - low == 1:
                errors.append(f"V_b {v_b[low]:.3f} V: ModelError: {exc}")
                return
            middle = (low + high) // 2
            solve(low, middle)
            solve(middle, high)

    solve(0, v_b.size)
    return gc, errors


@pytest.fixture(scope="module")
def against_model():
    cell = load(lc.ROOT / "designs" / "mixer.toml")
    cache: dict[tuple[str, float], tuple] = {}

    def compare(corner: str, temp_c: float):
        if (corner, temp_c) not in cache:
            core = lc.read(lc.set_path(corner, temp_c))
            fit = fitfile.load(lc.fit_path(corner, temp_c))
            if_load = mixer.IfLoad.of_cell(cell, corner, fit=fit, wiring_f=0.0)
            cache[corner, temp_c] = (core, *model_gc(fit, if_load, core.columns["v_b_v"]))
        return cache[corner, temp_c]

    return compare


@pytest.mark.parametrize("corner, temp_c", SETS, ids=SET_IDS)
def test_model_gain_within_1_db_at_every_point(corner: str, temp_c: float, against_model) -> None:
    core, gc_model, errors = against_model(corner, temp_c)
    v, gc_spice = core.columns["v_b_v"], core.columns["gc_db"]
    misses = list(errors)
    for v_b, ours, theirs in zip(v, gc_model, gc_spice):
        if math.isfinite(ours) and abs(ours - theirs) > GC_TOLERANCE_DB:
            misses.append(f"V_b {v_b:.3f} V: model {ours:.2f} dB, ngspice {theirs:.2f} dB ({ours - theirs:+.2f} dB)")
    assert not misses, f"{len(misses)} of {v.size} points miss by more than {GC_TOLERANCE_DB} dB:\n" + "\n".join(misses)


@pytest.mark.parametrize("corner, temp_c", SETS, ids=SET_IDS)
def test_model_peak_v_b_within_10_mv(corner: str, temp_c: float, against_model) -> None:
    core, gc_model, errors = against_model(corner, temp_c)
    assert not errors, f"no model G_c at {len(errors)} points:\n" + "\n".join(errors)
    v_peak, _ = lc.peak(core.columns["v_b_v"], gc_model)
    spice = core.figures["peak_v_b_v"]
    assert v_peak == pytest.approx(spice, abs=PEAK_TOLERANCE_V), (
        f"model peak at {v_peak * 1e3:.1f} mV, ngspice's at {spice * 1e3:.1f} mV")
