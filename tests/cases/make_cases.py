#!/usr/bin/env python3
"""Re-make the raw files in tests/cases/ that the measurement tests read.

Runs ngspice in batch on each tiny deck here (*.cir; each writes <deck>.raw, and the
deck's title line, the raw file's `Title:`, names this script), then derives the bad
files from them:
  empty.raw            no bytes
  truncated_bin.raw    dc_bow.raw cut in the middle of its binary data
  truncated_asc.raw    dc_line.raw cut in the middle of its values
  truncated_header.raw dc_bow.raw cut inside its header
  garbled_header.raw   dc_line.raw with its `No. Variables:` line misspelt
  garbled_values.raw   dc_line.raw with one value that is not a number
  nan.raw              synthetic (rawwrite.py): a dc sweep whose vout holds a NaN
Run from anywhere: python3 tests/cases/make_cases.py
"""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from rawwrite import write_raw  # noqa: E402


def simulate(deck):
    with tempfile.TemporaryDirectory() as run:
        shutil.copy(deck, run)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
        raw = Path(run) / (deck.stem + ".raw")
        if done.returncode != 0 or not raw.is_file():
            sys.exit(f"ngspice failed on {deck.name}:\n{done.stdout}\n{done.stderr}")
        shutil.copy(raw, HERE / raw.name)


def main():
    for deck in sorted(HERE.glob("*.cir")):
        simulate(deck)
    bow = (HERE / "dc_bow.raw").read_bytes()
    line = (HERE / "dc_line.raw").read_text()
    data_at = bow.index(b"Binary:\n") + len(b"Binary:\n")
    (HERE / "empty.raw").write_bytes(b"")
    (HERE / "truncated_bin.raw").write_bytes(bow[: data_at + (len(bow) - data_at) // 2 + 4])
    (HERE / "truncated_asc.raw").write_text(line[: line.index("Values:") + (len(line) - line.index("Values:")) // 2])
    (HERE / "truncated_header.raw").write_bytes(bow[: bow.index(b"Variables:\n")])
    (HERE / "garbled_header.raw").write_text(line.replace("No. Variables:", "No. Varaibles:"))
    values = line.index("Values:")
    garbled = line[:values] + line[values:].replace("e-01", "e-0x", 1)
    if garbled == line:
        sys.exit("garbled_values.raw: nothing replaced")
    (HERE / "garbled_values.raw").write_text(garbled)
    iph = np.linspace(0, 20e-6, 21)
    vout = 0.25 + 15e3 * iph
    vout[7] = np.nan
    write_raw(HERE / "nan.raw", {"iph": ("current", iph), "vout": ("voltage", vout)},
              plotname="DC transfer characteristic", title="nan: synthetic dc sweep with a NaN in vout")


if __name__ == "__main__":
    main()
