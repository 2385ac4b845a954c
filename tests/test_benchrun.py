"""Finding the core devices in a netlist, and composing a bench deck."""

from __future__ import annotations

from pathlib import Path

import pytest

from pickmixbias import benchrun
from pickmixbias.benchrun import RunError, core_devices

EXTRACTED = """* mixer, extracted by Magic
.subckt mixer rfin ifout iref vdd vss
X2 rfin__label0xt0 vbias__label3xt5 vss__label5xt11 rppd l=1.8u w=0.5u b=0 postsim=1
X13 iref vbias vss vss npn13g2 nx=4
X17 ifout rfin vss vss npn13g2 nx=4
X18 ifout__label1xt3 rfin__label0xt0 vss vss
+ npn13g2 nx=4
Rw1 ifout ifout__label1xn1 0.438732
.ends
.subckt other rfin ifout
X99 ifout rfin 0 0 npn13g2 nx=4
.ends
"""


def test_core_devices_of_an_extracted_netlist() -> None:
    assert core_devices(EXTRACTED) == ["x17", "x18"]


def test_core_devices_of_the_schematic() -> None:
    text = (Path(__file__).resolve().parents[1] / "cells" / "mixer.spice").read_text()
    assert core_devices(text) == ["xqm0", "xqm1"]


def test_a_replica_device_is_not_core() -> None:
    assert "x13" not in core_devices(EXTRACTED)


def test_no_core_device_fails() -> None:
    with pytest.raises(RunError, match="no npn13G2"):
        core_devices(EXTRACTED.replace("ifout rfin vss vss npn13g2", "ifout vbias vss vss npn13g2").replace("ifout__label1xt3 rfin__label0xt0", "iref vbias"))


def test_no_cell_fails() -> None:
    with pytest.raises(RunError, match="no .subckt mixer"):
        core_devices("* empty\n")


def test_probes_name_each_device() -> None:
    text = benchrun.probes_include(["x17", "x18"])
    assert "@q.xdut.x17.qnpn13g2[ic]" in text and "@q.xdut.x18.qnpn13g2[ib]" in text


def test_compose_keeps_the_title_first(tmp_path: Path) -> None:
    deck = benchrun.compose("title line\nx1 a b mixer\n.end\n", "* header\n.temp 27", tmp_path / "n.spice")
    lines = deck.splitlines()
    assert lines[0] == "title line" and lines[1] == "* header" and lines[3].startswith(".include")


def test_missing_inputs_fail(tmp_path: Path) -> None:
    with pytest.raises(RunError, match="header file missing"):
        benchrun.run_bench("conv", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_main_needs_its_environment(monkeypatch: pytest.MonkeyPatch) -> None:
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert benchrun.main(["conv"]) == 2
    assert benchrun.main(["nobench"]) == 2


@pytest.mark.parametrize("text", ["Error: unknown subckt: xyz", "ERROR: fatal error in ngspice", "could not find a valid modelname",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_error_lines_are_caught(text: str) -> None:
    assert benchrun.ERROR_LINE.search(text)


def test_ordinary_lines_are_not_errors() -> None:
    assert not benchrun.ERROR_LINE.search("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 6201\n")


def test_main_prints_name_equals_number(monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str],
                                        tmp_path: Path) -> None:
    monkeypatch.setattr(benchrun, "run_bench", lambda *a: {"gmc_ms": 13.4405, "gmc_pass": 1.0})
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(k, str(tmp_path))
    assert benchrun.main(["conv"]) == 0
    assert capsys.readouterr().out.splitlines() == ["gmc_ms = 13.4405", "gmc_pass = 1"]


def test_main_fails_on_a_failed_run(monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str],
                                    tmp_path: Path) -> None:
    def boom(*a: object) -> dict[str, float]:
        raise RunError("ngspice failed")
    monkeypatch.setattr(benchrun, "run_bench", boom)
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(k, str(tmp_path))
    assert benchrun.main(["conv"]) == 1
    assert "ngspice failed" in capsys.readouterr().err
