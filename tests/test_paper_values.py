# ------------------------------------------------------------------------------
# test_paper_values.py
# No value of the paper's own transistor in the project
# ------------------------------------------------------------------------------

from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

PAPER = next((ROOT / "docs" / "paper").glob("*.txt"))
SCANNED = ("src", "data", "designs", "tests/cases")
SUFFIXES = {".py", ".toml", ".spice", ".sp", ".txt", ".csv"}
PREFIX = {"A": 1.0, "V": 1.0, "-": 1.0, "Ohm": 1.0, "mV": 1e-3, "pF": 1e-12, "fF": 1e-15, "pS": 1e-12, "nS": 1e-9}
FIELD = {
    "I_s": "is_a", "NF": "nf", "NR": "nr", "VAR": "var_v", "VAF": "vaf_v", "IKF": "ikf_a", "IKR": "ikr_a",
    "CJE": "cje_f", "VJE": "vje_v", "MJE": "mje", "TF": "tf_s", "XTF": "xtf", "ITF": "itf_a", "VTF": "vtf_v",
    "CJC": "cjc_f", "VJC": "vjc_v", "MJC": "mjc", "TR": "tr_s", "RC": "rc_ohm", "RE": "re_ohm", "RB": "rb_ohm",
    "BF": "bf", "m": "m_per_v", "f": "f",
}
NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")


def paper_table() -> dict[str, tuple[float, float, int]]:
    """Table 1 and the m, f of the paper, read from its text: name -> (SI value, printed value, digits)."""
    text = PAPER.read_text()
    block = text[text.index("Table 1. Gummel Poon"):text.index("Figure 2 shows")]
    table = {}
    for line in block.splitlines():
        cells = line.split("\t")
        if len(cells) < 3 or (cells[0] not in FIELD and cells[0] != "V_T"):
            continue
        m = re.fullmatch(r"([\d.]+)(?:×10\^\{(-?\d+)\})?", cells[1].strip())
        if not m:
            continue
        printed = float(m.group(1)) * 10 ** int(m.group(2) or 0)
        digits = len(m.group(1).replace(".", "").lstrip("0"))
        table[cells[0]] = (printed * PREFIX[cells[2].strip()], printed, digits)
    m_f = re.search(r"\$m = (-?[\d.]+) \\text\{ V\}\^\{-1\}\$ and \$f = ([\d.]+)\$", text)
    table["m"] = (float(m_f.group(1)), float(m_f.group(1)), 3)
    table["f"] = (float(m_f.group(2)), float(m_f.group(2)), 2)
    return table


def same(ours: float, paper: float, digits: int) -> bool:
    return float(f"{ours:.{digits}g}") == float(f"{paper:.{digits}g}")


def fit_file_hits(path: Path, table: dict) -> list[str]:
    """Parameters of a fit file that equal the paper's value of the same name, to its printed digits.

    NR is left out where it equals NF: the fitter sets it so, and NF is held on its own. The -40 C fits'
    NF of 1.0079 is 1.01, the paper's NR, at NR's three printed digits.
    """
    data = tomllib.loads(path.read_text())
    values = {**data.get("gp", {}), **data.get("waveform", {})}
    if "nr" in values and values["nr"] == values.get("nf"):
        del values["nr"]
    return [f"{path}: {field} is the paper's {name}" for name, field in FIELD.items()
            if field in values and same(values[field], table[name][0], table[name][2])]


def source_hits(path: Path, table: dict) -> list[str]:
    """Numbers in a file equal to a paper value of four or more significant digits, in SI or as printed."""
    distinctive = [(n, v) for n, (si, printed, digits) in table.items() if digits >= 4 for v in (si, printed)]
    hits = []
    for token in NUMBER.findall(path.read_text(errors="replace")):
        number = float(token)
        hits += [f"{path}: {token} is the paper's {n}" for n, v in distinctive if number and abs(number / v - 1) < 1e-9]
    return hits


def test_table_is_read_whole() -> None:
    table = paper_table()
    assert len(table) == len(FIELD) + 1  # every named row and V_T
    assert table["TF"][0] == pytest.approx(table["TF"][1] * 1e-12, abs=0)
    assert sum(digits >= 4 for _, _, digits in table.values()) >= 15


def test_no_paper_value_in_a_fit_file() -> None:
    table = paper_table()
    files = [p for d in SCANNED for p in sorted((ROOT / d).rglob("*.toml")) if "gp" in tomllib.loads(p.read_text())]
    assert files, "no fit file found to check"
    assert [hit for path in files for hit in fit_file_hits(path, table)] == []


def test_no_distinctive_paper_value_in_the_sources() -> None:
    # shorter values (0.18, 7.0, 2.6) are too common to scan for; the fit files are held field by field
    table = paper_table()
    files = [p for d in SCANNED for p in sorted((ROOT / d).rglob("*")) if p.is_file() and p.suffix in SUFFIXES]
    assert [hit for path in files for hit in source_hits(path, table)] == []


# planted values are taken from the paper's text, scaled or moved in the last printed digit
@pytest.mark.parametrize("name, field, shift, found", [
    ("TF", "tf_s", 0.0, True),
    ("TF", "tf_s", 1e-3, False),
    ("m", "m_per_v", 0.0, True),
    ("m", "m_per_v", 0.01, False),
])
def test_fit_file_check_sees_a_planted_value(tmp_path: Path, name: str, field: str, shift: float, found: bool) -> None:
    table = paper_table()
    section = "waveform" if field == "m_per_v" else "gp"
    path = tmp_path / "fit.toml"
    path.write_text(f"[{section}]\n{field} = {table[name][0] * (1 + shift)!r}\n")
    assert bool(fit_file_hits(path, table)) == found


@pytest.mark.parametrize("nf_shift, found", [(0.0, False), (1e-6, True)])
def test_fit_file_check_sees_the_paper_nr_unless_it_is_nf(tmp_path: Path, nf_shift: float, found: bool) -> None:
    table = paper_table()
    nr = table["NR"][0]
    path = tmp_path / "fit.toml"
    path.write_text(f"[gp]\nnf = {nr + nf_shift!r}\nnr = {nr!r}\n")
    assert bool(fit_file_hits(path, table)) == found


@pytest.mark.parametrize("name, written, found", [
    ("BF", lambda si, printed: f"{printed}", True),
    ("IKR", lambda si, printed: f"{printed}", True),
    ("TR", lambda si, printed: f"{si!r}", True),
    ("CJE", lambda si, printed: f"{si * 1e15:.4g}e-15", True),
    ("BF", lambda si, printed: f"{printed + 0.1:.5g}", False),
])
def test_source_check_sees_a_planted_value(tmp_path: Path, name: str, written, found: bool) -> None:
    table = paper_table()
    path = tmp_path / "model.py"
    path.write_text(f"value = {written(*table[name][:2])}\n")
    assert bool(source_hits(path, table)) == found
