# ------------------------------------------------------------------------------
# montecarlo.py
# Mismatch samples of conv: yield and spread
# ------------------------------------------------------------------------------
"""The conv bench's mismatch samples of one signoff run: yield on gm_c and the spread of gm_c, the
DC current and DC over iref, each least and greatest with its sample.

    python3 -m pickmixbias.results.montecarlo build/mc400 --samples 400

reads build/mc400/spec/conv/typ_sample_N/command.log, the figures that pickmixbias.benches.benchrun
printed for each sample. A sample that is missing or printed no figure fails the whole report.
"""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIGURES = ("gmc_ms", "icc_ma", "dc_over_iref")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class MonteCarloError(RuntimeError):
    """Samples that can't be read as a whole."""


@dataclass(frozen=True)
class Spread:
    name: str
    mean: float
    sigma: float
    least: float
    least_sample: int
    greatest: float
    greatest_sample: int


@dataclass(frozen=True)
class Summary:
    corner: str
    samples: int
    gmc_min_ms: float
    passing: int
    spreads: dict[str, Spread]

    @property
    def yield_fraction(self) -> float:
        return self.passing / self.samples


def read_figures(log: Path) -> dict[str, float]:
    """The `name = number` lines of one sample's command log; every figure of FIGURES must be there."""
    if not log.is_file():
        raise MonteCarloError(f"{log}: the sample's log is missing")
    found: dict[str, float] = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE_LINE.match(line.strip())
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise MonteCarloError(f"{log}: {line.strip()!r} is not a number") from exc
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MonteCarloError(f"{log}: no {', '.join(missing)}; the sample gave no figure")
    if not all(math.isfinite(found[name]) for name in FIGURES):
        raise MonteCarloError(f"{log}: a figure is not finite")
    return found


def spread(name: str, samples: list[int], values: list[float]) -> Spread:
    v = np.asarray(values, dtype=float)
    if v.size < 2:
        raise MonteCarloError(f"{name}: {v.size} samples, a spread needs two or more")
    least, greatest = int(np.argmin(v)), int(np.argmax(v))
    return Spread(name, float(np.mean(v)), float(np.std(v, ddof=1)), float(v[least]), samples[least],
                  float(v[greatest]), samples[greatest])


def summarise(run: Path, samples: int, gmc_min_ms: float, corner: str = "typ") -> Summary:
    """Every sample 1 to `samples` of conv at `corner`; none may be missing and no other may be there."""
    folder = run / "spec" / "conv"
    if not folder.is_dir():
        raise MonteCarloError(f"{folder}: no conv runs")
    present = sorted(int(m.group("index")) for p in folder.iterdir()
                     if (m := SAMPLE_FOLDER.match(p.name)) and m.group("corner") == corner)
    expected = list(range(1, samples + 1))
    if present != expected:
        missing = sorted(set(expected) - set(present))
        extra = sorted(set(present) - set(expected))
        raise MonteCarloError(f"{folder}: samples {present[:1]}..{present[-1:]} ({len(present)}), expected 1 to {samples}; "
                              f"missing {missing[:10]}, extra {extra[:10]}")
    figures = [read_figures(folder / f"{corner}_sample_{k}" / "command.log") for k in expected]
    gmc = [f["gmc_ms"] for f in figures]
    return Summary(
        corner=corner,
        samples=samples,
        gmc_min_ms=gmc_min_ms,
        passing=sum(1 for g in gmc if g >= gmc_min_ms),
        spreads={name: spread(name, expected, [f[name] for f in figures]) for name in FIGURES},
    )


LABELS = {"gmc_ms": ("gm_c", "mS", 2), "icc_ma": ("DC current, LO on", "mA", 4), "dc_over_iref": ("DC over iref", "", 3)}


def report(s: Summary) -> list[str]:
    lines = [f"samples = {s.samples}", f"yield = {s.yield_fraction:.4g}", f"passing = {s.passing}"]
    for sp in s.spreads.values():
        lines += [f"{sp.name}_mean = {sp.mean:.6g}", f"{sp.name}_sigma = {sp.sigma:.6g}",
                  f"{sp.name}_least = {sp.least:.6g}", f"{sp.name}_least_sample = {sp.least_sample}",
                  f"{sp.name}_greatest = {sp.greatest:.6g}", f"{sp.name}_greatest_sample = {sp.greatest_sample}"]
    return lines


def table(s: Summary) -> str:
    head = "| Figure | Mean | Sigma | Least (sample) | Greatest (sample) |\n|---|---|---|---|---|\n"
    rows = []
    for sp in s.spreads.values():
        label, unit, digits = LABELS[sp.name]
        name = f"{label} ({unit})" if unit else label
        rows.append(f"| {name} | {sp.mean:.{digits}f} | {sp.sigma:.{digits}f} | {sp.least:.{digits}f} ({sp.least_sample}) "
                    f"| {sp.greatest:.{digits}f} ({sp.greatest_sample}) |")
    return head + "\n".join(rows) + "\n"


def main(argv: list[str] | None = None) -> int:
    import argparse

    from pickmixbias.benches.benchpost import LIMITS_FILE, BenchError, spec_min

    parser = argparse.ArgumentParser(prog="python3 -m pickmixbias.results.montecarlo", description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="signoff's output folder of the run (signoff sim ... --out RUN)")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--table", type=Path, help="also write the spread as a Markdown table here")
    args = parser.parse_args(argv)
    try:
        s = summarise(args.run, args.samples, spec_min("gmc", LIMITS_FILE), args.corner)
    except (MonteCarloError, BenchError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(report(s)))
    if args.table:
        args.table.parent.mkdir(parents=True, exist_ok=True)
        args.table.write_text(table(s))
    return 0


if __name__ == "__main__":
    sys.exit(main())
