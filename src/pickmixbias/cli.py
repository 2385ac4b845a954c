"""Command line: pickmixbias emit DESIGN [--out DIR]."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .design import DesignError, load
from .kit import KitError


def _emit(args: argparse.Namespace) -> int:
    cell = load(args.design)
    from .emit import views

    written = views.write_all(cell, Path(args.out), source=str(args.design))
    for path in written:
        print(f"wrote {path}")
    for name, value in cell.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="pickmixbias", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    p_emit = sub.add_parser("emit", help="write the SPICE netlist, GDS and LEF of a design, and print its figures")
    p_emit.add_argument("design", type=Path)
    p_emit.add_argument("--out", default="build", help="folder for cells/, gds/ and lef/ (default: build)")
    p_emit.set_defaults(func=_emit)
    args = parser.parse_args(argv)
    try:
        return int(args.func(args))
    except (DesignError, KitError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
