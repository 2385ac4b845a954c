# ------------------------------------------------------------------------------
# test_symbol.py
# The xschem symbol against the subcircuit
# ------------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pickmixbias.emit import netlist, symbol

from conftest import ROOT

SYMBOL = ROOT / "cells" / "mixer.sym"
NETLIST = ROOT / "cells" / "mixer.spice"
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)\}$")


def pins(text: str) -> list[tuple[str, float, float]]:
    """Each pin's name and centre, in the order of the file, which @pinlist follows."""
    out = []
    for line in text.splitlines():
        m = PIN_BOX.match(line)
        if m:
            x1, y1, x2, y2 = (float(v) for v in m.groups()[:4])
            out.append((m.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return out


def test_the_symbols_pins_are_the_subcircuits_in_order() -> None:
    ports = netlist.ports(NETLIST.read_text(), "mixer")
    assert [name for name, _, _ in pins(SYMBOL.read_text())] == ports


def test_a_port_without_a_place_fails() -> None:
    with pytest.raises(ValueError, match="port lo has no place"):
        symbol.symbol("mixer", ["rfin", "lo"], "test")


def test_xschem_netlists_a_placed_symbol_in_the_subcircuits_order(tmp_path: Path) -> None:
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")
    share = Path(xschem).resolve().parents[1] / "share" / "xschem"
    label = share / "xschem_library" / "devices" / "lab_pin.sym"
    if not label.is_file():
        pytest.fail(f"{label} is missing")
    placed = [f"C {{mixer.sym}} 0 0 0 0 {{name=x1}}"]
    placed += [f"C {{{label}}} {x:g} {y:g} 0 0 {{name=p{k} lab=n_{name}}}"
               for k, (name, x, y) in enumerate(pins(SYMBOL.read_text()))]
    (tmp_path / "top.sch").write_text("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                                      + "\n".join(placed) + "\n")
    proc = subprocess.run(
        [xschem, "-q", "-x", "-n", "-s", "-r", "-o", str(tmp_path), "--rcfile", str(share / "xschemrc"),
         "--tcl", f"append XSCHEM_LIBRARY_PATH :{ROOT / 'cells'}", str(tmp_path / "top.sch")],
        cwd=tmp_path, capture_output=True, text=True, timeout=120, env={**os.environ, "HOME": str(tmp_path)},
    )
    out = (tmp_path / "top.spice").read_text() if (tmp_path / "top.spice").is_file() else ""
    ports = netlist.ports(NETLIST.read_text(), "mixer")
    assert f"x1 {' '.join('n_' + p for p in ports)} mixer" in out, proc.stdout + proc.stderr
    assert f".include {NETLIST}" in out
