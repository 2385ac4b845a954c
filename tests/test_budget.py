# ------------------------------------------------------------------------------
# test_budget.py
# CPU time of a signoff run's benches
# ------------------------------------------------------------------------------

from __future__ import annotations

import resource
import subprocess
import sys
from pathlib import Path

import pytest

from pickmixbias.benches import benchrun
from pickmixbias.results import budget
from pickmixbias.results.budget import BudgetError


def record(root: Path, bench: str, run: str, text: str) -> None:
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / f"{bench}.cpu.txt").write_text(text)


def test_runs_are_summed_by_bench(tmp_path: Path) -> None:
    record(tmp_path, "conv", "typ", "20.5\n")
    record(tmp_path, "conv", "bcs", "30\n")
    record(tmp_path, "loop", "typ_csrc_1p", "40\n")
    conv, loop = budget.collect(tmp_path)
    assert (conv.bench, conv.runs, conv.least_s, conv.greatest_s, conv.total_s) == ("conv", 2, 20.5, 30, 50.5)
    assert (loop.runs, loop.total_s) == (1, 40)
    text = budget.table([conv, loop])
    assert "| conv | 2 | 20 to 30 | 0.8 |" in text and text.splitlines()[-1] == "| all | 3 | | 1.5 |"


def test_least_and_greatest_in_either_order(tmp_path: Path) -> None:
    record(tmp_path / "a", "conv", "r1", "5\n")
    record(tmp_path / "a", "conv", "r2", "9\n")
    record(tmp_path / "b", "conv", "r1", "9\n")
    record(tmp_path / "b", "conv", "r2", "5\n")
    for root in (tmp_path / "a", tmp_path / "b"):
        (t,) = budget.collect(root)
        assert (t.least_s, t.greatest_s) == (5, 9)


@pytest.mark.parametrize("text, match", [("", "not one number"), ("fast\n", "not one number"), ("1 2\n", "not one number"),
                                         ("nan\n", "not a CPU time"), ("-1\n", "not a CPU time")],
                         ids=["empty", "word", "two", "nan", "negative"])
def test_a_garbled_record_fails(tmp_path: Path, text: str, match: str) -> None:
    record(tmp_path, "conv", "typ", text)
    with pytest.raises(BudgetError, match=match):
        budget.collect(tmp_path)


def test_a_run_without_its_record_fails(tmp_path: Path) -> None:
    record(tmp_path, "conv", "typ", "20\n")
    (tmp_path / "spec" / "conv" / "bcs").mkdir()
    with pytest.raises(BudgetError, match="no CPU record"):
        budget.collect(tmp_path)


def test_a_folder_without_runs_fails(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert budget.main([str(tmp_path)]) == 1
    assert "no bench folders" in capsys.readouterr().err


def test_the_runner_records_its_childs_cpu_time(tmp_path: Path) -> None:
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    seconds = benchrun.record_cpu(tmp_path, "conv", before)
    assert 0.05 < seconds < 30
    assert budget.read_seconds(tmp_path / "conv.cpu.txt") == pytest.approx(seconds, abs=0.01)
