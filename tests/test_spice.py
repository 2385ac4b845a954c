# ------------------------------------------------------------------------------
# test_spice.py
# The ngspice batch runner
# ------------------------------------------------------------------------------

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pickmixbias.benches import spice

DECK = """runner test
r1 a 0 1k
v1 a 0 dc {volts}
.control
op
print v(a)
{extra}
.endc
.end
"""


def test_chatter_and_figures_are_read() -> None:
    log = ("\nNote: No compatibility mode selected!\nCircuit: x\n Reference value :  3.99996e-08\n"
           "No. of Data Rows : 1\nv(a) = 1.500000e+00\n")
    assert spice.read_log(log, "r") == {"v(a)": 1.5}


@pytest.mark.parametrize("line", ["Warning: singular matrix:  check node a", "Error: no such vector x", "v(a) = nan"])
def test_a_line_that_is_not_understood_fails(line: str) -> None:
    with pytest.raises(spice.SpiceError, match="not understood"):
        spice.read_log(f"Circuit: x\n{line}\n", "r")


RECOVERED_GMIN = ("Circuit: x\nWarning: singular matrix:  check node b\nNote: Starting dynamic gmin stepping\n"
                  "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 1\nv(b) = 5.000000e-01\n")
RECOVERED_TRAN_OP = ("Circuit: x\nWarning: singular matrix:  check node b\nNote: Starting dynamic gmin stepping\n"
                     "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                     "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                     "Warning: source stepping failed\nNote: Transient op started\n"
                     "Note: Transient op finished successfully\nv(a) = 6.292919e-01\n")


def test_an_operating_point_recovered_by_stepping_is_read() -> None:
    # the lines of tests/cases/ngspice_logs, recovered_gmin and recovered_tran_op
    assert spice.read_log(RECOVERED_GMIN, "r") == {"v(b)": 0.5}
    assert spice.read_log(RECOVERED_TRAN_OP, "r") == {"v(a)": 0.6292919}


@pytest.mark.parametrize("cut", ["Note: Dynamic gmin stepping completed\n", "Note: Transient op finished successfully\n"])
def test_a_stepping_that_never_completes_fails(cut: str) -> None:
    text = RECOVERED_GMIN if "gmin" in cut else RECOVERED_TRAN_OP
    with pytest.raises(spice.SpiceError, match="no recovery follows"):
        spice.read_log(text.replace(cut, ""), "r")


@pytest.mark.ngspice
def test_a_clean_run_gives_its_figures_with_one_thread(tmp_path: Path) -> None:
    result = spice.run_one(spice.Run("clean", DECK.format(volts=1.5, extra="wrdata out.txt v(a)"), ("out.txt",)),
                           tmp_path / "clean")
    assert result.figures == {"v(a)": 1.5}
    assert "set num_threads=1" in (tmp_path / "clean" / ".spiceinit").read_text()


@pytest.mark.ngspice
def test_a_deck_ngspice_rejects_fails_with_its_message(tmp_path: Path) -> None:
    deck = DECK.format(volts=1.0, extra="").replace("r1 a 0 1k", "q1 a 0 0 nomodel")
    with pytest.raises(spice.SpiceError, match="run bad"):
        spice.run_one(spice.Run("bad", deck), tmp_path / "bad")


@pytest.mark.ngspice
def test_an_output_the_deck_did_not_write_fails(tmp_path: Path) -> None:
    with pytest.raises(spice.SpiceError, match=r"wrote no \['out.txt'\]"):
        spice.run_one(spice.Run("quiet", DECK.format(volts=1.0, extra=""), ("out.txt",)), tmp_path / "quiet")


@pytest.mark.ngspice
def test_a_batch_runs_each_deck_in_its_own_folder(tmp_path: Path) -> None:
    runs = [spice.Run(f"r{i}", DECK.format(volts=v, extra="")) for i, v in enumerate((0.5, 2.0))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = spice.run_batch(runs, tmp_path, executor=pool)
    assert {n: r.figures["v(a)"] for n, r in results.items()} == {"r0": 0.5, "r1": 2.0}
    assert results["r1"].folder == (tmp_path / "r1").resolve()


def test_a_batch_past_its_run_limit_fails_before_running(tmp_path: Path) -> None:
    runs = [spice.Run(f"r{i}", "x\n.end\n") for i in range(3)]
    with pytest.raises(spice.SpiceError, match="limit is 2"):
        spice.run_batch(runs, tmp_path, limit=2)
    assert not any(tmp_path.iterdir())


def test_a_batch_with_two_runs_of_one_name_fails(tmp_path: Path) -> None:
    with pytest.raises(spice.SpiceError, match="share a name"):
        spice.run_batch([spice.Run("a", ""), spice.Run("a", "")], tmp_path)


def test_an_empty_batch_fails(tmp_path: Path) -> None:
    with pytest.raises(spice.SpiceError, match="empty"):
        spice.run_batch([], tmp_path)
