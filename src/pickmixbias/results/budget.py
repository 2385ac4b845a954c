# ------------------------------------------------------------------------------
# budget.py
# CPU time of a signoff run's benches
# ------------------------------------------------------------------------------
"""The ngspice CPU time of every bench run of a signoff run folder, summed by bench.

pickmixbias.benches.benchrun writes NAME.cpu.txt beside each run's log. This reads every
spec/BENCH/RUN/BENCH.cpu.txt under the folder and prints a Markdown table:

    python3 -m pickmixbias.results.budget build/signoff/mixer
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path


class BudgetError(RuntimeError):
    """A run folder whose CPU time can't be read."""


@dataclass(frozen=True)
class BenchTime:
    bench: str
    runs: int
    least_s: float
    greatest_s: float
    total_s: float


def read_seconds(path: Path) -> float:
    try:
        words = path.read_text().split()
    except (OSError, UnicodeDecodeError) as exc:
        raise BudgetError(f"{path}: can't be read ({exc})") from exc
    try:
        if len(words) != 1:
            raise ValueError(words)
        seconds = float(words[0])
    except ValueError as exc:
        raise BudgetError(f"{path}: not one number of seconds: {' '.join(words)!r}") from exc
    if not (math.isfinite(seconds) and seconds >= 0):
        raise BudgetError(f"{path}: not a CPU time: {seconds}")
    return seconds


def collect(run_folder: Path) -> list[BenchTime]:
    """One BenchTime a bench, in name order; a run folder without its CPU record fails."""
    spec = run_folder / "spec"
    benches = sorted(p for p in spec.glob("*/") if p.is_dir())
    if not benches:
        raise BudgetError(f"no bench folders under {spec}")
    out = []
    for folder in benches:
        runs = sorted(p for p in folder.glob("*/") if p.is_dir())
        if not runs:
            raise BudgetError(f"{folder}: no runs")
        seconds = []
        for run in runs:
            record = run / f"{folder.name}.cpu.txt"
            if not record.is_file():
                raise BudgetError(f"{run}: no CPU record {record.name}")
            seconds.append(read_seconds(record))
        out.append(BenchTime(folder.name, len(runs), min(seconds), max(seconds), sum(seconds)))
    return out


def table(times: list[BenchTime]) -> str:
    lines = ["| Bench | Runs | CPU time a run (s) | CPU time (min) |", "|---|---|---|---|"]
    for t in times:
        lines.append(f"| {t.bench} | {t.runs} | {t.least_s:.0f} to {t.greatest_s:.0f} | {t.total_s / 60:.1f} |")
    total = sum(t.total_s for t in times)
    lines.append(f"| all | {sum(t.runs for t in times)} | | {total / 60:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m pickmixbias.results.budget RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(collect(Path(argv[0]))), end="")
    except BudgetError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
