# ------------------------------------------------------------------------------
# test_montecarlo.py
# Yield and spread of the conv bench's mismatch samples
# ------------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from pickmixbias.results import montecarlo
from pickmixbias.results.montecarlo import MonteCarloError


def write_run(base: Path, gmc: list[float], idc: list[float] | None = None, corner: str = "typ") -> Path:
    idc = idc or [0.55] * len(gmc)
    for k, (g, i) in enumerate(zip(gmc, idc), 1):
        folder = base / "spec" / "conv" / f"{corner}_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"gmc_ms = {g}\nicc_ma = {i}\ndc_over_iref = {i / 0.0684}\n")
    return base


@pytest.mark.parametrize("gmc, least, greatest", [
    ([12.0, 9.0, 15.0, 10.0], (9.0, 2), (15.0, 3)),
    ([15.0, 10.0, 12.0, 9.0], (9.0, 4), (15.0, 1)),   # the same values in another order
])
def test_the_spread_names_its_least_and_greatest_sample(tmp_path: Path, gmc, least, greatest) -> None:
    s = montecarlo.summarise(write_run(tmp_path, gmc), 4, 10.0)
    g = s.spreads["gmc_ms"]
    assert (g.least, g.least_sample) == least and (g.greatest, g.greatest_sample) == greatest
    assert g.mean == pytest.approx(11.5) and g.sigma == pytest.approx(np.std(gmc, ddof=1))


@pytest.mark.parametrize("low, passing", [(10.0, 4), (10.0 - 1e-9, 3)])
def test_a_sample_just_under_the_gmc_row_fails_the_yield(tmp_path: Path, low: float, passing: int) -> None:
    s = montecarlo.summarise(write_run(tmp_path, [12.0, low, 15.0, 11.0]), 4, 10.0)
    assert s.passing == passing and s.yield_fraction == pytest.approx(passing / 4)


def test_a_missing_sample_fails(tmp_path: Path) -> None:
    write_run(tmp_path, [12.0, 11.0, 13.0])
    with pytest.raises(MonteCarloError, match=r"missing \[4\]"):
        montecarlo.summarise(tmp_path, 4, 10.0)


def test_an_extra_sample_fails(tmp_path: Path) -> None:
    write_run(tmp_path, [12.0, 11.0, 13.0])
    with pytest.raises(MonteCarloError, match=r"extra \[3\]"):
        montecarlo.summarise(tmp_path, 2, 10.0)


@pytest.mark.parametrize("text, match", [
    ("error: conv: not settled\n", "gave no figure"),
    ("gmc_ms = 12\nicc_ma = x\ndc_over_iref = 8\n", "not a number"),
    ("gmc_ms = nan\nicc_ma = 0.5\ndc_over_iref = 8\n", "not finite"),
])
def test_a_sample_without_its_figures_fails(tmp_path: Path, text: str, match: str) -> None:
    write_run(tmp_path, [12.0, 11.0])
    (tmp_path / "spec" / "conv" / "typ_sample_2" / "command.log").write_text(text)
    with pytest.raises(MonteCarloError, match=match):
        montecarlo.summarise(tmp_path, 2, 10.0)


def test_no_runs_fail(tmp_path: Path) -> None:
    with pytest.raises(MonteCarloError, match="no conv runs"):
        montecarlo.summarise(tmp_path, 2, 10.0)


def test_the_command_prints_and_fails(tmp_path: Path, capsys) -> None:
    write_run(tmp_path, [12.0, 11.0, 13.0])
    assert montecarlo.main([str(tmp_path), "--samples", "3", "--table", str(tmp_path / "t.md")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["yield"] == "1" and printed["gmc_ms_least_sample"] == "2"
    assert "| gm_c (mS) | 12.00 | 1.00 | 11.00 (2) | 13.00 (3) |" in (tmp_path / "t.md").read_text()
    assert montecarlo.main([str(tmp_path), "--samples", "4"]) == 1
