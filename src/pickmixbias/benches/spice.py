# ------------------------------------------------------------------------------
# spice.py
# ngspice batch runner: one folder and one thread a run
# ------------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import Executor, ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

SEED = 17
# A batch asks for this many runs at most; a larger sweep is split by its caller.
RUN_LIMIT = 400
# A run still going after this is killed and fails the batch; never a pass.
TIMEOUT_S = 900
SPICEINIT = f"set num_threads=1\nset noinit\nset rndseed={SEED}\n"

# What ngspice prints on a clean batch run; any other line fails the run.
CHATTER = [re.compile(p) for p in (
    r"",
    r"Note: No compatibility mode selected!",
    r"Note: Simulation executed from \.control section",
    r"Circuit: .*",
    r"Doing analysis at TEMP = [-+\d.]+ and TNOM = [-+\d.]+",
    r"Using SPARSE 1\.3 as Direct Linear Solver",
    r"No\. of Data Rows : \d+",
    r"Reference value : +[-+\d.eE]+",    # progress of a long transient
)]
# An operating point that ngspice recovers by stepping. Its lines are let through only when a
# completion note follows them, as pickmixbias.benches.benchrun judges a bench's log; a stepping that
# never completes leaves them standing, and the run fails on the first.
STEPPING = [re.compile(p) for p in (
    r"Warning: singular matrix: +check node \S+",
    r"Note: Starting (dynamic gmin|true gmin|source) stepping",
    r"Warning: (Dynamic gmin|True gmin|source) stepping failed",
    r"Note: Transient op started",
)]
RECOVERED = re.compile(r"Note: ((Dynamic gmin|True gmin|Source) stepping completed|Transient op finished successfully)", re.I)
FIGURE = re.compile(r"([A-Za-z_][\w.()\[\]]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class SpiceError(RuntimeError):
    """A run that failed, printed a line that is not understood, or left an output unwritten."""


@dataclass(frozen=True)
class Run:
    """One deck, run alone in its own folder."""

    name: str
    deck: str
    outputs: tuple[str, ...] = ()


@dataclass(frozen=True)
class Result:
    name: str
    folder: Path
    figures: dict[str, float] = field(default_factory=dict)


def read_log(text: str, name: str) -> dict[str, float]:
    """The `name = number` lines of a run's output; any line that is neither that nor known chatter fails."""
    figures: dict[str, float] = {}
    stepping: list[str] = []  # stepping lines not yet followed by a completion note
    for line in text.splitlines():
        line = line.strip()
        if any(p.fullmatch(line) for p in CHATTER):
            continue
        if any(p.fullmatch(line) for p in STEPPING):
            stepping.append(line)
            continue
        if RECOVERED.fullmatch(line):
            stepping.clear()
            continue
        if stepping:
            break
        figure = FIGURE.fullmatch(line)
        if not figure:
            raise SpiceError(f"run {name}: ngspice printed a line that is not understood: {line!r}")
        figures[figure.group(1)] = float(figure.group(2))
    if stepping:
        raise SpiceError(f"run {name}: ngspice printed a line that is not understood: {stepping[0]!r} (no recovery follows)")
    return figures


def run_one(run: Run, folder: Path) -> Result:
    """Write the deck into an empty folder, run ngspice in batch mode with one thread, and check it."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(run.deck)
    try:
        proc = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S,
            env={**os.environ, "OMP_NUM_THREADS": "1", "HOME": str(folder)},
        )
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"run {run.name}: ngspice ran past {TIMEOUT_S} s and was stopped") from exc
    log = proc.stdout + proc.stderr
    (folder / "ngspice.txt").write_text(log)
    if proc.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-12:])
        raise SpiceError(f"run {run.name}: ngspice exit {proc.returncode}:\n{tail}")
    figures = read_log(log, run.name)
    missing = [name for name in run.outputs if not (folder / name).is_file()]
    if missing:
        raise SpiceError(f"run {run.name}: ngspice wrote no {missing}")
    return Result(run.name, folder, figures)


def run_batch(runs: list[Run], workdir: Path, workers: int | None = None,
              executor: Executor | None = None, limit: int = RUN_LIMIT) -> dict[str, Result]:
    """Every run in workdir/NAME, over a process pool (or the executor given); the first failure
    fails the batch with ngspice's message."""
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise SpiceError("two runs of a batch share a name")
    if not runs:
        raise SpiceError("an empty batch")
    if len(runs) > limit:
        raise SpiceError(f"{len(runs)} runs asked for, the limit is {limit}")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    workdir = Path(workdir).resolve()
    own = executor is None
    if own:
        executor = ProcessPoolExecutor(max_workers=max(1, min(workers or os.cpu_count() or 1, len(runs))))
    try:
        futures = {run.name: executor.submit(run_one, run, workdir / run.name) for run in runs}
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except SpiceError:
                for pending in futures.values():
                    pending.cancel()
                raise
        return results
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
