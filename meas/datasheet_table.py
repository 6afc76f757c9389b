"""Electrical table of the datasheet from the values.csv of sign-off runs: least, typical and greatest value of
every row over its corners, on the netlist of each run side by side."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

TYPICAL = "tt_1p20V_27C"

# What a bench simulates where the first run uses the drawn blocks' extractions: the whole front end unless
# named here.
SOURCE = {
    "compos": "comparator and bias extracted, a copy of the output stage",
    "model": "model against the extracted front end",
    "model_end": "model against the extracted front end",
    "logic": "RTL in Icarus",
    "flow": "routed logic, flow's extraction",
}
DRAWN = "all four blocks extracted"

# The state a row is read in where the specification's text leaves it unsaid: the dc bench reads the transfer at
# the code at rest, not at the code the power-up search reaches.
STATE = {
    "linearity": "at trim code 32, half cell off",
    "linearity_stretch": "at trim code 32, half cell off",
}


def rows_of(config):
    """Rows in the configuration's order, with the included files' rows first."""
    cfg = tomllib.loads(Path(config).read_text())
    rows = []
    for inc in [cfg["include"]] if isinstance(cfg.get("include"), str) else cfg.get("include", []):
        rows += rows_of(inc)
    return rows + cfg.get("spec", [])


def values_of(*paths):
    """{row: [(where, value)]} of one run, or of several runs taken together (the sign-off corners of a whole
    run beside the crossings of the ranges)."""
    out = {}
    for path in paths:
        for row, pairs in _values_of(path).items():
            out.setdefault(row, []).extend(pairs)
    return out


def _values_of(path):
    out = {}
    with open(path, newline="") as f:
        for line in csv.DictReader(f):
            if line["row"] == "corners":
                continue
            try:
                value = float(line["value"])
            except ValueError:
                sys.exit(f"{path}: row {line['row']} at {line['where']}: value '{line['value']}' is no number")
            out.setdefault(line["row"], []).append((line["where"], value))
    return out


def number(x):
    return f"{x:.4g}"


def spread(pairs):
    """least / typical / greatest; the typical column holds the typical corner's values, a range if several."""
    if not pairs:
        return "", "", ""
    values = [v for _, v in pairs]
    typical = [v for where, v in pairs if where.startswith(TYPICAL)]
    if not typical:
        tt = "-"
    elif len(typical) == 1:
        tt = number(typical[0])
    else:
        tt = f"{number(min(typical))} to {number(max(typical))}"
    return number(min(values)), tt, number(max(values))


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']}")
    if "max" in row:
        parts.append(f"≤ {row['max']}")
    text = ", ".join(parts) if parts else "none"
    if row.get("statistic"):
        text = f"{row['statistic']}: {text}"
    return text + (" (stretch)" if row.get("stretch") else "")


def table(config, runs, drawn=DRAWN):
    head = ("| parameter | row | limit | unit | what runs | "
            + " | ".join(f"{label}: least / typ / greatest" for label, _ in runs) + " |")
    out = [head, "|---|---|---|---|---|" + "---|" * len(runs)]
    for row in rows_of(config):
        cells = []
        for _, values in runs:
            low, tt, high = spread(values.get(row["name"], []))
            cells.append(f"{low} / {tt} / {high}" if low else "not run")
        source = SOURCE.get(row["figure"].split(".")[0], drawn)
        about = ", ".join(filter(None, [row.get("about", ""), STATE.get(row["name"])]))
        out.append(f"| {about} | `{row['name']}` | {limit(row)} | {row.get('unit', '')} | {source} | "
                   + " | ".join(cells) + " |")
    return "\n".join(out)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("config", help="sign-off configuration, for the rows and their limits")
    p.add_argument("runs", nargs="+", metavar="LABEL=VALUES_CSV[+VALUES_CSV]",
                   help="a column's label and the spec/values.csv of its run, or of several runs joined by +")
    p.add_argument("--drawn", default=DRAWN, help=f"what the other benches simulate (default: {DRAWN})")
    args = p.parse_args(argv)
    runs = []
    for item in args.runs:
        label, sep, joined = item.partition("=")
        paths = joined.split("+")
        if not sep or not all(Path(path).is_file() for path in paths):
            sys.exit(f"'{item}': expected LABEL=PATH to an existing values.csv, or several joined by +")
        runs.append((label, values_of(*paths)))
    print(table(args.config, runs, args.drawn))
    return 0


if __name__ == "__main__":
    sys.exit(main())
