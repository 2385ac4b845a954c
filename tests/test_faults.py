# ------------------------------------------------------------------------------
# test_faults.py
# Planted faults apply to every sized design
# ------------------------------------------------------------------------------

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases"

# Requests other than the committed one: a higher gm_c, and another A_L inside the fitted range
REQUESTS = {
    "gmc_12ms": ["--gmc", "12e-3"],
    "al_250mv": ["--al", "0.25"],
}


def planted() -> list[Path]:
    """Every patch under tests/faults/ and every patch that signoff/mixer.toml plants."""
    config = tomllib.loads((ROOT / "signoff" / "mixer.toml").read_text())
    named = {ROOT / fault["patch"] for fault in config.get("fault", []) if "patch" in fault}
    return sorted(set(FAULTS.glob("*.patch")) | named)


# ==============================================================================
# The dry run
# ==============================================================================

def dry_run(patch: Path, folder: Path) -> str | None:
    """None if the patch applies to folder as signoff plants it (patch -p1, no questions, not reversed),
    every hunk in place or moved by lines alone; else what went wrong."""
    if shutil.which("patch") is None:
        return "patch is not on PATH"
    if not patch.is_file():
        return f"{patch} is not there"
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    said = done.stdout + done.stderr
    if done.returncode != 0:
        return f"{patch.name} does not apply (exit {done.returncode}):\n{said}"
    if not re.search(r"^checking file ", said, re.M):
        return f"{patch.name} changes no file:\n{said}"

    # A hunk placed by fuzz has lost context lines, so it may land on other code.
    if "fuzz" in said:
        return f"{patch.name} applies only with fuzz:\n{said}"
    return None


def project_copy(folder: Path) -> Path:
    """The project's tracked files, as a fresh clone holds them."""
    listed = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z"], capture_output=True, text=True, timeout=60)
    if listed.returncode != 0 or not listed.stdout:
        pytest.fail(f"git can't list the project's files: {listed.stderr}")
    for name in listed.stdout.split("\0"):
        if name and (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)
    return folder


@pytest.fixture(scope="module", params=sorted(REQUESTS))
def sized(request: pytest.FixtureRequest, tmp_path_factory: pytest.TempPathFactory) -> Path:
    """A copy of the project sized for another request, with its views remade as `make views` does."""
    from pickmixbias import cli

    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    copy = project_copy(tmp_path_factory.mktemp(request.param))
    here = Path.cwd()
    os.chdir(copy)
    try:
        code = cli.main(["size", *REQUESTS[request.param]])
    finally:
        os.chdir(here)
    assert code == 0, f"pickmixbias size {' '.join(REQUESTS[request.param])} failed"

    # The copy's make must not join the jobserver of a make that runs pytest.
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    built = subprocess.run(["make", "--no-print-directory", "views", f"PYTHON={sys.executable}"], cwd=copy,
                           capture_output=True, text=True, timeout=300, env=env)
    assert built.returncode == 0, f"make views failed in the copy:\n{built.stdout}{built.stderr}"
    return copy


# ==============================================================================
# Every planted fault on other sizings
# ==============================================================================

def test_the_copies_hold_other_designs(sized: Path) -> None:
    committed = tomllib.loads((ROOT / "designs" / "mixer.toml").read_text())
    design = tomllib.loads((sized / "designs" / "mixer.toml").read_text())
    assert design["bias"]["i_dc_a"] != committed["bias"]["i_dc_a"]
    assert design["operating"]["v_b_v"] != committed["operating"]["v_b_v"]
    assert (sized / "cells" / "mixer.bench.spice").read_text() != (ROOT / "cells" / "mixer.bench.spice").read_text()


def test_there_are_planted_faults() -> None:
    assert len(planted()) >= 5


@pytest.mark.parametrize("patch", planted(), ids=lambda p: p.stem)
def test_every_planted_fault_applies_to_another_sizing(sized: Path, patch: Path) -> None:
    problem = dry_run(patch, sized)
    assert problem is None, problem


def test_emitter_multiplier_halved_halves_the_core_of_another_sizing(sized: Path, tmp_path: Path) -> None:
    planted_copy = tmp_path / "copy"
    shutil.copytree(sized, planted_copy)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / "emitter_multiplier_halved.patch")],
                          cwd=planted_copy, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    probe = ("from pickmixbias.design import load\n"
             "cell = load('designs/mixer.toml')\n"
             "print(cell.core.units, cell.loop.replica.units, repr(cell.loop.iref_a), repr(cell.loop.i_dc_a))\n")
    read = subprocess.run([sys.executable, "-c", probe], cwd=planted_copy, capture_output=True, text=True, timeout=60,
                          env={**os.environ, "PYTHONPATH": str(planted_copy / "src")})
    assert read.returncode == 0, read.stderr
    units, replica, iref, i_dc = read.stdout.split()
    design = tomllib.loads((sized / "designs" / "mixer.toml").read_text())
    assert (int(units), int(replica)) == (design["core"]["units"] // 2, design["replica"]["units"])
    assert float(iref) == design["bias"]["iref_a"]
    assert float(i_dc) == pytest.approx(design["bias"]["i_dc_a"] / 2, rel=1e-12, abs=0)


# ==============================================================================
# The dry run's own cases
# ==============================================================================

def test_a_patch_that_holds_a_sized_number_fails(sized: Path) -> None:
    said = dry_run(CASES / "faults" / "sized_design.patch", sized)
    assert said is not None and "does not apply" in said and "FAILED" in said


@pytest.mark.parametrize("text, message", [
    ("", "changes no file"),
    ("Deliberate test bug: no hunk follows.\n", "does not apply"),
    ("--- a/x\n+++ b/x\ngarbled\n", "does not apply"),
])
def test_an_empty_or_garbled_patch_fails(tmp_path: Path, text: str, message: str) -> None:
    patch = tmp_path / "bad.patch"
    patch.write_text(text)
    assert message in (dry_run(patch, ROOT) or "")


def test_a_missing_patch_or_target_fails(tmp_path: Path) -> None:
    assert "is not there" in (dry_run(tmp_path / "none.patch", ROOT) or "")
    patch = tmp_path / "elsewhere.patch"
    patch.write_text((FAULTS / "emitter_multiplier_halved.patch").read_text()
                     .replace("src/pickmixbias/design.py", "src/pickmixbias/nofile.py"))
    assert "does not apply" in (dry_run(patch, ROOT) or "")


def test_a_patch_already_applied_fails(tmp_path: Path) -> None:
    (tmp_path / "src" / "pickmixbias").mkdir(parents=True)
    shutil.copy2(ROOT / "src" / "pickmixbias" / "design.py", tmp_path / "src" / "pickmixbias")
    patch = FAULTS / "emitter_multiplier_halved.patch"
    assert dry_run(patch, tmp_path) is None
    subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    assert "does not apply" in (dry_run(patch, tmp_path) or "")


def test_a_hunk_placed_by_fuzz_fails(tmp_path: Path) -> None:
    (tmp_path / "src" / "pickmixbias").mkdir(parents=True)
    source = (ROOT / "src" / "pickmixbias" / "design.py").read_text()
    first = '    """The cell of a design\'s top keys and sections'
    assert first in source
    (tmp_path / "src" / "pickmixbias" / "design.py").write_text(source.replace(first, '    """The cell of a design file'))
    assert "fuzz" in (dry_run(FAULTS / "emitter_multiplier_halved.patch", tmp_path) or "")


def test_a_missing_patch_tool_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PATH", str(tmp_path))
    assert dry_run(FAULTS / "emitter_multiplier_halved.patch", ROOT) == "patch is not on PATH"
