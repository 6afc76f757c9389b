import re
import subprocess
from pathlib import Path

from meas.raw import RawError, read_raw

ROOT = Path(__file__).resolve().parent.parent

# A failed operating point falls back to a transient one without an error, so that note counts as a failure too.
_LOG_FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|transient op|"
    r"no such command|undefined parameter|unable to (open|find)|cannot open|too (few|many) parameters", re.I)


class SpiceError(Exception):
    """A simulation that failed or left a record that cannot be used."""


def flatten(path, root=ROOT):
    """Lines of a deck with every `.include $ROOT/...` replaced by the file's own lines."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        lines += flatten(root / found.group(1), root) if found else [line]
    return lines


def write_deck(template, header, netlist, target):
    """The template's title line, then the corner's header and the cells, then the rest of the template."""
    lines = flatten(template)
    deck = [lines[0], f".include {header}", f".include {netlist}", *lines[1:]]
    Path(target).write_text("\n".join(deck) + "\n")


def run(deck, log):
    """ngspice in batch on one thread (the start-up file sets it), in the deck's folder."""
    deck = Path(deck)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if _LOG_FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = "; ".join(failures[:3]) or f"exit code {done.returncode}"
        raise SpiceError(f"ngspice on {deck.name} failed ({reason}); see {log}")


def read(path, names, complex_ok=False, min_points=1):
    """{name: array} of a raw file with one plot; complex vectors only where complex_ok."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SpiceError(f"{path}: no raw file (the analysis that writes it did not run)")
    try:
        return read_raw(path, names, min_points=min_points, complex_ok=complex_ok)
    except RawError as err:
        raise SpiceError(str(err)) from None
