# ------------------------------------------------------------------------------
# benchrun.py
# Run a bench deck with probes on the core
# ------------------------------------------------------------------------------
"""Run a bench deck on the netlist signoff gives, with probes on the core's npn13G2 devices.

signoff runs this once a corner and a sample (a [[bench]] with command = ...), from the project's
root, with SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (models, corner, seed, parameters) and
SIGNOFF_NETLIST (the cell under test: schematic or extracted) set:

    python3 -m pickmixbias.benches.benchrun conv
    python3 -m pickmixbias.benches.benchrun conv mixer_diff

The block is the mixer unless named. The differential pair's decks are benches/mixer_diff/NAME.sp,
and its unit devices are found by their nets in the same way: each half's (collector ifp, base rfp;
collector ifn, base rfn) and each replica unit (collector iref, base rfp or rfn). Which device
belongs to which group goes into NAME_units.txt beside the probes, for the post script.

The extracted netlist names the unit devices as Magic numbers them, and signoff keeps a
schematic name only for a device alone on its nets, which the parallel core units are not.
So the devices are found by their nets: the core is every npn13G2 whose collector is ifout and
whose base is rfin, the replica every one whose collector is iref and whose base is rfin. The deck
(benches/NAME.sp) includes NAME_probes.spice, which this writes.

A run is judged by its log, which ngspice writes itself (-o) so that warnings and results keep
their order. Every bench deck must end its .control block with the line

    echo pickmixbias: analyses done

and a run passes only when ngspice exits 0, no line of the log reports an analysis that failed or
a missing vector or model, and that echo is the last thing the deck printed. A singular-matrix
warning is not a failure by itself, because ngspice often recovers by gmin or source stepping.
"""

from __future__ import annotations

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from pickmixbias.benches import benchpost, blocks, iip3, p1db, pairpost, peak, start, trade

DECKS = Path("benches")
BENCHES = {"conv": benchpost.run_conv, "loop": benchpost.run_loop, "peak": peak.run_peak, "p1db": p1db.run_p1db,
           "trade": trade.run_trade, "iip3": iip3.run_iip3}
# Written into the run folder before the deck runs, from the probes' .save line
PREPARE = {"peak": peak.prepare, "p1db": p1db.prepare, "trade": trade.prepare, "iip3": iip3.prepare}
# Benches through the bias loop, started near its settled point (NAME_start.spice)
STARTED = ("conv", "loop", "p1db", "iip3")
# The differential pair's benches, all started near the settled point
# (loop_uneven, unequal sources on the two bases, runs in make crossings only)
PAIR_BENCHES = {"conv": pairpost.run_conv, "loop": pairpost.run_loop, "loop_uneven": pairpost.run_loop}
PAIR_PREPARE = {"loop": pairpost.prepare_loop, "loop_uneven": pairpost.prepare_loop, "conv": pairpost.prepare_conv}
NGSPICE_TIMEOUT_S = 1800  # a run is voided past this; never a pass


# ------------------------------------------------------------------------------
# Judging a log
# ------------------------------------------------------------------------------

# Echoed by the last line of every bench deck's .control block
DONE_LINE = "pickmixbias: analyses done"

# ngspice's wording for an analysis that stopped, or a model or vector that is not there.
# "Unknown model type X - ignored" is let through because it only drops a .model card of a
# type no loaded device provides (the kit's pspnqs103va without psp103_nqs.osdi). An
# instance of such a model still fails, on "Unable to find definition of model".
ERROR_LINE = re.compile(
    "|".join([
        r"^\s*(error|fatal)\b",
        r"simulation\(s\) aborted",
        r"simulation interrupted",
        r"no simulations run",
        r"DC solution failed",
        r"timestep too small",
        r"could not find",
        r"can't find model",
        r"unable to find definition of model",
        r"unknown subckt",
        r"unknown model(?! type \S+ - ignored)",
        r"no such vector",
        r"is not available or has zero length",
        r"^\s*meas\b.*\bfailed!",
    ]),
    re.I | re.M,
)

# After gmin and source stepping both fail, ngspice 45 tries a transient operating point.
# The op is solved only when that finishes, so a source stepping failure stands until then.
STEPPING_FAILED = re.compile(r"source stepping failed", re.I)
TRAN_OP_DONE    = re.compile(r"transient op finished successfully", re.I)

# Printed by ngspice itself after the .control block ends
CLOSING_LINE = re.compile(r"Note: Simulation executed from \.control section")


class RunError(RuntimeError):
    """A run that failed or can't be judged."""


def failing_line(text: str) -> str | None:
    """The first line of a log that reports a failure, or None."""
    stepping_failed = None
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
        if STEPPING_FAILED.search(line):
            stepping_failed = line.strip()
        elif TRAN_OP_DONE.search(line):
            stepping_failed = None
    return stepping_failed


def judge_log(text: str, returncode: int) -> None:
    """Raise RunError unless ngspice exited 0, reported no failure, and the deck's last output is DONE_LINE."""
    failure = failing_line(text)
    printed = [line.strip() for line in text.splitlines() if line.strip()]
    if returncode != 0:
        raise RunError(f"ngspice failed (exit {returncode}): {failure or ' | '.join(printed[-3:]) or 'no output'}")
    if failure:
        raise RunError(f"ngspice failed: {failure}")

    deck_lines = [line for line in printed if not CLOSING_LINE.fullmatch(line)]
    last = deck_lines[-1] if deck_lines else ""
    if last == DONE_LINE:
        return
    if DONE_LINE in deck_lines:
        raise RunError(f"ngspice printed more after {DONE_LINE!r}: {last!r}")
    raise RunError(f"ngspice log cut short, no {DONE_LINE!r}; last line {last!r}")


# ------------------------------------------------------------------------------
# Netlist and deck
# ------------------------------------------------------------------------------

def _joined_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _net(node: str) -> str:
    """The net of an extracted node: 'ifout__label1xt3' is a piece of ifout."""
    return node.split("__")[0].lower()


def core_devices(netlist: str, cell: str = "mixer", collector: str = "ifout", base: str = "rfin") -> list[str]:
    """Instance names of the npn13G2 devices in `cell` with the given collector and base nets."""
    lines = _joined_lines(netlist)
    try:
        start = next(i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", l, re.I))
    except StopIteration as exc:
        raise RunError(f"no .subckt {cell} in the netlist") from exc
    found: list[str] = []
    for line in lines[start + 1 :]:
        if re.match(r"\.ends\b", line, re.I):
            break
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model_at = next((i for i, w in enumerate(words[1:], 1) if w.lower().startswith("npn13g2")), None)
        if model_at is None or model_at < 5:
            continue
        c, b = _net(words[1]), _net(words[2])
        if (c, b) == (collector, base):
            found.append(words[0].lower())
    if not found:
        raise RunError(f"no npn13G2 with collector {collector} and base {base} in {cell}")
    return found


def replica_devices(netlist: str, cell: str = "mixer") -> list[str]:
    """Instance names of the replica's npn13G2 devices: collector iref, base rfin."""
    return core_devices(netlist, cell, collector="iref")


def probes_include(core: list[str], replica: list[str], instance: str = "xdut") -> str:
    """Collector and base current of every core unit, base current of every replica unit."""
    probes = [f"@q.{instance}.{d}.qnpn13g2[{t}]" for d in core for t in ("ic", "ib")]
    probes += [f"@q.{instance}.{d}.qnpn13g2[ib]" for d in replica]
    return ("* Written by pickmixbias.benches.benchrun: the core's and the replica's unit devices, found by their nets.\n"
            f".save {' '.join(probes)}\n")


def netlist_probes(netlist: str) -> str:
    """probes_include for the core and replica devices of a netlist's text."""
    return probes_include(core_devices(netlist), replica_devices(netlist))


def pair_units(netlist: str, cell: str = blocks.MIXER_DIFF.cell) -> dict[str, list[str]]:
    """The pair's unit devices by group (each half, each replica unit), found by their nets."""
    return {group: core_devices(netlist, cell, collector, base) for group, (collector, base) in pairpost.GROUP_NETS.items()}


def pair_probes_include(units: dict[str, list[str]], instance: str = "xdut") -> str:
    """Collector and base current of every unit device of the pair, replica units too."""
    probes = [f"@q.{instance}.{d}.qnpn13g2[{t}]" for devices in units.values() for d in devices for t in ("ic", "ib")]
    return ("* Written by pickmixbias.benches.benchrun: each half's and each replica unit's devices, found by their nets.\n"
            f".save {' '.join(probes)}\n")


def compose(deck: str, header: str, netlist_path: Path) -> str:
    """Title line of the deck, then the header and the cell, then the rest of the deck."""
    title, _, body = deck.partition("\n")
    return f"{title}\n{header.rstrip()}\n.include {netlist_path}\n{body}"


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def call_ngspice(folder: Path, name: str) -> tuple[str, int]:
    """Run folder/NAME.sp in batch mode with one thread; the log and the exit code, not judged."""
    log = folder / f"{name}.ngspice.txt"
    log.unlink(missing_ok=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        proc = subprocess.run(
            ["ngspice", "-b", "-o", log.name, f"{name}.sp"], cwd=folder, capture_output=True, text=True,
            timeout=NGSPICE_TIMEOUT_S, env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    except subprocess.TimeoutExpired as exc:
        raise RunError(f"ngspice ran past {NGSPICE_TIMEOUT_S} s") from exc
    except FileNotFoundError as exc:
        raise RunError("ngspice is not on PATH") from exc
    record_cpu(folder, name, used)

    # ngspice prints to its own streams until it has opened the log
    if not log.is_file() or not log.stat().st_size:
        log.write_text(proc.stdout + proc.stderr)
    return log.read_text(errors="replace"), proc.returncode


def record_cpu(folder: Path, name: str, before: resource.struct_rusage) -> float:
    """NAME.cpu.txt: the CPU seconds of the ngspice run just waited for, for the budget.

    Taken as the growth of this process's reaped children, so it holds only while one run at a
    time is waited for, as signoff calls this module: one process a run.
    """
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / f"{name}.cpu.txt").write_text(f"{seconds:.2f}\n")
    return seconds


def run_ngspice(deck_text: str, folder: Path, name: str) -> str:
    """Run one deck in its folder and judge its log; raise RunError on a failed or cut-short run."""
    (folder / f"{name}.sp").write_text(deck_text)
    text, returncode = call_ngspice(folder, name)
    judge_log(text, returncode)
    return text


def run_bench(bench: str, run_dir: Path, header_path: Path, netlist_path: Path,
              block: blocks.Block = blocks.MIXER) -> dict[str, float]:
    """Compose, run and measure one bench of a block in run_dir."""
    if block == blocks.MIXER_DIFF:
        return run_pair_bench(bench, run_dir, header_path, netlist_path, block)
    if block != blocks.MIXER:
        raise RunError(f"no benches for block {block.cell}")
    for what, p in (("header", header_path), ("netlist", netlist_path), ("deck", DECKS / f"{bench}.sp")):
        if not p.is_file():
            raise RunError(f"{what} file missing: {p}")
    probes = netlist_probes(netlist_path.read_text())
    (run_dir / f"{bench}_probes.spice").write_text(probes)
    if bench in STARTED:
        start.prepare(run_dir, bench)
    if bench in PREPARE:
        PREPARE[bench](run_dir, probes)
    deck = compose((DECKS / f"{bench}.sp").read_text(), header_path.read_text(), netlist_path.resolve())
    run_ngspice(deck, run_dir, bench)
    return BENCHES[bench](run_dir)


def run_pair_bench(bench: str, run_dir: Path, header_path: Path, netlist_path: Path,
                   block: blocks.Block = blocks.MIXER_DIFF) -> dict[str, float]:
    """Compose, run and measure one bench of the differential pair in run_dir."""
    if bench not in PAIR_BENCHES:
        raise RunError(f"{block.cell} has no bench {bench!r}; it has {sorted(PAIR_BENCHES)}")
    deck_path = block.decks / f"{bench}.sp"
    for what, p in (("header", header_path), ("netlist", netlist_path), ("deck", deck_path)):
        if not p.is_file():
            raise RunError(f"{what} file missing: {p}")
    netlist = netlist_path.read_text()
    units = pair_units(netlist, block.cell)
    (run_dir / f"{bench}_probes.spice").write_text(pair_probes_include(units))
    pairpost.write_units(run_dir / pairpost.UNITS_FILE.format(bench=bench), units)
    start.prepare_pair(run_dir, bench, block.design)
    if bench in PAIR_PREPARE:
        PAIR_PREPARE[bench](run_dir, netlist, block)
    deck = compose(deck_path.read_text(), header_path.read_text(), netlist_path.resolve())
    run_ngspice(deck, run_dir, bench)
    return PAIR_BENCHES[bench](run_dir, block)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    known = sorted(set(BENCHES) | set(PAIR_BENCHES))
    if len(argv) not in (1, 2) or argv[0] not in known or (len(argv) == 2 and argv[1] not in blocks.BLOCKS):
        print(f"usage: python3 -m pickmixbias.benches.benchrun {{{'|'.join(known)}}} "
              f"[{'|'.join(blocks.BLOCKS)}]", file=sys.stderr)
        return 2
    block = blocks.block(argv[1]) if len(argv) == 2 else blocks.MIXER
    env = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"error: {missing} not set", file=sys.stderr)
        return 2
    try:
        figures = run_bench(argv[0], Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]),
                            block)
    except (RunError, benchpost.BenchError, FileNotFoundError) as exc:
        print(f"error: {argv[0]}: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
