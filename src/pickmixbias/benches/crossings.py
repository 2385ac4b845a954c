# ------------------------------------------------------------------------------
# crossings.py
# Figures of the crossing runs as datasheet tables
# ------------------------------------------------------------------------------
"""Tables of every figure that a bench printed at the crossings of the operating range.

`make crossings` runs `signoff sim` into build/crossings/GROUP/ and then

    python3 -m pickmixbias.benches.crossings build/crossings

which reads each run folder's command.log (the `name = number` lines that pickmixbias.benches.benchrun
printed) and prints one Markdown table a bench.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

from pickmixbias.benches.spice import FIGURE

BENCHES = ("conv", "loop", "peak", "p1db", "loop_uneven")


class CrossingError(RuntimeError):
    """A run folder that gives no figures, or figures that can't be read."""


def read_figures(log: Path) -> dict[str, float]:
    """The `name = number` lines of one run's command.log; any other line fails."""
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise CrossingError(f"{log}: can't be read ({exc})") from exc
    figures: dict[str, float] = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = FIGURE.fullmatch(line.strip())
        if not m:
            raise CrossingError(f"{log}: not a figure: {line.strip()!r}")
        value = float(m.group(2))
        if not math.isfinite(value):
            raise CrossingError(f"{log}: not finite: {line.strip()!r}")
        if m.group(1) in figures:
            raise CrossingError(f"{log}: {m.group(1)} printed twice")
        figures[m.group(1)] = value
    if not figures:
        raise CrossingError(f"{log}: no figures")
    return figures


def collect(root: Path, bench: str) -> dict[str, dict[str, float]]:
    """Run name -> figures, over every root/GROUP/spec/BENCH/RUN/ folder, in name order."""
    folders = sorted(root.glob(f"*/spec/{bench}/*/"), key=lambda p: p.name)
    runs: dict[str, dict[str, float]] = {}
    for folder in folders:
        if folder.name in runs:
            raise CrossingError(f"{folder.name}: run twice under {root}")
        runs[folder.name] = read_figures(folder / "command.log")
    names = {tuple(f) for f in runs.values()}
    if len(names) > 1:
        raise CrossingError(f"the {bench} runs under {root} do not print the same figures")
    return runs


def table(runs: dict[str, dict[str, float]]) -> str:
    """A Markdown table, a row a figure and a column a run, or the other way round when that is narrower."""
    if not runs:
        raise CrossingError("no runs")
    names = list(next(iter(runs.values())))
    if len(names) < len(runs):
        lines = ["| Run | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        lines += [f"| {run} | " + " | ".join(f"{f[n]:.4g}" for n in names) + " |" for run, f in runs.items()]
    else:
        lines = ["| Figure | " + " | ".join(runs) + " |", "|---" * (len(runs) + 1) + "|"]
        lines += [f"| {n} | " + " | ".join(f"{f[n]:.4g}" for f in runs.values()) + " |" for n in names]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m pickmixbias.benches.crossings BUILD_FOLDER", file=sys.stderr)
        return 2
    root = Path(argv[0])
    try:
        found = {bench: collect(root, bench) for bench in BENCHES}
        if not any(found.values()):
            raise CrossingError(f"no run folders under {root}")
    except CrossingError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for bench, runs in found.items():
        if runs:
            print(f"{bench}\n\n{table(runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
