"""Run a bench deck on the netlist signoff gives, with probes on the core's npn13G2 devices.

signoff runs this once a corner and a sample (a [[bench]] with command = ...), from the project's
root, with SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (models, corner, seed, parameters) and
SIGNOFF_NETLIST (the cell under test: schematic or extracted) set:

    python3 -m pickmixbias.benchrun conv

The extracted netlist names the unit devices as Magic numbers them, and signoff keeps a
schematic name only for a device alone on its nets, which the parallel core units are not.
So the core devices are found by their nets: every npn13G2 whose collector is ifout and whose
base is rfin. The deck (benches/NAME.sp) includes NAME_probes.spice, which this writes.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from . import benchpost

DECKS = Path("benches")
NGSPICE_TIMEOUT_S = 1800  # a run is voided past this; never a pass
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find|no such vector|unknown (subckt|model)|singular matrix|timestep too small", re.I | re.M)


class RunError(RuntimeError):
    """A run that failed or can't be judged."""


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


def probes_include(devices: list[str], instance: str = "xdut") -> str:
    probes = " ".join(f"@q.{instance}.{d}.qnpn13g2[{t}]" for d in devices for t in ("ic", "ib"))
    return f"* Written by pickmixbias.benchrun: the core's unit devices, found by their nets.\n.save {probes}\n"


def compose(deck: str, header: str, netlist_path: Path) -> str:
    """Title line of the deck, then the header and the cell, then the rest of the deck."""
    title, _, body = deck.partition("\n")
    return f"{title}\n{header.rstrip()}\n.include {netlist_path}\n{body}"


def run_ngspice(deck_text: str, folder: Path, name: str) -> str:
    """Run one deck in its folder with one thread; raise RunError on a failure or an error line."""
    (folder / f"{name}.sp").write_text(deck_text)
    try:
        proc = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
            timeout=NGSPICE_TIMEOUT_S, env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    except subprocess.TimeoutExpired as exc:
        raise RunError(f"ngspice ran past {NGSPICE_TIMEOUT_S} s") from exc
    except FileNotFoundError as exc:
        raise RunError("ngspice is not on PATH") from exc
    out = proc.stdout + proc.stderr
    (folder / f"{name}.ngspice.txt").write_text(out)
    bad = ERROR_LINE.search(out)
    if proc.returncode != 0 or bad:
        raise RunError(f"ngspice failed (exit {proc.returncode}): {bad.group(0) if bad else out[-400:]}")
    return out


def run_bench(bench: str, run_dir: Path, header_path: Path, netlist_path: Path) -> dict[str, float]:
    """Compose, run and measure one bench in run_dir."""
    for what, p in (("header", header_path), ("netlist", netlist_path), ("deck", DECKS / f"{bench}.sp")):
        if not p.is_file():
            raise RunError(f"{what} file missing: {p}")
    devices = core_devices(netlist_path.read_text())
    (run_dir / f"{bench}_probes.spice").write_text(probes_include(devices))
    deck = compose((DECKS / f"{bench}.sp").read_text(), header_path.read_text(), netlist_path.resolve())
    run_ngspice(deck, run_dir, bench)
    return benchpost.BENCHES[bench](run_dir)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in benchpost.BENCHES:
        print(f"usage: python3 -m pickmixbias.benchrun {{{'|'.join(benchpost.BENCHES)}}}", file=sys.stderr)
        return 2
    env = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"error: {missing} not set", file=sys.stderr)
        return 2
    try:
        figures = run_bench(argv[0], Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]))
    except (RunError, benchpost.BenchError) as exc:
        print(f"error: {argv[0]}: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
