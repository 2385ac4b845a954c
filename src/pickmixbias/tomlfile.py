# ------------------------------------------------------------------------------
# tomlfile.py
# Read a TOML file of numeric sections, failing clearly
# ------------------------------------------------------------------------------

from __future__ import annotations

import tomllib
from pathlib import Path
from typing import Any


def read(path: Path, what: str, sections: dict[str, tuple[str, ...]], top_keys: tuple[str, ...],
         error: type[Exception], optional: dict[str, tuple[str, ...]] | None = None,
         ) -> tuple[dict[str, Any], dict[str, dict[str, Any]]]:
    """The whole file and each named section, every key present, known and a number; else `error`.

    A section of `optional` may be left out; where it is there, it is held to the same rules.
    """
    optional = optional or {}
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise error(f"{path}: no such {what}") from exc
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise error(f"{path}: not valid TOML: {exc}") from exc
    unknown = sorted(set(data) - set(sections) - set(optional) - set(top_keys))
    if unknown:
        raise error(f"{path}: unknown sections or keys {unknown}")
    present = {**sections, **{name: keys for name, keys in optional.items() if name in data}}
    return data, {name: _section(data, name, keys, path, error) for name, keys in present.items()}


def _section(data: dict[str, Any], name: str, keys: tuple[str, ...], path: Path,
             error: type[Exception]) -> dict[str, Any]:
    table = data.get(name)
    if not isinstance(table, dict):
        raise error(f"{path}: section [{name}] is missing")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise error(f"{path}: [{name}] has unknown keys {unknown}; known: {list(keys)}")
    missing = [k for k in keys if k not in table]
    if missing:
        raise error(f"{path}: [{name}] lacks {missing}")
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise error(f"{path}: [{name}] {key} must be a number, got {value!r}")
    return table
