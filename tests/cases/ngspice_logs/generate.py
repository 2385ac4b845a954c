# ------------------------------------------------------------------------------
# generate.py
# ngspice logs of small decks for the run judge
# ------------------------------------------------------------------------------
"""Reruns every deck in this folder and rewrites its log, NAME.ngspice.txt.

Run from the project's root: PYTHONPATH=src python3 tests/cases/ngspice_logs/generate.py
The logs are ngspice's own output and can't carry a header, so they are never edited.
They are stored as .txt because the project ignores *.log files.
"""

from __future__ import annotations

import shutil
import sys
import tempfile
from pathlib import Path

from pickmixbias.benches import benchrun

HERE = Path(__file__).resolve().parent
SPICEINIT = "set num_threads=1\n"


def main() -> int:
    for deck in sorted(HERE.glob("*.sp")):
        with tempfile.TemporaryDirectory() as tmp:
            folder = Path(tmp)
            (folder / ".spiceinit").write_text(SPICEINIT)
            shutil.copy(deck, folder / deck.name)
            text, returncode = benchrun.call_ngspice(folder, deck.stem)
        (HERE / f"{deck.stem}.ngspice.txt").write_text(text)
        print(f"{deck.stem:20} exit {returncode}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
