# ------------------------------------------------------------------------------
# test_excess.py
# The refined model's gm_c over an extracted conv run's
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from pickmixbias.sizing import excess, size

from conftest import ROOT

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path: Path, lines: list[str]) -> Path:
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return spec


def run_rows(gmc_ms: float = 12.0, idc_ma: float = 0.55) -> list[str]:
    lines = []
    for corner in size.CORNERS:
        lines += [f"gmc,{corner},{gmc_ms},mS,layout", f"idc,{corner},{idc_ma},mA,layout"]
        for temp in (-40, 85):
            lines += [f"gmc_temp,{corner} temp={temp},{gmc_ms},mS,layout",
                      f"idc_temp,{corner} temp={temp},{idc_ma},mA,layout"]
    return lines


# ------------------------------------------------------------------------------
# reading a run
# ------------------------------------------------------------------------------

def test_every_corner_and_temperature_is_read(tmp_path: Path) -> None:
    lines = run_rows() + ["gmc,loop_worst,16.2,mS,layout", "idc_samples,typ sample 3,0.5,mA,layout"]
    conv = excess.read_conv(write(tmp_path, lines))
    assert set(conv) == {(c, t) for c in size.CORNERS for t in (-40.0, 27.0, 85.0)}
    assert conv["wcs", 85.0] == (pytest.approx(12e-3, rel=1e-12), pytest.approx(0.55e-3, rel=1e-12))


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "not both given"),
    (lambda lines: [lines[0].replace("12.0", "x")] + lines[1:], "no number"),
    (lambda lines: [lines[0].replace("12.0", "nan")] + lines[1:], "finite and > 0"),
    (lambda lines: [lines[0].replace("12.0", "-1")] + lines[1:], "finite and > 0"),
    (lambda lines: [lines[0].replace(",mS,", ",S,")] + lines[1:], "not mS"),
    (lambda lines: lines + [lines[0].replace("12.0", "12.5")], "two values"),
    (lambda lines: [], "any corner"),
])
def test_a_garbled_run_fails(tmp_path: Path, change, message: str) -> None:
    with pytest.raises(excess.ExcessError, match=message):
        excess.read_conv(write(tmp_path, change(run_rows())))


def test_a_missing_table_fails(tmp_path: Path) -> None:
    with pytest.raises(excess.ExcessError, match="no figures of a signoff run"):
        excess.read_conv(tmp_path)
    (tmp_path / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(excess.ExcessError, match="not signoff's values table"):
        excess.read_conv(tmp_path)


# ------------------------------------------------------------------------------
# the excess
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typ_excess() -> tuple[float, float]:
    """The typ fit at 27 C against two runs of one DC current, the second reading 1 % more gm_c."""
    inputs = size.read_inputs(ROOT / "designs" / "mixer.size.toml")
    fit = [f for f in size.load_fits(ROOT / "data" / "fits", 1, 8) if f.key == "typ_27c"]
    low = excess.excess_db(inputs, fit, {("typ", 27.0): (12e-3, 0.55e-3)})["typ_27c"]
    high = excess.excess_db(inputs, fit, {("typ", 27.0): (12e-3 * 1.01, 0.55e-3)})["typ_27c"]
    return low, high


def test_the_excess_is_the_model_over_the_bench_in_db(typ_excess) -> None:
    low, high = typ_excess
    # a bench that reads more leaves the model less over it, by the ratio in dB
    assert low - high == pytest.approx(20 * math.log10(1.01), abs=1e-9)
    # the model's gm_c at 0.55 mA, typ and 27 C, lies near the run's 12.85 mS: over 12 mS by about 0.6 dB
    assert 0.3 < low < 1.0


def test_a_fit_the_run_does_not_cover_fails() -> None:
    inputs = size.read_inputs(ROOT / "designs" / "mixer.size.toml")
    fits = size.load_fits(ROOT / "data" / "fits", 1, 8)
    with pytest.raises(excess.ExcessError, match="no conv figures for .*wcs_85c"):
        excess.excess_db(inputs, fits, {(f.corner, f.temp_c): (12e-3, 0.55e-3) for f in fits if f.key != "wcs_85c"})


# ------------------------------------------------------------------------------
# writing the inputs
# ------------------------------------------------------------------------------

def test_the_inputs_are_rewritten_in_place() -> None:
    text = (ROOT / "designs" / "mixer.size.toml").read_text()
    values = {size.fit_key(c, t): 0.1 * k for k, (c, t) in enumerate((c, t) for c in size.CORNERS for t in size.TEMPS_C)}
    new = excess.rewrite_inputs(text, values, "a run")
    assert 'excess_source = "a run"' in new and re.search(r"^wcs_85c\s*=\s*0\.800$", new, re.M)
    kept = [line for line in text.splitlines() if not re.match(r"^(excess_source|\w+_(m40c|27c|85c))\b", line)]
    assert kept == [line for line in new.splitlines() if not re.match(r"^(excess_source|\w+_(m40c|27c|85c))\b", line)]


def test_an_inputs_file_without_a_value_fails() -> None:
    text = (ROOT / "designs" / "mixer.size.toml").read_text()
    values = {size.fit_key(c, t): 0.0 for c in size.CORNERS for t in size.TEMPS_C}
    with pytest.raises(excess.ExcessError, match="lack"):
        excess.rewrite_inputs(re.sub(r"^typ_27c\s*=.*\n", "", text, flags=re.M), values, "a run")
    with pytest.raises(excess.ExcessError, match="no measured value"):
        excess.rewrite_inputs(text, {k: v for k, v in values.items() if k != "bcs_85c"}, "a run")
