# ------------------------------------------------------------------------------
# test_report.py
# Worst corner and margin of every row, and the datasheet
# ------------------------------------------------------------------------------

from __future__ import annotations

import json
from pathlib import Path

import pytest

from pickmixbias.results import report
from pickmixbias.results.report import ReportError

from conftest import ROOT

CONFIG = '''
[[spec]]
name = "gain"
figure = "conv.gmc_ms"
min = 10
unit = "mS"

[[spec]]
name = "current"
figure = "conv.icc_ma"
max = 3
unit = "mA"

[[spec]]
name = "intercept"
figure = "iip3.iip3_mv"
stretch = true
unit = "mV"
'''


def write_run(base: Path, gain: dict[str, float], current: dict[str, float], notes: list[str] | None = None,
              items: tuple[str, ...] = ("gain", "current")) -> Path:
    (base / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"gain,{w},{v},mS,layout" for w, v in gain.items()]
    lines += [f"current,{w},{v},mA,layout" for w, v in current.items()]
    (base / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    notes = ["stretch row intercept, not measured: there is no [[bench]] named iip3 yet"] if notes is None else notes
    (base / "report.json").write_text(json.dumps({
        "verdict": "PASS", "figures": {"mixer.area_um2": 6967.7},
        "checks": {"spec": {"items": [{"name": n, "status": "pass", "text": "..."} for n in items], "notes": notes}},
    }))
    (base / "config.toml").write_text(CONFIG)
    return base


def lines_of(run: Path) -> dict[str, report.Line]:
    _, found, _ = report.run_lines(run, run / "config.toml")
    return {ln.row.name: ln for ln in found}


@pytest.mark.parametrize("gain, current", [
    ({"typ": 12.0, "bcs": 11.0, "wcs": 14.0}, {"typ": 0.5, "bcs": 0.7, "wcs": 0.6}),
    ({"wcs": 14.0, "typ": 12.0, "bcs": 11.0}, {"bcs": 0.7, "wcs": 0.6, "typ": 0.5}),   # another order
])
def test_the_worst_corner_in_each_rows_own_sense(tmp_path: Path, gain, current) -> None:
    found = lines_of(write_run(tmp_path, gain, current))
    assert (found["gain"].worst.where, found["gain"].worst.value) == ("bcs", 11.0)
    assert found["gain"].margin == pytest.approx(1.0)
    assert (found["current"].worst.where, found["current"].worst.value) == ("bcs", 0.7)
    assert found["current"].margin == pytest.approx(2.3)
    assert found["gain"].count == 3


@pytest.mark.parametrize("value, sign", [(10.0 - 1e-6, -1), (10.0 + 1e-6, 1)])
def test_a_value_just_past_the_limit_has_a_negative_margin(tmp_path: Path, value: float, sign: int) -> None:
    found = lines_of(write_run(tmp_path, {"typ": 12.0, "wcs": value}, {"typ": 0.5}))
    assert found["gain"].worst.where == "wcs"
    assert found["gain"].margin == pytest.approx(sign * 1e-6, abs=1e-9)


def test_a_stretch_row_not_measured_names_signoffs_reason(tmp_path: Path) -> None:
    found = lines_of(write_run(tmp_path, {"typ": 12.0}, {"typ": 0.5}))
    assert found["intercept"].worst is None
    assert found["intercept"].reason == "there is no [[bench]] named iip3 yet"
    assert "| intercept (stretch) | no limit | not measured |" in report.table(list(found.values()))


@pytest.mark.parametrize("order", [("typ", "wcs"), ("wcs", "typ")])
def test_a_measured_stretch_row_takes_its_status_from_signoffs_note(tmp_path: Path, order) -> None:
    # signoff measures a stretch row with its bench but gives it no item, only a note (run of 2026-12-24 02:52)
    run = write_run(tmp_path, {"typ": 12.0}, {"typ": 0.5},
                    notes=["stretch row intercept, measured: 245.5 mV (no limit) at typ; 2 values from 201.5 to 245.5"])
    figures = {"typ": 201.5, "wcs": 245.5}
    with (run / "spec" / "values.csv").open("a") as f:
        f.writelines(f"intercept,{w},{figures[w]},mV,layout\n" for w in order)
    found = lines_of(run)["intercept"]
    assert (found.status, found.worst.where, found.worst.value, found.margin, found.count) == (
        "measured", "wcs", 245.5, None, 2)


def test_a_stretch_row_noted_as_not_measured_but_with_values_fails(tmp_path: Path) -> None:
    run = write_run(tmp_path, {"typ": 12.0}, {"typ": 0.5})
    with (run / "spec" / "values.csv").open("a") as f:
        f.write("intercept,typ,201.5,mV,layout\n")
    with pytest.raises(ReportError, match="row intercept: values in the run"):
        lines_of(run)


@pytest.mark.parametrize("notes", [[], ["stretch row intercept measured 245.5 mV"]])
def test_a_stretch_row_without_a_readable_note_fails(tmp_path: Path, notes) -> None:
    write_run(tmp_path, {"typ": 12.0}, {"typ": 0.5}, notes=notes)
    with pytest.raises(ReportError, match="row intercept: the run's report names no such item"):
        lines_of(tmp_path)


def test_a_row_the_run_does_not_name_fails(tmp_path: Path) -> None:
    write_run(tmp_path, {"typ": 12.0}, {"typ": 0.5}, items=("gain",))
    with pytest.raises(ReportError, match="row current: the run's report names no such item"):
        lines_of(tmp_path)


def test_a_row_without_values_is_reported_with_signoffs_text(tmp_path: Path) -> None:
    found = lines_of(write_run(tmp_path, {"typ": 12.0}, {}))
    assert found["current"].worst is None and found["current"].reason == "..."


@pytest.mark.parametrize("mangle, match", [
    (lambda run: (run / "report.json").write_text("{not json"), "can't read it"),
    (lambda run: (run / "report.json").write_text('{"verdict": "PASS", "checks": {}}'), "no spec check"),
    (lambda run: (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,typ,x,mS,layout\n"),
     "garbled record"),
    (lambda run: (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,typ,inf,mS,layout\n"),
     "garbled record"),
    (lambda run: (run / "spec" / "values.csv").unlink(), "can't read it"),
    (lambda run: (run / "config.toml").write_text("[[spec]]\nname = 'gain'\n"), "without a name and figure"),
])
def test_a_garbled_or_missing_file_fails(tmp_path: Path, mangle, match: str) -> None:
    write_run(tmp_path, {"typ": 12.0}, {"typ": 0.5})
    mangle(tmp_path)
    with pytest.raises(ReportError, match=match):
        lines_of(tmp_path)


def test_the_command_fails_on_a_missing_run(tmp_path: Path, capsys) -> None:
    assert report.main([str(tmp_path / "nothing")]) == 1
    assert "report.json" in capsys.readouterr().err


def test_temperature_rows_are_set_out_by_corner() -> None:
    values = {"gmc": [report.Value("typ", 12.0, "layout"), report.Value("loop_worst", 16.0, "layout")],
              "gmc_temp": [report.Value("typ temp=-40", 14.0, "layout"), report.Value("typ temp=85", 11.0, "layout")]}
    assert report.by_temperature(values, "gmc", "gmc_temp") == {"typ": {-40: 14.0, 27: 12.0, 85: 11.0},
                                                                "loop_worst": {-40: 16.0}}
    with pytest.raises(ReportError, match="names no temperature"):
        report.by_temperature({"gmc_temp": [report.Value("typ", 1.0, "layout")]}, "gmc", "gmc_temp")


def test_a_row_value_that_names_its_temperature_goes_there() -> None:
    values = {"gmc": [report.Value("typ", 12.0, "layout"), report.Value("typ temp=-40.0", 14.0, "layout"),
                      report.Value("loop_worst temp=85.0", 12.5, "layout")]}
    assert report.by_temperature(values, "gmc", "gmc_temp") == {"typ": {27: 12.0, -40: 14.0}, "loop_worst": {85: 12.5}}
    with pytest.raises(ReportError, match="names no temperature"):
        report.by_temperature({"gmc": [report.Value("typ temp=cold", 1.0, "layout")]}, "gmc", "gmc_temp")


def temperature_table(text: str) -> list[str]:
    part = text.split("## 5. Figures over temperature")[1].split("## 6.")[0]
    return [line for line in part.splitlines() if line.startswith("| typ") or line.startswith("| wcs")]


def test_the_datasheet_fills_the_temperatures_from_a_second_run(tmp_path: Path, monkeypatch) -> None:
    monkeypatch.chdir(ROOT)
    config = CONFIG.replace('name = "current"', 'name = "idc"').replace('name = "gain"', 'name = "gmc"')
    run = write_run(tmp_path / "run", {}, {}, items=("gmc", "idc"))
    (run / "config.toml").write_text(config)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngmc,typ,12.0,mS,layout\n"
                                             "gmc,wcs,11.0,mS,layout\ngmc_temp,wcs temp=85,10.5,mS,layout\n")
    alone = report.datasheet(run, "run", "made", None, "mc", config=run / "config.toml")
    assert temperature_table(alone) == ["| typ | - / 12 / - | - / - / - | - / - / - |",
                                        "| wcs | - / 11 / 10.5 | - / - / - | - / - / - |"]
    temps = tmp_path / "temps"
    (temps / "spec").mkdir(parents=True)
    (temps / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngmc,typ temp=-40.0,14.0,mS,layout\n"
                                               "gmc,typ temp=85.0,11.2,mS,layout\ngmc,wcs temp=85.0,10.6,mS,layout\n")
    text = report.datasheet(run, "run", "made", None, "mc", config=run / "config.toml",
                            temperatures=(temps, "the made-up crossings"))
    # the run's own value stands where both give one (wcs at 85 C)
    assert temperature_table(text) == ["| typ | 14 / 12 / 11.2 | - / - / - | - / - / - |",
                                       "| wcs | - / 11 / 10.5 | - / - / - | - / - / - |"]
    assert "come from the made-up crossings." in text
    with pytest.raises(ReportError, match="values.csv"):
        report.datasheet(run, "run", "made", None, "mc", config=run / "config.toml",
                         temperatures=(tmp_path / "nothing", "none"))


def test_the_command_needs_a_name_for_the_temperatures_run(tmp_path: Path, capsys) -> None:
    run = write_run(tmp_path / "run", {"typ": 12.0}, {"typ": 0.5})
    assert report.main([str(run), "--datasheet", str(tmp_path / "ds.md"), "--run-name", "r",
                        "--temperatures", str(tmp_path)]) == 1
    assert "--temperatures needs --temperatures-name" in capsys.readouterr().err


def test_the_subcircuit_ports_have_descriptions() -> None:
    ports = report.subckt_ports(ROOT / "cells" / "mixer.spice")
    assert ports == ["rfin", "ifout", "iref", "vdd", "vss"]
    assert set(ports) == set(report.PORTS)


def test_the_datasheet_names_its_run_and_holds_every_section(tmp_path: Path, monkeypatch) -> None:
    monkeypatch.chdir(ROOT)
    run = write_run(tmp_path / "run", {"typ": 12.0, "wcs": 11.0}, {"typ": 0.5})
    text = report.datasheet(run, "the made-up run", "Written by a test", "| Figure |\n|---|\n", "mc run",
                            config=run / "config.toml")
    assert text.startswith("<!-- Written by a test. Do not edit. -->")
    for k, title in enumerate(("Description", "Ports", "Operating conditions", "Rows of the specification",
                               "Figures over temperature", "Monte Carlo", "Area", "Not judged by signoff"), 1):
        assert f"## {k}. {title}" in text
    assert "| gain | >= 10 mS | 11 mS | wcs | +1 mS | 2 | pass |" in text
    assert "The 400-sample run (mc run)" in text and "| rfin | input |" in text


def test_a_datasheet_without_the_area_fails(tmp_path: Path, monkeypatch) -> None:
    monkeypatch.chdir(ROOT)
    run = write_run(tmp_path / "run", {"typ": 12.0}, {"typ": 0.5})
    data = json.loads((run / "report.json").read_text())
    data["figures"] = {}
    (run / "report.json").write_text(json.dumps(data))
    with pytest.raises(ReportError, match="no figure mixer.area_um2"):
        report.datasheet(run, "run", "made", None, "mc", config=run / "config.toml")


def test_the_datasheet_says_at_which_temperature_the_yield_row_holds(tmp_path: Path, monkeypatch) -> None:
    monkeypatch.chdir(ROOT)
    config = CONFIG + '\n[[spec]]\nname = "yield"\nfigure = "conv.gmc_ms"\nmin = 0.9\n'
    run = write_run(tmp_path / "run", {"typ": 12.0}, {"typ": 0.5}, items=("gain", "current", "yield"))
    (run / "config.toml").write_text(config)
    with (run / "spec" / "values.csv").open("a") as f:
        f.write('yield,"typ, mean of 40 samples",1.0,,layout\n')
    text = report.datasheet(run, "run", "made", None, "mc", config=run / "config.toml")
    assert "| yield | >= 0.9 | 1 | typ at 27 C, mean of 40 samples | +0.1 | 1 | pass |" in text
    assert ("the yield row reads 1 on gm_c >= 10 mS (typ at 27 C, mean of 40 samples), against >= 0.9. "
            "The yield row is held at 27 C. At wcs and 85 C it fails.") in text


@pytest.mark.parametrize("where, expected", [
    ("typ, mean of 40 samples", "typ at 27 C, mean of 40 samples"),
    ("loop_worst", "loop_worst at -40 C"),
    ("wcs temp=85, mean of 40 samples", "wcs temp=85, mean of 40 samples"),   # names its own
])
def test_a_where_takes_its_corners_own_temperature(where: str, expected: str) -> None:
    assert report.where_with_temperature("yield", where) == expected


@pytest.mark.parametrize("where", ["", "nokit, mean of 40 samples", "typ mean of 40 samples"])
def test_a_where_without_a_corner_of_ci_fails(where: str) -> None:
    with pytest.raises(ReportError, match="names no corner of CI"):
        report.where_with_temperature("yield", where)
