#!/usr/bin/env python3
"""Re-make the raw files in tests/cases/ from the decks here (*.cir), and the bad files from those.

Each deck's title line names this script, so its raw file says where it comes from.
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
    # SIMULATED CASES
    for deck in sorted(HERE.glob("*.cir")):
        simulate(deck)

    # CUT AND GARBLED COPIES
    bow = (HERE / "dc_bow.raw").read_bytes()
    line = (HERE / "dc_line.raw").read_text()
    data_at = bow.index(b"Binary:\n") + len(b"Binary:\n")
    (HERE / "empty.raw").write_bytes(b"")
    (HERE / "truncated_bin.raw").write_bytes(bow[: data_at + (len(bow) - data_at) // 2 + 4])
    (HERE / "truncated_asc.raw").write_text(line[: line.index("Values:") + (len(line) - line.index("Values:")) // 2])
    (HERE / "truncated_header.raw").write_bytes(bow[: bow.index(b"Variables:\n")])
    (HERE / "garbled_header.raw").write_text(line.replace("No. Variables:", "No. Varaibles:"))  # misspelt on purpose
    values = line.index("Values:")
    garbled = line[:values] + line[values:].replace("e-01", "e-0x", 1)
    if garbled == line:
        sys.exit("garbled_values.raw: nothing replaced")
    (HERE / "garbled_values.raw").write_text(garbled)

    # SYNTHETIC SWEEP WITH A NAN
    iph = np.linspace(0, 20e-6, 21)
    vout = 0.25 + 15e3 * iph
    vout[7] = np.nan
    write_raw(HERE / "nan.raw", {"iph": ("current", iph), "vout": ("voltage", vout)},
              plotname="DC transfer characteristic", title="nan: synthetic dc sweep with a NaN in vout")


if __name__ == "__main__":
    main()
