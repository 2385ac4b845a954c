# ------------------------------------------------------------------------------
# test_fitfile.py
# Fit file names and the lookup by corner and temperature
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from pickmixbias.fitter import fit, fitfile

FITS = ROOT / "data" / "fits"


# --- names ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp, tag", [(27.0, "27c"), (-40.0, "m40c"), (85.0, "85c"), (0.0, "0c"), (-0.0, "0c"),
                                       (12.5, "12p5c"), (-0.5, "m0p5c"), (125, "125c")])
def test_temperature_tag(temp: float, tag: str) -> None:
    assert fitfile.temp_tag(temp) == tag


@pytest.mark.parametrize("temp", [math.nan, math.inf, -math.inf])
def test_a_temperature_that_is_not_a_number_has_no_name(temp: float) -> None:
    with pytest.raises(fitfile.FitFileError, match="finite"):
        fitfile.temp_tag(temp)


def test_fit_name_and_the_fitter_agree() -> None:
    assert fitfile.fit_name("typ", -40, 1, 8) == "npn13g2_nx1x8_typ_m40c"
    assert fit.Setup("wcs", 4, 2, temp_c=85.0).name == "npn13g2_nx4x2_wcs_85c"
    assert fit.Setup("bcs", 1, 8).name == "npn13g2_nx1x8_bcs_27c"


# --- lookup -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["typ", "bcs", "wcs"])
@pytest.mark.parametrize("temp", [-40.0, 27.0, 85.0])
def test_lookup_finds_each_core_fit(corner: str, temp: float) -> None:
    path = fitfile.lookup(corner, temp, 1, 8, FITS)
    assert path == FITS / f"npn13g2_nx1x8_{corner}_{fitfile.temp_tag(temp)}.toml"
    params = fitfile.load(path)
    assert params.corner == corner and params.ambient_c == temp
    assert params.gp.temp_c == pytest.approx(temp + params.device["dtemp_k"], abs=1e-6)


def test_lookup_defaults_to_the_project_fits(monkeypatch) -> None:
    monkeypatch.chdir(ROOT)
    assert fitfile.lookup("typ", 27, 4, 2) == Path("data/fits/npn13g2_nx4x2_typ_27c.toml")


@pytest.mark.parametrize("corner, temp, nx, units, name", [
    ("typ", 0.0, 1, 8, "npn13g2_nx1x8_typ_0c.toml"),        # a temperature with no fit
    ("typ", -40.0, 4, 2, "npn13g2_nx4x2_typ_m40c.toml"),    # the lone-core set is at 27 C only
    ("tt", 27.0, 1, 8, "npn13g2_nx1x8_tt_27c.toml"),        # a corner with no fit
    ("typ", 26.0, 1, 8, "npn13g2_nx1x8_typ_26c.toml"),
])
def test_lookup_of_a_fit_that_is_not_there_names_the_file(corner: str, temp: float, nx: int, units: int,
                                                          name: str) -> None:
    with pytest.raises(fitfile.FitFileError, match=name.replace(".", r"\.") + ": no fit file"):
        fitfile.lookup(corner, temp, nx, units, FITS)


def test_lookup_in_a_folder_that_is_not_there_fails(tmp_path: Path) -> None:
    with pytest.raises(fitfile.FitFileError, match="no fit file"):
        fitfile.lookup("typ", 27, 1, 8, tmp_path / "none")


def planted(tmp_path: Path, source: str, name: str, edit=lambda text: text) -> Path:
    path = tmp_path / name
    path.write_text(edit((FITS / source).read_text()))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("is_a   = ", "is_a   = x"), "not valid TOML"),
    (lambda t: t.replace("idc_a    = 0.00074\n", ""), r"lacks \['idc_a'\]"),
    (lambda t: t.replace("[device]", "[devices]"), "unknown sections"),
    (lambda t: t[: len(t) // 2], "lacks|missing|not valid"),
    (lambda t: "", "section"),
])
def test_lookup_of_a_garbled_file_fails(tmp_path: Path, edit, message: str) -> None:
    planted(tmp_path, "npn13g2_nx1x8_typ_m40c.toml", "npn13g2_nx1x8_typ_m40c.toml", edit)
    with pytest.raises(fitfile.FitFileError, match=message):
        fitfile.lookup("typ", -40, 1, 8, tmp_path)


def test_the_27_c_fit_under_a_cold_name_is_refused(tmp_path: Path) -> None:
    planted(tmp_path, "npn13g2_nx1x8_typ_27c.toml", "npn13g2_nx1x8_typ_m40c.toml")
    with pytest.raises(fitfile.FitFileError, match="fitted at 27 C, not -40 C"):
        fitfile.lookup("typ", -40, 1, 8, tmp_path)


@pytest.mark.parametrize("offset, ok", [(0.9, True), (1.1, False), (-1.1, False)])
def test_the_file_temperature_must_match_within_its_tolerance(tmp_path: Path, offset: float, ok: bool) -> None:
    # [conditions] temp_c is -40 C plus dtemp_k = 0.840046 K; move it by a fraction of TEMP_MATCH_K
    moved = f"temp_c = {-40 + 0.840046 + offset * fitfile.TEMP_MATCH_K:.10g}"
    path = planted(tmp_path, "npn13g2_nx1x8_typ_m40c.toml", "npn13g2_nx1x8_typ_m40c.toml",
                   lambda t: re.sub(r"^temp_c = \S+$", moved, t, count=1, flags=re.M))
    assert moved in path.read_text()
    if ok:
        assert fitfile.lookup("typ", -40, 1, 8, tmp_path).name == "npn13g2_nx1x8_typ_m40c.toml"
    else:
        with pytest.raises(fitfile.FitFileError, match="fitted at"):
            fitfile.lookup("typ", -40, 1, 8, tmp_path)


@pytest.mark.parametrize("source, message", [
    ("npn13g2_nx1x8_bcs_m40c.toml", "holds hbt_bcs"),
    ("npn13g2_nx4x2_typ_27c.toml", "2 x Nx = 4"),
])
def test_another_fit_under_the_name_is_refused(tmp_path: Path, source: str, message: str) -> None:
    planted(tmp_path, source, "npn13g2_nx1x8_typ_27c.toml" if "27c" in source else "npn13g2_nx1x8_typ_m40c.toml")
    temp = 27 if "27c" in source else -40
    with pytest.raises(fitfile.FitFileError, match=message):
        fitfile.lookup("typ", temp, 1, 8, tmp_path)


def test_a_file_that_is_not_a_fit_is_refused(tmp_path: Path) -> None:
    shutil.copy(ROOT / "tests" / "cases" / "model_fixture.toml", tmp_path / "npn13g2_nx1x8_typ_27c.toml")
    with pytest.raises(fitfile.FitFileError, match="not a fit"):
        fitfile.lookup("typ", 27, 1, 8, tmp_path)
