# ------------------------------------------------------------------------------
# excess.py
# The refined model's gm_c over the extracted conv's
# ------------------------------------------------------------------------------

from __future__ import annotations

import csv
import math
import re
import sys
from pathlib import Path
from typing import Sequence

import numpy as np

from pickmixbias.sizing import size

# Rows of the conv bench in signoff's spec/values.csv: at the corner's own 27 C, and at temp=T
ROWS = {"gmc": ("gmc", "gmc_temp"), "idc": ("idc", "idc_temp")}
UNITS = {"gmc": ("mS", 1e-3), "idc": ("mA", 1e-3)}
WHERE = re.compile(r"^(typ|bcs|wcs)(?: temp=(-?\d+(?:\.\d+)?))?$")
CORNER_TEMP_C = 27.0


class ExcessError(ValueError):
    """A run's figures that can't give the model's excess."""


def read_conv(spec_dir: Path) -> dict[tuple[str, float], tuple[float, float]]:
    """gm_c (S) and the LO-on DC current (A) of the conv runs at each HBT corner and temperature of a
    signoff spec folder. Other corners (loop_worst, samples) are left out; a missing or garbled
    figure fails."""
    path = Path(spec_dir) / "values.csv"
    if not path.is_file():
        raise ExcessError(f"{path}: no figures of a signoff run")
    found: dict[str, dict[tuple[str, float], float]] = {"gmc": {}, "idc": {}}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ExcessError(f"{path}: not signoff's values table (row, where, value, unit)")
        for line in reader:
            figure = next((name for name, rows in ROWS.items() if line["row"] in rows), None)
            if figure is None:
                continue
            where = WHERE.match(line["where"].strip())
            if where is None:
                continue
            unit, scale = UNITS[figure]
            if line["unit"] != unit:
                raise ExcessError(f"{path}: {line['row']} at {line['where']} is in {line['unit']!r}, not {unit}")
            try:
                value = float(line["value"]) * scale
            except ValueError as exc:
                raise ExcessError(f"{path}: {line['row']} at {line['where']} is no number: {line['value']!r}") from exc
            if not (math.isfinite(value) and value > 0):
                raise ExcessError(f"{path}: {line['row']} at {line['where']} must be finite and > 0, got {value}")
            key = (where.group(1), float(where.group(2)) if where.group(2) else CORNER_TEMP_C)
            if key in found[figure] and found[figure][key] != value:
                raise ExcessError(f"{path}: two values of {figure} at {line['where']}")
            found[figure][key] = value
    keys = sorted(set(found["gmc"]) | set(found["idc"]))
    lacking = [f"{c} {t:g} C" for c, t in keys if (c, t) not in found["gmc"] or (c, t) not in found["idc"]]
    if lacking or not keys:
        raise ExcessError(f"{path}: gm_c and the DC current are not both given at {', '.join(lacking) or 'any corner'}")
    return {key: (found["gmc"][key], found["idc"][key]) for key in keys}


def excess_db(inputs: size.Inputs, fits: Sequence[size.FitCase],
              conv: dict[tuple[str, float], tuple[float, float]]) -> dict[str, float]:
    """For each fit, 20 log10 of the refined gm_c over conv's, both at conv's DC current, the model's
    collector on the block's IF load as the sizing takes it."""
    missing = [f.key for f in fits if (f.corner, f.temp_c) not in conv]
    if missing:
        raise ExcessError(f"the run has no conv figures for {', '.join(missing)}")
    units = {int(f.params.device["units"]) for f in fits if f.params.device}
    if len(units) != 1:
        raise ExcessError("the fits must all be of one core")
    loads = size.block_loads(inputs, units.pop())
    stack = size.Stack(fits, inputs.a_l_v, [loads(f) for f in fits])
    every = list(range(len(fits)))
    found = size.scans(stack)
    dc = lambda grids, index: stack.refined(grids, index)[1]  # noqa: E731
    currents = [conv[f.corner, f.temp_c][1] for f in fits]
    v_b = size.crossings(dc, [s.grid for s in found], [s.idc_a for s in found], currents)
    for f, v, i in zip(fits, v_b, currents):
        if v is None:
            raise ExcessError(f"fit {f.key}: the model's LO-on DC current never reaches conv's {i * 1e3:.4g} mA")
    gmc, _ = stack.refined([np.array([v]) for v in v_b], every)
    return {f.key: 20 * math.log10(float(g[0]) / conv[f.corner, f.temp_c][0]) for f, g in zip(fits, gmc)}


def rewrite_inputs(text: str, excess: dict[str, float], source: str) -> str:
    """The sizing inputs' text with its [model_excess_db] values and excess_source replaced, all else kept."""
    lines = text.splitlines()
    out, section, seen = [], None, set()
    for line in lines:
        header = re.match(r"^\[(\w+)\]", line)
        if header:
            section = header.group(1)
        item = re.match(r"^(\w+)(\s*=\s*)(.*)$", line)
        if item and section is None and item.group(1) == "excess_source":
            out.append(f'excess_source = "{source}"')
            seen.add("excess_source")
            continue
        if item and section == "model_excess_db":
            key = item.group(1)
            if key not in excess:
                raise ExcessError(f"[model_excess_db] {key} has no measured value")
            out.append(f"{key}{item.group(2)}{excess[key]:.3f}")
            seen.add(key)
            continue
        out.append(line)
    if seen != set(excess) | {"excess_source"}:
        raise ExcessError(f"the inputs lack {sorted(set(excess) | {'excess_source'} - seen)}")
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m pickmixbias.sizing.excess",
                                     description="the refined model's gm_c over an extracted conv run's, a fit each")
    parser.add_argument("spec", type=Path, help="signoff's spec folder of the run (SPEC/values.csv)")
    parser.add_argument("--run", required=True, help="the run the folder holds, written as the excess's source")
    parser.add_argument("--inputs", type=Path, default=size.INPUTS_FILE)
    parser.add_argument("--fits", type=Path, default=Path("data/fits"))
    parser.add_argument("--write", action="store_true", help="write the values and the source into the inputs")
    args = parser.parse_args(argv)
    try:
        inputs = size.read_inputs(args.inputs)
        conv = read_conv(args.spec)
        fits = size.load_fits(args.fits, inputs.core_nx, inputs.units_min)
        excess = excess_db(inputs, fits, conv)
        source = f"refined gm_c against the extracted conv's at its DC current, 9 fits of data/fits, {args.run}"
        for key, value in excess.items():
            print(f"{key} = {value:.3f}")
        if args.write:
            args.inputs.write_text(rewrite_inputs(args.inputs.read_text(), excess, source))
            print(f"wrote {args.inputs}")
    except (ExcessError, size.SizeError, OSError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
