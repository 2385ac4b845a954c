# ------------------------------------------------------------------------------
# test_crossings.py
# Tables of the crossing runs from their logs
# ------------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import pytest

from pickmixbias.benches import crossings
from pickmixbias.benches.crossings import CrossingError


def run(root: Path, group: str, bench: str, name: str, text: str) -> None:
    folder = root / group / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figures_of_two_groups_come_back_in_name_order(tmp_path: Path) -> None:
    run(tmp_path, "hot", "conv", "bcs_hot_temp_85.0", "gmc_ms = 15.02\nicc_ma = 0.741\n")
    run(tmp_path, "cold", "conv", "wcs_cold_temp_-40.0", "gmc_ms = 16.34\nicc_ma = 0.739\n")
    runs = crossings.collect(tmp_path, "conv")
    assert list(runs) == ["bcs_hot_temp_85.0", "wcs_cold_temp_-40.0"]
    assert runs["wcs_cold_temp_-40.0"] == {"gmc_ms": 16.34, "icc_ma": 0.739}
    text = crossings.table(runs)
    assert text.splitlines()[0] == "| Figure | bcs_hot_temp_85.0 | wcs_cold_temp_-40.0 |"
    assert "| gmc_ms | 15.02 | 16.34 |" in text


def test_a_run_a_row_when_runs_outnumber_figures(tmp_path: Path) -> None:
    for k in range(3):
        run(tmp_path, "cold", "loop", f"r{k}", f"overshoot_pct = {k + 1}\ntau_ns = 9\n")
    text = crossings.table(crossings.collect(tmp_path, "loop"))
    assert text.splitlines()[0] == "| Run | overshoot_pct | tau_ns |"
    assert "| r2 | 3 | 9 |" in text


def test_main_prints_a_table_a_bench(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    run(tmp_path, "cold", "conv", "a", "gmc_ms = 16\n")
    run(tmp_path, "cold", "loop", "a_csrc_1p", "overshoot_pct = 4.8\n")
    assert crossings.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("conv\n") and "\nloop\n" in out and "| overshoot_pct | 4.8 |" in out


@pytest.mark.parametrize(
    "text, match",
    [
        ("", "no figures"),
        ("gmc_ms = 16\nerror: conv: not settled\n", "not a figure"),
        ("gmc_ms = fast\n", "not a figure"),
        ("gmc_ms = nan\n", "not a figure"),
        ("gmc_ms = 1e999\n", "not finite"),
        ("gmc_ms = 16\ngmc_ms = 17\n", "twice"),
    ],
    ids=["empty", "failed_run", "garbled_value", "nan", "overflow", "printed_twice"],
)
def test_a_bad_log_fails(tmp_path: Path, text: str, match: str) -> None:
    run(tmp_path, "cold", "conv", "a", text)
    with pytest.raises(CrossingError, match=match):
        crossings.collect(tmp_path, "conv")


def test_a_run_without_its_log_fails(tmp_path: Path) -> None:
    (tmp_path / "cold" / "spec" / "conv" / "a").mkdir(parents=True)
    with pytest.raises(CrossingError, match="can't be read"):
        crossings.collect(tmp_path, "conv")


def test_runs_that_print_different_figures_fail(tmp_path: Path) -> None:
    run(tmp_path, "cold", "conv", "a", "gmc_ms = 16\n")
    run(tmp_path, "cold", "conv", "b", "icc_ma = 0.74\n")
    with pytest.raises(CrossingError, match="same figures"):
        crossings.collect(tmp_path, "conv")


def test_a_run_in_two_groups_fails(tmp_path: Path) -> None:
    run(tmp_path, "cold", "conv", "a", "gmc_ms = 16\n")
    run(tmp_path, "hot", "conv", "a", "gmc_ms = 15\n")
    with pytest.raises(CrossingError, match="twice"):
        crossings.collect(tmp_path, "conv")


def test_an_empty_build_folder_fails(tmp_path: Path) -> None:
    assert crossings.main([str(tmp_path)]) == 1
