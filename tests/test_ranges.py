# ------------------------------------------------------------------------------
# test_ranges.py
# Model points outside the card's or the fit's range
# ------------------------------------------------------------------------------

from __future__ import annotations

import dataclasses

import numpy as np
import pytest

from pickmixbias.fitter import fitfile
from pickmixbias.model import ranges
from pickmixbias.model.device import ModelError

from conftest import ROOT

FIXTURE = fitfile.load(ROOT / "tests" / "cases" / "model_fixture.toml")


def broken(a_l: float, v_b: float, i_pk: float) -> list[str]:
    return ranges.reasons(ranges.outside(FIXTURE, a_l, v_b, i_pk))


@pytest.mark.parametrize("i_pk_ma, hit", [(23.99, False), (24.01, True)])
def test_the_card_current_of_the_whole_device(i_pk_ma: float, hit: bool) -> None:
    # the fixture is one device of Nx = 8: 3 mA x 8
    assert any("card's 24 mA" in r for r in broken(0.3, 0.55, i_pk_ma * 1e-3)) == hit


@pytest.mark.parametrize("v_b, hit", [(0.659, False), (0.661, True)])
def test_the_card_base_emitter_voltage(v_b: float, hit: bool) -> None:
    assert any("V_BE of 0.96 V" in r for r in broken(0.3, v_b, 1e-3)) == hit


def test_only_the_points_that_break_a_limit_are_flagged() -> None:
    flags = ranges.outside(FIXTURE, np.array([0.3, 0.3, 0.5]), np.array([0.55, 0.40, 0.55]), np.array([1e-3, 1e-3, 1e-3]))
    inside = ~np.any(list(flags.values()), axis=0)
    assert inside.tolist() == [True, False, False]


def test_the_fit_range_follows_the_fits_temperature() -> None:
    cold = dataclasses.replace(FIXTURE, gp=dataclasses.replace(FIXTURE.gp, temp_c=-40.0))
    low, high = ranges.limits(cold).v_b_v
    # the fitter's own grid at -40 C, rounded to the mV
    assert (low, high) == (pytest.approx(0.504, abs=1e-12), pytest.approx(0.854, abs=1e-12))


def test_a_fit_without_its_size_fails() -> None:
    with pytest.raises(ModelError, match="states no device size"):
        ranges.limits(dataclasses.replace(FIXTURE, device=None))
