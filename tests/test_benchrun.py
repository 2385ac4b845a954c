# ------------------------------------------------------------------------------
# test_benchrun.py
# Core devices, deck composition and the ngspice run judge
# ------------------------------------------------------------------------------

from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from pickmixbias.benches import benchrun
from pickmixbias.benches.benchrun import DONE_LINE, RunError, core_devices, judge_log

LOGS = Path(__file__).resolve().parent / "cases" / "ngspice_logs"

EXTRACTED = """* mixer, extracted by Magic
.subckt mixer rfin ifout iref vdd vss
X2 rfin__label0xt0 vbias__label3xt5 vss__label5xt11 rppd l=1.8u w=0.5u b=0 postsim=1
X13 iref rfin__label0xt0 vss vss npn13g2 nx=4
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
    assert core_devices(text) == [f"xqm{i}" for i in range(8)]


def test_the_replica_on_rfin_is_not_core() -> None:
    text = (Path(__file__).resolve().parents[1] / "cells" / "mixer.spice").read_text()
    assert "xqr0 iref rfin" in text and "xqr0" not in core_devices(text)


def test_a_replica_device_is_not_core() -> None:
    assert "x13" not in core_devices(EXTRACTED)


def test_no_core_device_fails() -> None:
    with pytest.raises(RunError, match="no npn13G2"):
        core_devices(EXTRACTED.replace("ifout rfin vss vss npn13g2", "ifout vbias vss vss npn13g2").replace("ifout__label1xt3 rfin__label0xt0", "iref vbias"))


def test_no_cell_fails() -> None:
    with pytest.raises(RunError, match="no .subckt mixer"):
        core_devices("* empty\n")


def test_probes_name_each_device() -> None:
    text = benchrun.probes_include(["x17", "x18"], ["x13"])
    assert "@q.xdut.x17.qnpn13g2[ic]" in text and "@q.xdut.x18.qnpn13g2[ib]" in text
    assert "@q.xdut.x13.qnpn13g2[ib]" in text and "x13.qnpn13g2[ic]" not in text


def test_replica_devices_of_an_extracted_netlist_and_the_schematic() -> None:
    assert benchrun.replica_devices(EXTRACTED) == ["x13"]
    text = (Path(__file__).resolve().parents[1] / "cells" / "mixer.spice").read_text()
    assert benchrun.replica_devices(text) == ["xqr0"]


def test_no_replica_device_fails() -> None:
    with pytest.raises(RunError, match="collector iref"):
        benchrun.netlist_probes(EXTRACTED.replace("X13 iref rfin", "X13 nd rfin"))


def test_compose_keeps_the_title_first(tmp_path: Path) -> None:
    deck = benchrun.compose("title line\nx1 a b mixer\n.end\n", "* header\n.temp 27", tmp_path / "n.spice")
    lines = deck.splitlines()
    assert lines[0] == "title line" and lines[1] == "* header" and lines[3].startswith(".include")


def test_missing_inputs_fail(tmp_path: Path) -> None:
    with pytest.raises(RunError, match="header file missing"):
        benchrun.run_bench("conv", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def started_run(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, bench: str, temp: str = "27") -> Path:
    """A run folder of a bench through the loop, composed and prepared as signoff would have it, ngspice left out."""
    from pickmixbias.design import load
    from pickmixbias.emit import netlist

    root = Path(__file__).resolve().parents[1]
    monkeypatch.chdir(root)
    for name, value in {"HBT": "typ", "RES": "typ", "CAP": "typ", "TEMP": temp, "VDD": "1.08"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(netlist.subckt(load(root / "designs" / "mixer.toml")))
    monkeypatch.setattr(benchrun, "run_ngspice", lambda deck, folder, name: (folder / f"{name}.sp").write_text(deck))
    monkeypatch.setitem(benchrun.BENCHES, bench, lambda folder: {"done": 1.0})
    return root


@pytest.mark.parametrize("bench", benchrun.STARTED)
def test_a_bench_through_the_loop_starts_from_the_models_vb(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                             bench: str) -> None:
    started_run(tmp_path, monkeypatch, bench)
    assert benchrun.run_bench(bench, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice") == {"done": 1.0}
    deck = (tmp_path / f"{bench}.sp").read_text()
    start = (tmp_path / f"{bench}_start.spice").read_text()
    assert f".include {bench}_start.spice" in deck
    assert "pwl(0 {iref_start_a} {t_on} {mixer_iref_a}" in deck and "pwl(0 {ib_start_a} {t_on} 0)" in deck
    assert ".param iref_start_a = " in start and ".param ib_start_a = " in start
    # the LO at full amplitude from the start: no ramp left in the deck
    assert "min(time" not in deck


def test_a_run_without_a_fit_for_its_start_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                 capsys: pytest.CaptureFixture[str]) -> None:
    started_run(tmp_path, monkeypatch, "conv", temp="50")
    for name, value in {"DIR": tmp_path, "HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert benchrun.main(["conv"]) == 1
    assert "no start for the run" in capsys.readouterr().err
    assert not (tmp_path / "conv.sp").exists()


def test_main_needs_its_environment(monkeypatch: pytest.MonkeyPatch) -> None:
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert benchrun.main(["conv"]) == 2
    assert benchrun.main(["nobench"]) == 2


@pytest.mark.parametrize("text", ["Error: unknown subckt: xyz", "ERROR: fatal error in ngspice", "could not find a valid modelname",
                                  "doAnalyses: TRAN:  Timestep too small", "op simulation(s) aborted",
                                  "Error: Transient op failed, timestep too small",
                                  "Warning from checkvalid: vector a is not available or has zero length.",
                                  " meas op m1 find v(nosuch) at=0 failed!", "Unable to find definition of model mm"])
def test_error_lines_are_caught(text: str) -> None:
    assert benchrun.ERROR_LINE.search(text)


def test_ordinary_lines_are_not_errors() -> None:
    assert not benchrun.ERROR_LINE.search("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 6201\n")


def test_a_singular_matrix_warning_is_not_an_error_line() -> None:
    assert not benchrun.ERROR_LINE.search("Warning: singular matrix:  check node b\nWarning: Dynamic gmin stepping failed\n")


def test_an_unused_model_card_is_not_an_error_line() -> None:
    assert not benchrun.ERROR_LINE.search("Unknown model type pspnqs103va - ignored\n")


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


# ------------------------------------------------------------------------------
# Judging stored logs
# ------------------------------------------------------------------------------

def stored_log(name: str) -> str:
    return (LOGS / f"{name}.ngspice.txt").read_text()


def test_a_clean_log_passes() -> None:
    judge_log(stored_log("clean"), 0)


@pytest.mark.parametrize("name", ["recovered_gmin", "recovered_tran_op"])
def test_a_recovered_singular_matrix_passes(name: str) -> None:
    text = stored_log(name)
    assert "singular matrix" in text
    judge_log(text, 0)


@pytest.mark.parametrize("returncode", [1, 0])
def test_failed_gmin_and_source_stepping_fails(returncode: int) -> None:
    text = stored_log("failed_op")
    assert "gmin stepping failed" in text and "source stepping failed" in text
    with pytest.raises(RunError, match="Transient op failed"):
        judge_log(text, returncode)


def test_source_stepping_failure_stands_without_the_transient_op() -> None:
    text = stored_log("recovered_tran_op").replace("Note: Transient op finished successfully", "")
    with pytest.raises(RunError, match="source stepping failed"):
        judge_log(text, 0)


def test_a_transient_that_cannot_step_fails() -> None:
    with pytest.raises(RunError, match="Timestep too small"):
        judge_log(stored_log("failed_tran"), 0)


def test_a_cut_short_log_fails() -> None:
    text = stored_log("clean")
    end = text.index(DONE_LINE)
    for cut in [*range(0, end, 40), end, end + len(DONE_LINE) // 2]:
        with pytest.raises(RunError, match="cut short"):
            judge_log(text[:cut], 0)


def test_a_missing_done_line_fails() -> None:
    text = stored_log("clean").replace(DONE_LINE, "")
    with pytest.raises(RunError, match="cut short"):
        judge_log(text, 0)


def test_output_after_the_done_line_fails() -> None:
    text = stored_log("clean").replace(DONE_LINE, f"{DONE_LINE}\nNo. of Data Rows : 208")
    with pytest.raises(RunError, match="after"):
        judge_log(text, 0)


def test_a_nonzero_exit_fails_even_with_the_done_line() -> None:
    text = stored_log("clean")
    assert DONE_LINE in text
    with pytest.raises(RunError, match="exit 1"):
        judge_log(text, 1)


def test_an_error_line_fails() -> None:
    text = stored_log("missing_vector")
    with pytest.raises(RunError, match="nosuch is not available"):
        judge_log(text, 0)

    alone = "\n".join(line for line in text.splitlines() if not line.startswith("Warning"))
    with pytest.raises(RunError, match='Error: RHS "v\\(nosuch\\)/v\\(in\\)" invalid'):
        judge_log(alone, 0)


# ------------------------------------------------------------------------------
# Running the decks
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_run_ngspice_judges_its_own_log(tmp_path: Path) -> None:
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    text = benchrun.run_ngspice((LOGS / "recovered_gmin.sp").read_text(), tmp_path, "recovered")
    assert text == (tmp_path / "recovered.ngspice.txt").read_text()
    assert DONE_LINE in text and "singular matrix" in text

    with pytest.raises(RunError, match="exit 1.*Transient op failed"):
        benchrun.run_ngspice((LOGS / "failed_op.sp").read_text(), tmp_path, "failed")
