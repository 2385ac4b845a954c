# ------------------------------------------------------------------------------
# test_if_load_ngspice.py
# IF load and collector level against the lone core in ngspice
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from pickmixbias.fitter import fitfile
from pickmixbias.model import mixer
from pickmixbias.model import tones
from pickmixbias.design import load
from pickmixbias.model.params import ModelParams
from pickmixbias.model.mixer import IfLoad

from conftest import ROOT, ngspice_header, run_ngspice

pytestmark = pytest.mark.ngspice

UNITS = 8
A_L_V = 0.3
A_R_V = 2e-3
# LO off, about the block's 0.74 mA
AC_V_B_V = 0.79
# A missing junction moves |Z_IF| by 3.2 % (cjcp, the smaller) and a factor of 2 on any term by
# more, so 2 % catches either.
Z_TOLERANCE = 0.02
# The model error the sizing aims for (design target, section 7 of the plan)
GC_TOLERANCE_DB = 1.0
SETTLE_S = 3e-9       # the collector's R_IF x C is about 0.12 ns; self-heating is off
DRIFT_LIMIT = 0.005   # DC current between the last two windows, as conv holds it


@pytest.fixture(scope="module")
def cell():
    return load(ROOT / "designs" / "mixer.toml")


@pytest.fixture(scope="module")
def fit() -> ModelParams:
    """The core's typ fit at 27 C, whatever its file is named."""
    found = []
    for path in sorted((ROOT / "data" / "fits").glob("npn13g2_nx1x8_typ*.toml")):
        params = fitfile.load(path)
        if params.device and abs(params.gp.temp_c - params.device["dtemp_k"] - 27.0) < 0.5:
            found.append(params)
    if len(found) != 1:
        pytest.fail(f"{len(found)} typ fits of 8 x Nx = 1 at 27 C in data/fits, not one")
    return found[0]


def core_and_load(cell, fit: ModelParams) -> str:
    """Eight units at the fit's temperature, R_IF and C_LO from the kit as the block draws them, 20 fF."""
    units = "\n".join(f"xq{i} c b 0 0 npn13G2 Nx={cell.core.nx} selft=0 dtemp={fit.device['dtemp_k']:.6g}"
                      for i in range(UNITS))
    return "\n".join([
        ngspice_header("typ"),
        units,
        f"xrif vdd c 0 rppd w={cell.r_if.w_m:.6g} l={cell.r_if.l_m:.6g}",
        f"xclo c 0 cap_cmim w={cell.c_lo.w_m:.6g} l={cell.c_lo.l_m:.6g}",
        f"cif c 0 {mixer.BENCH_IF_LOAD_F:.6g}",
        f"vdd vdd 0 dc {mixer.SUPPLY_V}",
    ])


def lone_load(cell, fit: ModelParams) -> IfLoad:
    """The model's load of the lone core: no wiring."""
    return IfLoad.of_cell(cell, "typ", fit=fit, wiring_f=0.0)


def number(log: str, name: str) -> float:
    found = re.findall(rf"^{re.escape(name)} = (\S+)", log, re.M)
    if len(found) != 1:
        pytest.fail(f"{len(found)} lines '{name} = ...' in the ngspice log, not one")
    return float(found[0])


# ------------------------------------------------------------------------------
# |Z_IF| at 5 GHz
# ------------------------------------------------------------------------------


def test_if_load_impedance_against_an_ac_run(tmp_path: Path, cell, fit: ModelParams) -> None:
    deck = "\n".join([
        "ac: |Z_IF| of the lone core's load at 5 GHz",
        core_and_load(cell, fit),
        f"vb b 0 dc {AC_V_B_V}",
        "iac 0 c dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "print v(c) v(b) i(vdd)",
        f"ac lin 1 {tones.F_IF_HZ:.6g} {tones.F_IF_HZ:.6g}",
        "print mag(v(c))",
        ".endc",
        ".end",
        "",
    ])
    log = run_ngspice(deck, tmp_path / "ac")
    v_c, v_b, i_dc = number(log, "v(c)"), number(log, "v(b)"), -number(log, "i(vdd)")
    z_spice = number(log, "mag(v(c))")
    load_ = lone_load(cell, fit)
    z_model = float(abs(load_.impedance(tones.F_IF_HZ, v_c, v_b)))
    terms = {name: float(value) / 1e-15 for name, value in load_.terms_f(v_c, v_b).items()}
    print(f"\nAC at V_b {v_b:.3f} V: DC {i_dc * 1e3:.3f} mA, V_C {v_c:.4f} V (vdd - I R_IF {load_.level_v(i_dc):.4f} V)")
    print("terms, fF: " + ", ".join(f"{name} {value:.2f}" for name, value in terms.items()))
    print(f"|Z_IF| model {z_model:.2f} Ohm, ngspice {z_spice:.2f} Ohm, {(z_model / z_spice - 1) * 100:+.2f} %")
    assert 0.6e-3 < i_dc < 0.9e-3
    assert v_c == pytest.approx(float(load_.level_v(i_dc)), abs=1e-3)
    assert z_model == pytest.approx(z_spice, rel=Z_TOLERANCE)


# ------------------------------------------------------------------------------
# G_c past the headroom edge
# ------------------------------------------------------------------------------


def tran_deck(cell, fit: ModelParams, v_b: float) -> str:
    step, window = tones.STEP_S, tones.WINDOW_S
    stop = SETTLE_S + 2 * window
    probes = " ".join(f"@q.xq{i}.qnpn13g2[ic]" for i in range(UNITS))
    # The LO starts at V_b (sine, no phase): a start at its peak puts the collector in
    # saturation at the operating point, and ngspice's first step then fails.
    return "\n".join([
        f"tran: lone core with the block's load at V_b = {v_b} V, A_L = {A_L_V} V",
        core_and_load(cell, fit),
        f"vlo b rf dc {v_b} sin({v_b} {A_L_V} {tones.F_LO_HZ:.6g} 0 0 0)",
        f"vrf rf 0 dc 0 sin(0 {A_R_V} {tones.F_RF_HZ:.6g} 0 0 0)",
        f".save v(b) v(c) {probes}",
        ".control",
        "set num_threads=1",
        f"tran {step:.6g} {stop + step:.9g} {SETTLE_S - step:.9g} {step:.6g}",
        f"linearize v(b) v(c) {probes}",
        f"wrdata tran.txt v(b) v(c) {probes}",
        ".endc",
        ".end",
        "",
    ])


def phasor(x: np.ndarray, f_hz: float) -> complex:
    return complex(2.0 * np.fft.rfft(x)[tones.bin_of(f_hz)] / x.size)


def measured(folder: Path) -> dict[str, float]:
    data = np.loadtxt(folder / "tran.txt", ndmin=2)
    n = tones.samples_per_window()
    if data.shape != (data.shape[0], 2 * (2 + UNITS)) or data.shape[0] < 2 * n + 1:
        pytest.fail(f"{folder}: tran.txt holds {data.shape}, not two windows of {2 + UNITS} vectors")
    newest, prior = slice(-n - 1, -1), slice(-2 * n - 1, -n - 1)
    if not np.allclose(np.diff(data[newest, 0]), tones.STEP_S, rtol=1e-3, atol=0):
        pytest.fail(f"{folder}: samples are not uniform at {tones.STEP_S} s")
    v_b, v_c, i_c = data[:, 1], data[:, 3], data[:, 5::2].sum(axis=1)
    drift = abs(i_c[newest].mean() / i_c[prior].mean() - 1)
    if drift > DRIFT_LIMIT:
        pytest.fail(f"{folder}: DC current moved {drift * 100:.3f} % between the last two windows")
    a_r = abs(phasor(v_b[newest], tones.F_RF_HZ))
    a_l = abs(phasor(v_b[newest], tones.F_LO_HZ))
    if abs(a_l / A_L_V - 1) > 1e-3 or abs(a_r / A_R_V - 1) > 1e-3:
        pytest.fail(f"{folder}: the base carries A_L = {a_l:.4g} V and A_R = {a_r:.4g} V, not the deck's")
    v_if, i_if = abs(phasor(v_c[newest], tones.F_IF_HZ)), abs(phasor(i_c[newest], tones.F_IF_HZ))
    return {"idc_a": float(i_c[newest].mean()), "v_c_v": float(v_c[newest].mean()), "gmc_s": i_if / a_r,
            "z_ohm": v_if / i_if, "gc_db": 20 * math.log10(v_if / a_r)}


EDGE_V_B = (0.62, 0.63, 0.64)


@pytest.fixture(scope="module")
def edge_runs(tmp_path_factory: pytest.TempPathFactory, cell, fit: ModelParams) -> dict[float, dict[str, float]]:
    base = tmp_path_factory.mktemp("edge")
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda v: run_ngspice(tran_deck(cell, fit, v), base / f"vb{v}", timeout_s=600), EDGE_V_B))
    return {v: measured(base / f"vb{v}") for v in EDGE_V_B}


@pytest.mark.parametrize("v_b", EDGE_V_B)
def test_gain_past_the_headroom_edge(edge_runs: dict[float, dict[str, float]], cell, fit: ModelParams,
                                     v_b: float) -> None:
    spice = edge_runs[v_b]
    load_ = lone_load(cell, fit)
    model = mixer.predict(fit, A_L_V, v_b, load_)
    gmc, v_c = float(model.refined.gmc_s), float(model.v_c_v)
    z = float(abs(load_.impedance(tones.F_IF_HZ, v_c, v_b)))
    gc = float(model.refined.gc_db)
    print(f"\nV_b {v_b} V: DC {spice['idc_a'] * 1e3:.3f} mA ngspice, {float(model.refined.idc_a) * 1e3:.3f} mA model; "
          f"V_C {spice['v_c_v']:.3f} V, {v_c:.3f} V")
    print(f"  gm_c {spice['gmc_s'] * 1e3:.2f} mS, {gmc * 1e3:.2f} mS; |Z_IF| {spice['z_ohm']:.1f} Ohm, {z:.1f} Ohm; "
          f"G_c {spice['gc_db']:.2f} dB, {gc:.2f} dB ({gc - spice['gc_db']:+.2f} dB)")
    # past the edge: the collector's DC level alone lies under V_b + A_L - 0.4 V
    assert spice["v_c_v"] < v_b + A_L_V - 0.4
    assert 2.2e-3 < spice["idc_a"] < 3e-3
    assert gc == pytest.approx(spice["gc_db"], abs=GC_TOLERANCE_DB)
