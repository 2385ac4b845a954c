# ------------------------------------------------------------------------------
# test_install.py
# make install on a Python that can't take the package
# ------------------------------------------------------------------------------

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

REFUSES_PIP = """#!/bin/sh
case "$*" in
  *"-m pip"*) echo "error: externally-managed-environment" >&2; exit 1 ;;
  *) exec {python} "$@" ;;
esac
"""
TOO_OLD = """#!/bin/sh
case "$*" in
  *--version*) echo "Python 3.9.2" ;;
  *) exit 1 ;;
esac
"""


def install(tmp_path: Path, script: str) -> subprocess.CompletedProcess:
    python = tmp_path / "python3"
    python.write_text(script.format(python=sys.executable))
    python.chmod(0o755)
    return subprocess.run(["make", "--no-print-directory", "install", f"PYTHON={python}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("script, says", [
    (REFUSES_PIP, "python3.11 -m venv .venv && make install PYTHON=.venv/bin/python"),
    (TOO_OLD, "needs Python 3.11 or later, and"),
])
def test_a_python_that_cant_take_the_package_gets_the_way_out(tmp_path: Path, script: str, says: str) -> None:
    proc = install(tmp_path, script)
    assert proc.returncode != 0
    assert says in proc.stdout


def test_the_tests_import_this_trees_code() -> None:
    # pip install -e of another clone points the site's package there; pytest's pythonpath puts src/ first
    import pickmixbias
    assert Path(pickmixbias.__file__).resolve().is_relative_to(ROOT / "src")
    probe = subprocess.run([sys.executable, "-c", "import pickmixbias; print(pickmixbias.__file__)"],
                           capture_output=True, text=True, check=True, cwd="/")
    assert Path(probe.stdout.strip()).resolve().is_relative_to(ROOT / "src")
