# ------------------------------------------------------------------------------
# cli.py
# Command line: size, emit, fit, lone, model, vb, map, trade, ip1db, report
# ------------------------------------------------------------------------------

"""pickmixbias: sizing of an npn13G2 transconductance mixer from the model of Ball (2022)."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from pickmixbias.model.bias import IDC_CAP_A
from pickmixbias.design import DesignError, load
from pickmixbias.model.device import ModelError
from pickmixbias.fitter.fitfile import FitFileError
from pickmixbias.fitter.fit import FitError
from pickmixbias.kit import KitError
from pickmixbias.fitter.lone import A_L_V, IDC_RATIOS, LoneError
from pickmixbias.sizing.size import SizeError
from pickmixbias.sizing.trade import TradeError
from pickmixbias.benches.spice import SpiceError


def _emit(args: argparse.Namespace) -> int:
    cell = load(args.design)
    from pickmixbias.emit import views

    written = views.write_all(cell, Path(args.out), source=str(args.design))
    for path in written:
        print(f"wrote {path}")
    for name, value in cell.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


def _load(args: argparse.Namespace):
    from pickmixbias.fitter import fitfile
    from pickmixbias.model import mixer

    return fitfile.load(args.fit), mixer.IfLoad.of_cell(load(args.design), args.corner)


def _inside(params, a_l_v, v_b_v, i_pk_a) -> None:
    """Refuse a point outside the card's or the fit's range instead of printing it as a prediction."""
    from pickmixbias.model import ranges

    broken = ranges.reasons(ranges.outside(params, a_l_v, v_b_v, i_pk_a))
    if broken:
        raise ModelError(f"A_L = {float(a_l_v) * 1e3:.4g} mV, V_b = {float(v_b_v) * 1e3:.4g} mV is no prediction: "
                         + "; ".join(broken))


def _model(args: argparse.Namespace) -> int:
    from pickmixbias.model import mixer

    params, if_load = _load(args)
    prediction = mixer.predict(params, args.al, args.vb, if_load)
    _inside(params, args.al, args.vb, prediction.wave.i_pk_a)
    print("\n".join(mixer.report(prediction)))
    return 0


def _vb(args: argparse.Namespace) -> int:
    from pickmixbias.model import bias, device
    from pickmixbias.fitter import fitfile
    from pickmixbias.model import tones

    params = fitfile.load(args.fit)
    choice = bias.solve_vb(params, args.al, args.gmc, idc_cap_a=args.idc_cap)
    _inside(params, args.al, choice.v_b_v, device.lo_periodic(params.gp, choice.v_b_v, args.al, tones.F_LO_HZ).i_pk_a)
    print("\n".join(choice.report()))
    return 0


def _map(args: argparse.Namespace) -> int:
    import time

    import numpy as np

    from pickmixbias.model import device, mixer, ranges
    from pickmixbias.model import tones

    if not (0 < args.al_min < args.al_max and args.vb_min < args.vb_max and args.points >= 2):
        raise ModelError(f"the map needs 0 < al-min < al-max, vb-min < vb-max and at least 2 points, got "
                         f"A_L {args.al_min:g} to {args.al_max:g} V, V_b {args.vb_min:g} to {args.vb_max:g} V, "
                         f"{args.points} points")
    params, if_load = _load(args)
    if args.csv or args.svg:
        _write_map(args, params, if_load)
        return 0
    a_l, v_b = np.meshgrid(np.linspace(args.al_min, args.al_max, args.points),
                           np.linspace(args.vb_min, args.vb_max, args.points), indexing="ij")

    # points past the card or the fit are flagged at the fit's V_CE and left out
    start = time.perf_counter()
    flags = ranges.outside(params, a_l, v_b, device.lo_periodic(params.gp, v_b, a_l, tones.F_LO_HZ).i_pk_a)
    inside = ~np.any(list(flags.values()), axis=0)
    for reason, hit in flags.items():
        if np.any(hit):
            print(f"# {int(np.sum(hit))} points: {reason}")
    print(f"map_points = {a_l.size}")
    print(f"map_points_outside = {int(np.sum(~inside))}")
    if not np.any(inside):
        raise ModelError("no point of the map is inside the card's and the fit's range")
    flagged = time.perf_counter()

    # the rest with the collector at the IF load's level
    a_in, v_in = a_l[inside], v_b[inside]
    collector = mixer.collector_level(params, a_in, v_in, if_load)
    solution, v_c = collector.solution, collector.v_c_v
    solved = time.perf_counter()
    refined_gc = mixer.gc_refined_db(solution)
    refined_dc = solution.i_dc_a
    refined_done = time.perf_counter()
    wave = mixer.paper_wave(params, a_in, v_in, solution)
    paper_gc = mixer.gc_db(mixer.gmc_paper(wave, a_in), if_load, v_c_v=v_c, v_b_v=v_in)
    paper_dc = wave.c0k()
    paper_done = time.perf_counter()
    for name, values in (("gc_refined_db", refined_gc), ("idc_refined_ma", refined_dc * 1e3),
                         ("gc_paper_db", paper_gc), ("idc_paper_ma", paper_dc * 1e3)):
        if np.any(np.isnan(values)):
            raise ModelError(f"{name} has a value that is not a number")
        print(f"{name}_max = {np.max(values):.4g}")
    print(f"range_check_s = {flagged - start:.3f}")
    print(f"periodic_solution_s = {solved - flagged:.3f}")
    print(f"refined_s = {refined_done - flagged:.3f}")
    print(f"paper_s = {solved - flagged + paper_done - refined_done:.3f}")
    return 0


def _write_map(args: argparse.Namespace, params, if_load) -> None:
    """The map of the fit's own range on its own grid, as CSV and as the designer's figure."""
    import numpy as np

    from pickmixbias.sizing import trade

    words = ["pickmixbias map", str(args.fit), "--corner", args.corner, "--gmc", f"{args.gmc:g}",
             "--map-points", str(args.map_points)]
    words += [f"--csv {args.csv}"] if args.csv else []
    words += [f"--svg {args.svg}"] if args.svg else []
    made_by = " ".join(words)
    limits = ranges_of(params)
    m = trade.solve_map(params, if_load, np.linspace(*limits.a_l_v, args.map_points),
                        np.linspace(*limits.v_b_v, args.map_points))
    if args.csv:
        print(f"wrote {trade.write_csv(m, args.csv, made_by)}")
    if args.svg:
        title = f"{params.source}, RES and CAP {args.corner}"
        print(f"wrote {trade.draw_map(m, args.gmc, args.svg, f'Written by {made_by}', title)}")
    held = m.target_v_b(args.gmc)
    for a_l, v_b in zip(m.a_l_v, held):
        if np.isfinite(v_b):
            print(f"vb_for_gmc_al{a_l * 1e3:.0f}_mv = {v_b * 1e3:.2f}")


def ranges_of(params):
    from pickmixbias.model import ranges

    return ranges.limits(params)


def _trade(args: argparse.Namespace) -> int:
    from pickmixbias.sizing import size, trade

    inputs = size.read_inputs(args.inputs)
    cases = size.load_fits(args.fits, inputs.core_nx, inputs.units_min)
    rows = trade.trade(cases, size.block_loads(inputs, inputs.units_min), trade.A_L_HIGH_V,
                       trade.A_L_HIGH_V * 10 ** (-args.db / 20))
    print(trade.table(rows))
    for r in rows:
        print(f"gc_loss_{r.key}_db = {r.loss_db:.4g}")
    print(f"gc_loss_worst_db = {trade.worst(rows).loss_db:.4g}")
    print(f"gc_loss_worst_fit = {trade.worst(rows).key}")
    return 0


def _ip1db(args: argparse.Namespace) -> int:
    from pickmixbias.model import linearity

    params, if_load = _load(args)
    i_dc = args.idc if args.idc is not None else load(args.design).loop.i_dc_a
    result = linearity.ip1db(params, if_load, i_dc, args.al)
    print(f"idc_held_ma = {i_dc * 1e3:.4g}")
    print(f"v_b_mv = {result.v_b_v * 1e3:.4f}")
    print(f"v_c_mv = {result.v_c_v * 1e3:.4g}")
    print(f"gmc_refined_ms = {result.reference_s * 1e3:.4g}")
    print(f"ip1db_refined_mv = {result.refined_v * 1e3:.4g}")
    print(f"ip1db_paper_mv = {result.paper_v * 1e3:.4g}")
    return 0


def _size(args: argparse.Namespace) -> int:
    import dataclasses

    from pickmixbias.sizing import size

    inputs = size.read_inputs(args.inputs)
    given = {"a_l_v": args.al, "gmc_s": args.gmc, "supply_v": args.supply}
    inputs = dataclasses.replace(inputs, **{k: v for k, v in given.items() if v is not None})
    inputs.check(f"pickmixbias size ({args.inputs} and the command line)")
    fits = size.load_fits(args.fits, inputs.core_nx, inputs.units_min)
    out = args.out or Path("designs") / f"{inputs.header.get('name', inputs.block)}.toml"
    mismatch_lines: list[str] = []
    if inputs.block == "mixer_diff":
        from pickmixbias.sizing import pair

        sizing = pair.size_pair(inputs, fits)
        estimate = pair.mismatch(inputs, sizing, fits)
        text = pair.design_text(sizing, inputs, args.inputs, estimate)
        mismatch_lines = estimate.lines()
    else:
        sizing = size.size(inputs, fits)
        text = size.design_text(sizing, args.inputs)
    table = size.table(sizing)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(table)
    print(table)
    print(f"wrote {out}")
    print(f"wrote {args.table}")
    for line in size.summary(sizing) + mismatch_lines:
        print(line)
    return 0


def _fit(args: argparse.Namespace) -> int:
    from pickmixbias.fitter import fit

    idc = args.idc if args.idc is not None else load(args.design).operating.i_dc_a
    dtemp = fit.operating_dtemp_k(args.nx, args.units, idc, corner=args.corner)
    setup = fit.Setup(args.corner, args.nx, args.units, dtemp, temp_c=args.temp, idc_a=idc)
    result = fit.run_fit(setup, Path(args.runs) / setup.name, args.workers)
    command = (f"pickmixbias fit --corner {args.corner} --temp {args.temp:g} --nx {args.nx} --units {args.units} "
               f"--idc {idc:g}")
    path = fit.write_fit_file(result, Path(args.out), command)
    print(f"wrote {path}")
    print(f"dtemp_k = {dtemp:.4g}")
    for name, value in result.residuals.items():
        print(f"{name} = {value:.4g}")
    for v_b, a_l, k in result.k_points:
        print(f"k_vb{round(v_b * 1e3)}_al{round(a_l * 1e3)} = {k:.4g}")
    return 0


def _lone(args: argparse.Namespace) -> int:
    from pickmixbias.fitter import fitfile, lone

    params = fitfile.load(args.fit)
    v_b = tuple(args.vb) if args.vb else None
    rows = lone.compare(params, Path(args.runs) / f"lone_{Path(args.fit).stem}", args.workers, v_b, args.self_heating)
    print(f"fit_idc_ma = {params.device['idc_a'] * 1e3:.4g}")
    print(f"fit_temp_c = {params.ambient_c:g}")
    print("\n".join(lone.report(rows)))
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="pickmixbias", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    p_emit = sub.add_parser("emit", help="write the SPICE netlist, GDS and LEF of a design, and print its figures")
    p_emit.add_argument("design", type=Path)
    p_emit.add_argument("--out", default="build", help="folder for cells/, gds/ and lef/ (default: build)")
    p_emit.set_defaults(func=_emit)

    p_fit = sub.add_parser("fit", help="fit the model's parameters to ngspice runs of the kit's npn13G2 and write data/fits/")
    p_fit.add_argument("--corner", required=True, help="HBT corner of the kit (typ, bcs or wcs)")
    p_fit.add_argument("--nx", type=int, required=True, help="emitter multiplier of one unit (the card's Nx)")
    p_fit.add_argument("--units", type=int, default=1, help="units in parallel (default 1)")
    p_fit.add_argument("--temp", type=float, default=27.0,
                       help="temperature, C (default 27); the fit holds at this temperature only, and its file name "
                       "carries it (npn13g2_nx1x8_typ_m40c.toml at -40 C)")
    p_fit.add_argument("--idc", type=float, help="LO-on DC current of all units, A, that sets the temperature rise "
                       "(default: the design's operating i_dc_a)")
    p_fit.add_argument("--design", type=Path, default=Path("designs/mixer.toml"))
    p_fit.add_argument("--out", default="data/fits", help="folder of the fit file (default data/fits)")
    p_fit.add_argument("--runs", default="build/fit", help="folder of the ngspice runs (default build/fit)")
    p_fit.add_argument("--workers", type=int, help="ngspice runs at once (default: the cores)")
    p_fit.set_defaults(func=_fit)

    p_lone = sub.add_parser("lone", help="compare the model with ngspice transients of the lone device a fit was made on")
    p_lone.add_argument("fit", type=Path, help="fit file written by pickmixbias fit")
    p_lone.add_argument("--runs", default="build/fit", help="folder of the ngspice runs (default build/fit)")
    p_lone.add_argument("--workers", type=int, help="ngspice runs at once (default: the cores)")
    p_lone.add_argument("--vb", type=float, nargs="+",
                        help="DC base voltages, V (default: the V_b at which the refined model's LO-on DC current at "
                        f"A_L = {A_L_V:g} V is {', '.join(f'{r:g}' for r in IDC_RATIOS)} times the fit's operating current, "
                        "its --idc)")
    p_lone.add_argument("--self-heating", action="store_true",
                        help="run ngspice with the card's self-heating, as in the block, instead of at the fit's temperature")
    p_lone.set_defaults(func=_lone)

    def model_arguments(command: argparse.ArgumentParser) -> None:
        command.add_argument("fit", type=Path, help="fit file of the device (data/fits/ or tests/cases/)")
        command.add_argument("--design", type=Path, default=Path("designs/mixer.toml"), help="the block whose IF load sets G_c")
        command.add_argument("--corner", default="typ", help="RES and CAP corner of the IF load (default: typ)")

    p_model = sub.add_parser("model", help="print one (A_L, V_b) point of the paper's and the refined model")
    model_arguments(p_model)
    p_model.add_argument("--al", type=float, default=0.3, help="LO amplitude at the base, V peak (default 0.3)")
    p_model.add_argument("--vb", type=float, required=True, help="DC base voltage, V")
    p_model.set_defaults(func=_model)

    p_vb = sub.add_parser("vb", help="the V_b that gives a target gm_c at an LO amplitude (refined model; Eq. 34 beside)")
    p_vb.add_argument("fit", type=Path)
    p_vb.add_argument("--al", type=float, default=0.3, help="LO amplitude at the base, V peak (default 0.3)")
    p_vb.add_argument("--gmc", type=float, required=True, help="target conversion transconductance, S")
    p_vb.add_argument("--idc-cap", type=float, default=IDC_CAP_A, help=f"LO-on DC current that ends the scan, A (default {IDC_CAP_A})")
    p_vb.set_defaults(func=_vb)

    p_map = sub.add_parser("map", help="time an (A_L, V_b) map of G_c and DC current with both models")
    model_arguments(p_map)
    p_map.add_argument("--points", type=int, default=100, help="points along each axis (default 100)")
    p_map.add_argument("--al-min", type=float, default=0.05)
    p_map.add_argument("--al-max", type=float, default=0.5)
    p_map.add_argument("--vb-min", type=float, default=0.35)
    p_map.add_argument("--vb-max", type=float, default=0.75)
    p_map.add_argument("--csv", type=Path, help="write the map over the fit's own A_L and V_b range here, in place "
                       "of timing the wide map")
    p_map.add_argument("--svg", type=Path, help="draw that map here: G_c, contours of gm_c and of the DC current, "
                       "and the V_b that holds --gmc as A_L falls")
    p_map.add_argument("--gmc", type=float, default=10e-3, help="target gm_c of the drawn curve, S (default 10e-3)")
    p_map.add_argument("--map-points", type=int, default=41, help="points along each axis of the written map (default 41)")
    p_map.set_defaults(func=_map)

    p_trade = sub.add_parser("trade", help="each fit's peak G_c at A_L = 0.3 V and at --db less, under the 3 mA DC "
                             "cap, with the V_b and DC current of each peak and the G_c lost")
    p_trade.add_argument("--inputs", type=Path, default=Path("designs/mixer.size.toml"))
    p_trade.add_argument("--fits", type=Path, default=Path("data/fits"))
    p_trade.add_argument("--db", type=float, default=7.0, help="LO drive given up, dB (default 7)")
    p_trade.set_defaults(func=_trade)

    p_ip1db = sub.add_parser("ip1db", help="IP1dB with the LO-on DC current held, as the bias loop holds it (refined), "
                             "and the paper's with V_b held")
    model_arguments(p_ip1db)
    p_ip1db.add_argument("--al", type=float, default=0.3, help="LO amplitude at the base, V peak (default 0.3)")
    p_ip1db.add_argument("--idc", type=float, help="LO-on DC current the loop holds, A (default: the design's)")
    p_ip1db.set_defaults(func=_ip1db)

    p_size = sub.add_parser("size", help="size the block from the model at every fit and write the design file")
    p_size.add_argument("--inputs", type=Path, default=Path("designs/mixer.size.toml"),
                        help="targets, margins and the sizes the sizing keeps (default designs/mixer.size.toml)")
    p_size.add_argument("--fits", type=Path, default=Path("data/fits"), help="folder of the fit files (default data/fits)")
    p_size.add_argument("--al", type=float, help="LO amplitude at the base, V peak (default: the inputs')")
    p_size.add_argument("--gmc", type=float, help="the specification's gm_c, S, before the margins (default: the inputs')")
    p_size.add_argument("--supply", type=float, help="supply, V (default: the inputs')")
    p_size.add_argument("--out", type=Path, default=None,
                        help="design file to write (default designs/NAME.toml, NAME the inputs' name)")
    p_size.add_argument("--table", type=Path, default=Path("build/size/table.md"), help="sizing table to write")
    p_size.set_defaults(func=_size)

    p_report = sub.add_parser("report", add_help=False,
                              help="the worst corner of every row of a signoff run, and the datasheet (report --help)")
    p_report.add_argument("rest", nargs=argparse.REMAINDER)
    p_report.set_defaults(func=lambda args: __import__("pickmixbias.results.report", fromlist=["main"]).main(args.rest))

    args = parser.parse_args(argv)
    try:
        return int(args.func(args))
    except (DesignError, KitError, FitFileError, ModelError, FitError, LoneError, SpiceError, SizeError, TradeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
