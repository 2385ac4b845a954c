# ------------------------------------------------------------------------------
# test_start.py
# The benches' start from the model's settled V_b
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import pytest

from pickmixbias.benches import start
from pickmixbias.benches.benchpost import BenchError
from pickmixbias.benches.peak import Corners, fit_of, model_load
from pickmixbias.design import load
from pickmixbias.model import bias

from conftest import ROOT

FITS = ROOT / "data" / "fits"
TYP = Corners("typ", "typ", "typ", 27.0)


@pytest.fixture(scope="module")
def cell():
    return load(ROOT / "designs" / "mixer.toml")


def test_the_start_sits_at_the_models_settled_vb(cell) -> None:
    s = start.start(cell, TYP, folder=FITS)
    fit = fit_of(cell, TYP, FITS)
    assert s.v_b_v == s.model_v_b_v == pytest.approx(bias.settled_vb(fit, model_load(cell, fit, TYP), cell.loop.i_dc_a),
                                                     abs=1e-6)
    # the LO lifts a unit's DC current by about I0(A_L / NF V_T), some thousands at 27 C
    assert 1e3 < s.ratio < 1e5
    assert s.iref_a == pytest.approx(cell.loop.iref_a / s.ratio, rel=1e-12)


def test_an_offset_moves_the_start_current_by_the_exponential(cell) -> None:
    base = start.start(cell, TYP, folder=FITS)
    high = start.start(cell, TYP, offset_v=0.02, folder=FITS)
    low = start.start(cell, TYP, offset_v=-0.02, folder=FITS)
    assert high.v_b_v == pytest.approx(base.v_b_v + 0.02, abs=1e-9)
    assert high.model_v_b_v == base.model_v_b_v
    assert low.iref_a < base.iref_a < high.iref_a
    # a decade in about 60 mV, less the emitter resistance's share
    decades = math.log10(high.iref_a / base.iref_a)
    assert 0.2 < decades < 0.4
    assert math.log10(base.iref_a / low.iref_a) == pytest.approx(decades, rel=0.1)


def test_a_core_without_a_fit_of_its_own_takes_the_units_from_another(cell) -> None:
    """The planted fault emitter_multiplier_halved has four units; the replica's unit is unchanged."""
    halved = dataclasses.replace(cell, core=dataclasses.replace(cell.core, units=4),
                                 loop=dataclasses.replace(cell.loop, i_dc_a=cell.loop.i_dc_a / 2))
    own = start.start(cell, TYP, folder=FITS)
    other = start.start(halved, TYP, folder=FITS)
    assert other.fit == own.fit == "npn13g2_nx1x8_typ_27c.toml"
    assert other.iref_a == pytest.approx(own.iref_a, rel=0.02)


@pytest.mark.parametrize("corners", [Corners("typ", "typ", "typ", 50.0), Corners("nokit", "typ", "typ", 27.0)],
                         ids=["temperature_without_fit", "unknown_corner"])
def test_a_run_with_no_fit_has_no_start(cell, corners: Corners) -> None:
    with pytest.raises(BenchError, match="no start"):
        start.start(cell, corners, folder=FITS)


def test_an_empty_fit_folder_has_no_start(cell, tmp_path: Path) -> None:
    with pytest.raises(BenchError, match="no fit file"):
        start.start(cell, TYP, folder=tmp_path)


def test_the_start_files_round_trip(cell, tmp_path: Path) -> None:
    s = start.write(tmp_path, "conv", start.start(cell, TYP, folder=FITS), "typ")
    text = (tmp_path / "conv_start.spice").read_text()
    assert f".param iref_start_a = {s.iref_a:.6e}" in text
    read = start.read(tmp_path, "conv")
    assert read["model_v_b_v"] == pytest.approx(s.model_v_b_v, rel=1e-8)
    assert read["iref_a"] == pytest.approx(s.iref_a, rel=1e-8)


@pytest.mark.parametrize(
    "text, match",
    [
        (None, "missing"),
        ("v_b_v 0.55\nmodel_v_b_v 0.55\niref_a fast\nratio 5000\n", "garbled"),
        ("v_b_v 0.55\nmodel_v_b_v 0.55\niref_a 1e-8\n", "expected"),
        ("v_b_v 0.55\nv_b_v 0.55\nmodel_v_b_v 0.55\niref_a 1e-8\nratio 5000\n", "garbled"),
        ("v_b_v 0.55\nmodel_v_b_v nan\niref_a 1e-8\nratio 5000\n", "expected"),
    ],
    ids=["missing", "garbled_value", "missing_value", "twice", "nan"],
)
def test_a_missing_or_garbled_start_file_fails(tmp_path: Path, text: str | None, match: str) -> None:
    if text is not None:
        (tmp_path / "conv_start.txt").write_text(text)
    with pytest.raises(BenchError, match=match):
        start.read(tmp_path, "conv")


@pytest.mark.parametrize("value, match", [(None, "must be set"), ("1.08V", "not a voltage")], ids=["unset", "garbled"])
def test_the_supply_must_be_given(monkeypatch: pytest.MonkeyPatch, value: str | None, match: str) -> None:
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(BenchError, match=match):
        start.run_supply()
