# ------------------------------------------------------------------------------
# report.py
# Worst corner of every row, and the datasheet
# ------------------------------------------------------------------------------
"""The worst corner or sample of every row of a signoff run, with its margin, and the block's datasheet.

    pickmixbias report build/signoff/mixer
    pickmixbias report build/signoff/mixer --mc build/mc400 --mc-samples 400 --datasheet docs/datasheet.md --run "..."

RUN is signoff's folder of a run; its report.json and spec/values.csv are read, and the rows come
from the configuration (signoff/mixer.toml and the files it includes). A row the run did not
measure is printed with signoff's reason. A file that is missing or garbled, or a row that the run
does not name, fails.
"""

from __future__ import annotations

import csv
import json
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

CONFIG_FILE = Path("signoff/mixer.toml")
PENDING_FILE = Path("signoff/pending")


class ReportError(RuntimeError):
    """A run or configuration that can't be reported."""


# ==============================================================================
# Reading a run
# ==============================================================================

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool


def config_rows(path: Path = CONFIG_FILE) -> list[Row]:
    """Every [[spec]] row of a configuration and the files it includes, in their order."""
    def load(p: Path, seen: tuple[Path, ...]) -> list[dict]:
        if p in seen:
            raise ReportError(f"{p}: included twice")
        try:
            data = tomllib.loads(p.read_text())
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise ReportError(f"{p}: can't read it: {exc}") from exc
        rows = []
        for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            rows += load(Path(included), seen + (p,))
        return rows + list(data.get("spec", []))

    out = []
    for row in load(path, ()):
        try:
            out.append(Row(str(row["name"]), str(row["figure"]),
                           float(row["min"]) if "min" in row else None, float(row["max"]) if "max" in row else None,
                           str(row.get("unit", "")), str(row.get("about", "")), bool(row.get("stretch", False))))
        except (KeyError, TypeError, ValueError) as exc:
            raise ReportError(f"{path}: a [[spec]] row without a name and figure, or with a limit that is no number: {row}") from exc
    if not out:
        raise ReportError(f"{path}: no [[spec]] row")
    return out


@dataclass(frozen=True)
class Value:
    where: str
    value: float
    netlist: str


def read_values(run: Path) -> dict[str, list[Value]]:
    """spec/values.csv of a run, by row."""
    path = run / "spec" / "values.csv"
    try:
        with path.open(newline="") as f:
            records = list(csv.DictReader(f))
    except OSError as exc:
        raise ReportError(f"{path}: can't read it: {exc}") from exc
    out: dict[str, list[Value]] = {}
    for k, r in enumerate(records, 2):
        try:
            value = float(r["value"])
            if not math.isfinite(value):
                raise ValueError(r["value"])
            out.setdefault(r["row"], []).append(Value(r["where"], value, r["netlist"]))
        except (KeyError, TypeError, ValueError) as exc:
            raise ReportError(f"{path}, line {k}: garbled record {r}") from exc
    return out


@dataclass(frozen=True)
class Checks:
    verdict: str
    spec: dict[str, tuple[str, str]]   # row: (status, signoff's text)
    notes: list[str]
    figures: dict[str, float]


def read_report(run: Path) -> Checks:
    path = run / "report.json"
    try:
        data = json.loads(path.read_text())
        spec = data["checks"]["spec"]
        items = {str(i["name"]): (str(i["status"]), str(i["text"])) for i in spec["items"]}
        return Checks(str(data["verdict"]), items, [str(n) for n in spec.get("notes", [])],
                      {str(k): float(v) for k, v in data.get("figures", {}).items()})
    except (OSError, json.JSONDecodeError) as exc:
        raise ReportError(f"{path}: can't read it: {exc}") from exc
    except (KeyError, TypeError, ValueError) as exc:
        raise ReportError(f"{path}: no spec check with its items: {exc!r}") from exc


# ==============================================================================
# Worst corner and margin
# ==============================================================================

@dataclass(frozen=True)
class Line:
    row: Row
    status: str
    worst: Value | None
    margin: float | None     # in the row's own sense: >= 0 is met
    count: int
    reason: str = ""

    @property
    def limit(self) -> str:
        parts = []
        if self.row.minimum is not None:
            parts.append(f">= {self.row.minimum:g}")
        if self.row.maximum is not None:
            parts.append(f"<= {self.row.maximum:g}")
        return " and ".join(parts) or "no limit"


def worst_of(row: Row, values: list[Value]) -> tuple[Value, float | None]:
    """The value that stands nearest its limit, or past it furthest, and its margin; with no limit, the greatest."""
    if not values:
        raise ReportError(f"row {row.name}: no value")
    margins = []
    for v in values:
        room = []
        if row.minimum is not None:
            room.append(v.value - row.minimum)
        if row.maximum is not None:
            room.append(row.maximum - v.value)
        margins.append(min(room) if room else None)
    if margins[0] is None:
        return max(values, key=lambda v: v.value), None
    k = min(range(len(values)), key=lambda i: margins[i])
    return values[k], margins[k]


def stretch_note(row: Row, notes: list[str]) -> tuple[str, str]:
    """signoff's status and text for a stretch row, from its note; a row without one is no item of the run."""
    head = f"stretch row {row.name}, "
    note = next((n for n in notes if n.startswith(head)), None) if row.stretch else None
    if note is None or ": " not in note:
        raise ReportError(f"row {row.name}: the run's report names no such item")
    status, text = note[len(head):].split(": ", 1)
    return status, text


def lines(rows: list[Row], values: dict[str, list[Value]], checks: Checks) -> list[Line]:
    out = []
    for row in rows:
        found = values.get(row.name, [])
        if row.name in checks.spec:
            status, text = checks.spec[row.name]
        else:
            # signoff gives a stretch row no item, only a note: "stretch row NAME, STATUS: text"
            status, text = stretch_note(row, checks.notes)
            if status == "not measured":
                if found:
                    raise ReportError(f"row {row.name}: values in the run, but signoff's note says not measured")
                out.append(Line(row, status, None, None, 0, text))
                continue
        if not found:
            out.append(Line(row, status, None, None, 0, text))
            continue
        worst, margin = worst_of(row, found)
        out.append(Line(row, status, worst, margin, len(found)))
    return out


def table(report_lines: list[Line]) -> str:
    head = ("| Row | Limit | Worst | Where | Margin | Values | Status |\n"
            "|---|---|---|---|---|---|---|\n")
    body = []
    for ln in report_lines:
        unit = f" {ln.row.unit}" if ln.row.unit else ""
        kind = " (stretch)" if ln.row.stretch else ""
        limit = ln.limit if ln.limit == "no limit" else f"{ln.limit}{unit}"
        if ln.worst is None:
            body.append(f"| {ln.row.name}{kind} | {limit} | not measured | | | 0 | {ln.status}: {ln.reason} |")
            continue
        margin = "no limit" if ln.margin is None else f"{ln.margin:+.4g}{unit}"
        body.append(f"| {ln.row.name}{kind} | {limit} | {ln.worst.value:.5g}{unit} | {ln.worst.where} "
                    f"| {margin} | {ln.count} | {ln.status} |")
    return head + "\n".join(body) + "\n"


def run_lines(run: Path, config: Path = CONFIG_FILE) -> tuple[Checks, list[Line], dict[str, list[Value]]]:
    checks = read_report(run)
    values = read_values(run)
    return checks, lines(config_rows(config), values, checks), values


# ==============================================================================
# Datasheet
# ==============================================================================

PORTS = {
    "rfin": ("input", "RF and LO in, AC-coupled by the source; the bias loop sets its DC level through R_B"),
    "ifout": ("output", "IF out at the core's collectors, R_IF to vdd and C_LO to vss on chip"),
    "iref": ("input", "reference current in, from a source at vdd with at least 0.5 V across it"),
    "vdd": ("supply", "1.08 V"),
    "vss": ("ground", "emitters, substrate and the loop's return"),
}
TEMPERATURE_ROWS = (("gmc", "gmc_temp", "gm_c (mS)"), ("idc", "idc_temp", "DC current, LO on (mA)"),
                    ("ip1db", "ip1db_temp", "IP1dB (mV)"))


def subckt_ports(netlist: Path, cell: str = "mixer") -> list[str]:
    from pickmixbias.emit.netlist import ports

    try:
        return ports(netlist.read_text(), cell)
    except ValueError as exc:
        raise ReportError(f"{netlist}: {exc}") from exc


def pending_rows(path: Path = PENDING_FILE) -> list[tuple[str, str]]:
    out = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            out.append((key, reason.strip()))
    return out


def _temperature(row: str, where: str, temp: str) -> int:
    try:
        return round(float(temp))
    except ValueError as exc:
        raise ReportError(f"row {row}: {where!r} names no temperature") from exc


CORNER_TEMPERATURES = {"typ": 27, "bcs": 27, "wcs": 27, "loop_worst": -40}   # each corner's own, in CI
YIELD_HELD = "The yield row is held at 27 C. At wcs and 85 C it fails."


def where_with_temperature(row: str, where: str) -> str:
    """signoff's `where` of a row with the corner's own temperature: "typ, mean of 40 samples" reads
    "typ at 27 C, mean of 40 samples". A `where` that names its temperature is kept as it is."""
    corner, sep, rest = where.partition(",")
    if " temp=" in corner:
        return where
    if corner not in CORNER_TEMPERATURES:
        raise ReportError(f"row {row}: {where!r} names no corner of CI")
    return f"{corner} at {CORNER_TEMPERATURES[corner]} C{sep}{rest}"


def by_temperature(values: dict[str, list[Value]], base: str, temp_row: str) -> dict[str, dict[int, float]]:
    """corner: {temperature: value} from a row at each corner's own temperature and its -40 and 85 C row.

    A value of the row itself that names a temperature (`make crossings` runs the rows at each) goes there.
    """
    out: dict[str, dict[int, float]] = {}
    for v in values.get(base, []):
        corner, _, temp = v.where.partition(" temp=")
        out.setdefault(corner, {})[_temperature(base, v.where, temp) if temp
                                   else CORNER_TEMPERATURES.get(corner, 27)] = v.value
    for v in values.get(temp_row, []):
        corner, _, temp = v.where.partition(" temp=")
        if not temp:
            raise ReportError(f"row {temp_row}: {v.where!r} names no temperature")
        out.setdefault(corner, {})[_temperature(temp_row, v.where, temp)] = v.value
    return out


def datasheet(run: Path, run_name: str, made_by: str, mc_table: str | None, mc_name: str,
              config: Path = CONFIG_FILE, design: Path = Path("designs/mixer.toml"),
              netlist: Path = Path("cells/mixer.spice"), temperatures: tuple[Path, str] | None = None) -> str:
    """The datasheet; `temperatures`, a run of every corner at -40 and 85 C and its name, fills the cases of
    section 5 that the run leaves out (CI runs each own temperature row only at its worst case)."""
    from pickmixbias.design import load

    checks, report_lines, values = run_lines(run, config)
    # yield row at its corner's temperature
    report_lines = [replace(ln, worst=replace(ln.worst, where=where_with_temperature("yield", ln.worst.where)))
                    if ln.row.name == "yield" and ln.worst is not None else ln
                    for ln in report_lines]
    over_temperature = values
    if temperatures is not None:
        extra = read_values(temperatures[0])
        over_temperature = {row: extra.get(row, []) + values.get(row, [])
                            for base, temp, _ in TEMPERATURE_ROWS for row in (base, temp)}
    cell = load(design)
    ports = subckt_ports(netlist)
    unknown = [p for p in ports if p not in PORTS]
    if unknown:
        raise ReportError(f"{netlist}: ports {unknown} have no description")
    area = checks.figures.get("mixer.area_um2")
    if area is None:
        raise ReportError(f"{run / 'report.json'}: no figure mixer.area_um2")
    f = cell.figures()

    out = [f"<!-- {made_by}. Do not edit. -->", "# mixer: npn13G2 downconversion mixer, datasheet", ""]
    out += ["## 1. Description",
            f"The block is a single-ended transconductance mixer on IHP SG13G2: {cell.core.units} unit npn13G2 "
            f"(Nx = {cell.core.nx}) with the LO and the RF on their common base and the IF at their collectors. A bias "
            f"loop holds the core's LO-on DC current at {cell.mirror_ratio:g} times iref: its replica, one more unit on "
            "the same base, sees the LO and the RF as the core does, and the loop sets the base's DC level through "
            "R_B. The loop integrates on C_INT with a zero in R_Z. R_IF and C_LO load the IF on chip.",
            f"The figures below come from {run_name}, on the extracted netlist (Magic, parasitics \"rc\"). "
            f"Its verdict was SIGNOFF {checks.verdict}, and {len(pending_rows())} items stand open in signoff/pending "
            "(section 8), so the block is not released.", ""]
    out += ["## 2. Ports", "The ports are listed in the order of the subcircuit.", "",
            "| Port | Direction | Description |", "|---|---|---|"]
    out += [f"| {p} | {PORTS[p][0]} | {PORTS[p][1]} |" for p in ports]
    out += ["", "## 3. Operating conditions", "The block is specified over the following conditions.", "",
            "| Condition | Value |", "|---|---|",
            "| Supply vdd | 1.08 V |",
            "| Temperature | -40 to 85 C |",
            "| Kit corners | cornerHBT, cornerRES and cornerCAP at typ, bcs and wcs |",
            f"| iref | {cell.loop.iref_a * 1e6:.1f} uA, constant over temperature and corners |",
            f"| LO-on DC current held by the loop | {cell.loop.i_dc_a * 1e3:.4g} mA |",
            "| LO | 21 GHz, 0.3 V peak at rfin, turned on over 20 ns or more |",
            "| RF, IF | 26 GHz, 5 GHz |",
            "| Source capacitance at rfin | 1 pF to 10 pF |",
            "| IF load off chip | 20 fF |", ""]
    out += ["## 4. Rows of the specification",
            "Every row of the specification and of the project's own is given with its worst corner or sample and its "
            "margin in the row's own sense (positive is met).", "", table(report_lines).rstrip(), ""]
    out += ["## 5. Figures over temperature",
            "The next table gives gm_c, the DC current and IP1dB at each corner at -40, 27 and 85 C "
            "(loop_worst is the loop's worst crossing, hbt bcs, res wcs, cap bcs)."
            + (f" The cases that the run above leaves out come from {temperatures[1]}." if temperatures else
               " A case that the run above leaves out is marked -."), "",
            "| Corner | " + " | ".join(f"{label}, -40 / 27 / 85 C" for _, _, label in TEMPERATURE_ROWS) + " |",
            "|---|" + "---|" * len(TEMPERATURE_ROWS)]
    tables = [by_temperature(over_temperature, base, temp) for base, temp, _ in TEMPERATURE_ROWS]
    for corner in ("typ", "bcs", "wcs", "loop_worst"):
        cells = []
        for t in tables:
            got = t.get(corner, {})
            cells.append(" / ".join(f"{got[k]:.4g}" if k in got else "-" for k in (-40, 27, 85)))
        out.append(f"| {corner} | " + " | ".join(cells) + " |")
    out += ["", "## 6. Monte Carlo"]
    yield_line = next((ln for ln in report_lines if ln.row.name == "yield"), None)
    if yield_line is None or yield_line.worst is None:
        out.append("The yield row was not measured in this run.")
    else:
        out.append(f"In the run, the yield row reads {yield_line.worst.value:g} on gm_c >= 10 mS ({yield_line.worst.where}), "
                   f"against {yield_line.limit}.")
    out[-1] += " " + YIELD_HELD
    if mc_table:
        out += [f"The 400-sample run ({mc_name}) gives the spread in the next table.", "", mc_table.rstrip()]
    else:
        out.append("The 400-sample run was not given to this datasheet.")
    out += ["", "## 7. Area",
            f"The layout is {area:.0f} um^2, most of it the {f['c_int_farad'] * 1e12:.1f} pF of C_INT.", ""]
    out += ["## 8. Not judged by signoff",
            "The items below stand open in signoff/pending; those whose reason starts with 'tool:' are checks that "
            "signoff can't make, with the project's own check in their place.", "",
            "| Item | Reason |", "|---|---|"]
    out += [f"| {key} | {reason} |" for key, reason in pending_rows()]
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    import argparse

    parser = argparse.ArgumentParser(prog="pickmixbias report", description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="signoff's folder of a run (build/signoff/mixer)")
    parser.add_argument("--config", type=Path, default=CONFIG_FILE)
    parser.add_argument("--datasheet", type=Path, help="write the datasheet here")
    parser.add_argument("--run-name", help="the run, as the datasheet names it")
    parser.add_argument("--mc", type=Path, help="the 400-sample run's folder (make mc400)")
    parser.add_argument("--mc-samples", type=int, default=400)
    parser.add_argument("--mc-name", default="make mc400")
    parser.add_argument("--temperatures", type=Path,
                        help="a run of every corner at -40 and 85 C (build/crossings/temp of make crossings)")
    parser.add_argument("--temperatures-name", help="that run, as the datasheet names it")
    args = parser.parse_args(argv)

    from pickmixbias.results import montecarlo
    from pickmixbias.benches.benchpost import LIMITS_FILE, BenchError, spec_min

    try:
        if not args.datasheet:
            _, report_lines, _ = run_lines(args.run, args.config)
            print(table(report_lines), end="")
            return 0
        if not args.run_name:
            raise ReportError("a datasheet needs --run-name")
        if args.temperatures and not args.temperatures_name:
            raise ReportError("--temperatures needs --temperatures-name")
        temperatures = (args.temperatures, args.temperatures_name) if args.temperatures else None
        mc_table = None
        if args.mc:
            mc_table = montecarlo.table(montecarlo.summarise(args.mc, args.mc_samples, spec_min("gmc", LIMITS_FILE)))
        made_by = (f"Written by pickmixbias report {args.run} --datasheet {args.datasheet}"
                   + (f" --mc {args.mc}" if args.mc else "")
                   + (f" --temperatures {args.temperatures}" if args.temperatures else "") + f", from {args.run_name}")
        args.datasheet.write_text(datasheet(args.run, args.run_name, made_by, mc_table, args.mc_name, args.config,
                                            temperatures=temperatures))
        print(f"wrote {args.datasheet}")
    except (ReportError, montecarlo.MonteCarloError, BenchError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
