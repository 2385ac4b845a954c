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
# the halves' mismatch, a hand calculation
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

@pytest.fixture(scope="module")
def sized(tmp_path_factory: pytest.TempPathFactory) -> tuple[Path, dict[str, float]]:
    """make size-diff into a scratch folder: the design file and the printed `name = number` lines."""
    import contextlib
    import io
    import os

    from pickmixbias import cli

    folder = tmp_path_factory.mktemp("size_diff")
    out, said = folder / "mixer_diff.toml", io.StringIO()
    here = Path.cwd()
    os.chdir(ROOT)
    try:
        with contextlib.redirect_stdout(said):
            code = cli.main(["size", "--inputs", str(INPUTS.relative_to(ROOT)), "--out", str(out),
                             "--table", str(folder / "table.md")])
    finally:
        os.chdir(here)
    assert code == 0
    printed = dict(re.findall(r"^(\w+) = ([-+0-9.e]+)$", said.getvalue(), re.M))
    return out, {name: float(value) for name, value in printed.items()}


def test_make_size_diff_regenerates_the_committed_design(sized) -> None:
    out, printed = sized
    assert out.read_text() == DESIGN.read_text()
    assert "if_offset_sigma_mv" in printed and "lo_rejection_fail_fraction" in printed

    # the pair's halves are the mixer's core at the mixer's current, within its sizing's rounding
    cell, mixer = load(out), load(ROOT / "designs" / "mixer.toml")
    assert cell.half_p == cell.half_n == mixer.core
    assert cell.loop.i_dc_a / 2 == pytest.approx(mixer.loop.i_dc_a, rel=2e-3)


SAMPLES = ROOT / "tests" / "cases" / "mixer_diff" / "samples_40.csv"


def samples() -> dict[str, list[float]]:
    lines = [line for line in SAMPLES.read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split(",")
    rows = [[float(v) for v in line.split(",")] for line in lines[1:]]
    assert len(rows) == 40
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def rms(values: list[float]) -> float:
    return math.sqrt(sum(v * v for v in values) / len(values))


def test_r21_the_stated_mismatch_holds_to_the_pairs_40_samples(sized) -> None:
    """The sizing's hand estimate against the 40 samples of the extracted pair (samples_40.csv).

    Forty samples know a sigma to about 11 %, so each stated sigma must lie within 25 % of the
    samples' RMS. The offset's RMS also holds R_IF's own mismatch, which the estimate leaves out.
    """
    _, printed = sized
    got = samples()
    d = [(p - n) / ((p + n) / 2) for p, n in zip(got["icc_p_ma"], got["icc_n_ma"])]
    pairs = {
        "halves_dc_sigma_pct": rms(d) * 100,
        "if_offset_sigma_mv": rms(got["if_offset_mv"]),
        "lo_leak_sigma_mv": rms(got["lo_leak_mv"]),
    }
    for name, measured in pairs.items():
        assert pair.holds_to_samples(printed[name], measured), f"{name}: stated {printed[name]:.3f}, samples {measured:.3f}"

    # 20 dB of lo_rejection fails in 3 of 40 samples; the stated fraction must make that count likely
    fails = sum(value < 20 for value in got["lo_rejection_db"])
    p = printed["lo_rejection_fail_fraction"]
    chance = sum(math.comb(40, k) * p ** k * (1 - p) ** (40 - k) for k in range(fails, 41))
    assert chance > 0.05, f"{fails} of 40 fail, {chance:.3f} likely at a stated fraction of {p:.4f}"


@pytest.mark.parametrize("ratio, holds", [(0.74, False), (0.76, True), (1.24, True), (1.26, False)])
def test_r21_a_stated_sigma_just_past_either_bound_fails(ratio: float, holds: bool) -> None:
    measured = rms(samples()["if_offset_mv"])
    assert pair.holds_to_samples(measured * ratio, measured) is holds


@pytest.mark.parametrize("stated, measured", [(0.0, 9.5), (9.5, 0.0), (math.nan, 9.5), (9.5, math.inf), (-9.5, -9.5)])
def test_r21_a_sigma_that_is_not_positive_and_finite_never_holds(stated: float, measured: float) -> None:
    assert not pair.holds_to_samples(stated, measured)
