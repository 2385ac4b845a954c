# ------------------------------------------------------------------------------
# test_pair.py
# The differential pair's cell, netlist and sizing
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import pytest

from pickmixbias.cell import CellError, Hbt, MixerCell, MixerDiffCell
from pickmixbias.design import DesignError, is_diff, load
from pickmixbias.emit import netlist
from pickmixbias.sizing import pair, size

from conftest import ROOT

DESIGN = ROOT / "designs" / "mixer_diff.toml"
INPUTS = ROOT / "designs" / "mixer_diff.size.toml"


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------

def test_the_pair_is_read_and_the_mixer_still_is() -> None:
    cell = load(DESIGN)
    assert isinstance(cell, MixerDiffCell)
    assert isinstance(load(ROOT / "designs" / "mixer.toml"), MixerCell)
    assert cell.mirror_ratio == 8
    assert cell.loop.iref_a * cell.mirror_ratio == pytest.approx(cell.loop.i_dc_a, rel=1e-5)


def test_each_half_is_the_mixer_at_half_of_iref() -> None:
    cell = load(DESIGN)
    for side in cell.SIDES:
        half = cell.half_cell(side)
        assert half.core == cell.half(side)
        assert half.loop.iref_a == pytest.approx(cell.loop.iref_a / 2)
        assert half.loop.i_dc_a == pytest.approx(cell.loop.i_dc_a / 2)
        assert half.r_if == cell.r_if and half.c_lo == cell.c_lo and half.loop.r_b == cell.loop.r_b


def test_unequal_halves_are_a_cell_with_their_own_ratio() -> None:
    cell = load(DESIGN)
    small = Hbt(nx=1, units=4)
    ratio = (8 + 4) / 2
    loop = dataclasses.replace(cell.loop, i_dc_a=cell.loop.iref_a * ratio)
    uneven = dataclasses.replace(cell, half_n=small, loop=loop)
    assert uneven.mirror_ratio == ratio
    assert uneven.half_cell("n").core.units == 4

    # the loop's DC current not moved with the drawn ratio
    with pytest.raises(CellError, match="mirror ratio"):
        dataclasses.replace(cell, half_n=small)


def test_a_half_of_another_unit_device_fails() -> None:
    cell = load(DESIGN)
    with pytest.raises(CellError, match="half n and the replica must share one unit device"):
        dataclasses.replace(cell, half_n=Hbt(nx=2, units=4))


def test_a_side_other_than_p_or_n_fails() -> None:
    with pytest.raises(CellError, match="a half is 'p' or 'n'"):
        load(DESIGN).half("q")


@pytest.mark.parametrize("text, message", [
    ("[half_p\nnx = 1\n", "not valid TOML"),
    ("[half_p]\nnx = 1\nunits = 8\n", "is missing"),
])
def test_a_garbled_pair_design_fails(tmp_path: Path, text: str, message: str) -> None:
    bad = tmp_path / "pair.toml"
    bad.write_text(text)
    with pytest.raises(DesignError, match=message):
        load(bad)


def test_a_missing_design_fails(tmp_path: Path) -> None:
    with pytest.raises(DesignError, match="no such design file"):
        is_diff(tmp_path / "none.toml")


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------

def devices(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_the_pair_netlist_has_each_half_and_a_replica_on_each_base() -> None:
    cell = load(DESIGN)
    text = netlist.subckt(cell, "designs/mixer_diff.toml")
    assert netlist.ports(text, "mixer_diff") == list(netlist.DIFF_PORTS)
    npn = [d for d in devices(text) if d[5] == "npn13G2"]
    nets = [(d[1], d[2]) for d in npn]
    assert nets.count(("ifp", "rfp")) == 8 and nets.count(("ifn", "rfn")) == 8
    assert nets.count(("iref", "rfp")) == 1 and nets.count(("iref", "rfn")) == 1
    rppd = {d[0]: (d[1], d[2]) for d in devices(text) if d[4] == "rppd"}
    assert rppd["xrbp"] == ("vbias", "rfp") and rppd["xrbn"] == ("vbias", "rfn")
    assert rppd["xrifp"] == ("vdd", "ifp") and rppd["xrifn"] == ("vdd", "ifn")
    assert not any(re.search(r"\bm=", line) for line in text.splitlines())


def test_the_mixer_netlist_is_unchanged() -> None:
    cell = load(ROOT / "designs" / "mixer.toml")
    assert netlist.subckt(cell) == (ROOT / "cells" / "mixer.spice").read_text()


# ------------------------------------------------------------------------------
# sizing inputs
# ------------------------------------------------------------------------------

def test_the_pair_inputs_are_the_pairs() -> None:
    inputs = size.read_inputs(INPUTS)
    assert inputs.block == "mixer_diff"
    assert inputs.unit_sigma_rel == pytest.approx(0.0973)
    assert pair.half_inputs(inputs).idc_design_max_a == pytest.approx(inputs.idc_design_max_a / 2)


def test_the_mixer_inputs_cant_size_the_pair() -> None:
    with pytest.raises(size.SizeError, match="block mixer_diff"):
        pair.half_inputs(size.read_inputs(ROOT / "designs" / "mixer.size.toml"))


@pytest.mark.parametrize("mangle, message", [
    (lambda t: t.replace("[mismatch]\nunit_sigma_rel = 0.0973\n", ""), r"need \[mismatch\]"),
    (lambda t: t.replace("unit_sigma_rel = 0.0973", "unit_sigma_rel = 1.0"), "must lie in"),
    (lambda t: t.replace("unit_sigma_rel = 0.0973", "unit_sigma_rel = 0"), "must lie in"),
    (lambda t: re.sub(r'^mismatch_source = ".*"$', 'mismatch_source = " "', t, flags=re.M), "mismatch_source must name"),
    (lambda t: t.replace('block = "mixer_diff"', 'block = "nokit"'), "block must be one of"),
])
def test_garbled_pair_inputs_fail(tmp_path: Path, mangle, message: str) -> None:
    bad = tmp_path / "inputs.toml"
    bad.write_text(mangle(INPUTS.read_text()))
    with pytest.raises(size.SizeError, match=message):
        size.read_inputs(bad)


def test_a_mismatch_section_in_the_mixers_inputs_fails(tmp_path: Path) -> None:
    bad = tmp_path / "inputs.toml"
    bad.write_text((ROOT / "designs" / "mixer.size.toml").read_text() + "\n[mismatch]\nunit_sigma_rel = 0.1\n")
    with pytest.raises(size.SizeError, match="the pair's"):
        size.read_inputs(bad)


# ------------------------------------------------------------------------------
# the halves' mismatch, by hand
# ------------------------------------------------------------------------------

def estimate(**changes) -> pair.Mismatch:
    base = pair.Mismatch(unit_sigma_rel=0.0973, units=8, i_half_a=0.5456e-3, r_if_ohm=316.8, lo_swing_v=23.1e-3)
    return dataclasses.replace(base, **changes)


def test_the_halves_mismatch_against_a_hand_calculation() -> None:
    m = estimate()
    sigma_d = 0.0973 * math.sqrt(2 / 8)
    assert m.sigma_d == pytest.approx(0.048650, rel=1e-4)
    assert m.if_offset_sigma_v == pytest.approx(sigma_d * 0.5456e-3 * 316.8)
    assert m.if_offset_sigma_v == pytest.approx(8.409e-3, rel=1e-3)
    assert m.lo_leak_sigma_v == pytest.approx(sigma_d * 23.1e-3)
    assert m.lo_rejection_1sigma_db == pytest.approx(26.258, abs=1e-3)

    # 20 dB is d = 0.1, 2.056 sigma: a two-sided normal tail of 0.0398
    assert m.lo_rejection_fail == pytest.approx(0.03980, rel=2e-3)


@pytest.mark.parametrize("units, more", [(4, True), (16, False)])
def test_fewer_units_a_half_mismatch_more(units: int, more: bool) -> None:
    assert (estimate(units=units).sigma_d > estimate().sigma_d) is more


def test_the_lines_count_the_rows_margins() -> None:
    lines = dict(line.split(" = ") for line in estimate().lines())
    assert float(lines["if_offset_limit_sigmas"]) == pytest.approx(30 / 8.409, abs=0.01)
    assert 0.98 < float(lines["if_offset_all_40_pass"]) < 0.99
    assert float(lines["lo_leak_limit_sigmas"]) > 8


# ------------------------------------------------------------------------------
# the committed design
# ------------------------------------------------------------------------------

def test_make_size_diff_regenerates_the_committed_design(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                         capsys: pytest.CaptureFixture[str]) -> None:
    from pickmixbias import cli

    monkeypatch.chdir(ROOT)
    out = tmp_path / "mixer_diff.toml"
    assert cli.main(["size", "--inputs", str(INPUTS.relative_to(ROOT)), "--out", str(out),
                     "--table", str(tmp_path / "table.md")]) == 0
    assert out.read_text() == DESIGN.read_text()
    said = capsys.readouterr().out
    assert "if_offset_sigma_mv = " in said and "lo_rejection_fail_fraction = " in said

    # the pair's halves are the mixer's core at the mixer's current, within its sizing's rounding
    cell, mixer = load(out), load(ROOT / "designs" / "mixer.toml")
    assert cell.half_p == cell.half_n == mixer.core
    assert cell.loop.i_dc_a / 2 == pytest.approx(mixer.loop.i_dc_a, rel=2e-3)
