"""Worst end of every row over a crossings run, with its margin as a share of the limit, and chosen figures at each
end, from the run's spec/values.csv and the configuration that holds the rows."""

import argparse
import sys
from pathlib import Path

from meas.datasheet_table import rows_of, values_of

THIN_PCT = 5.0


def margin_pct(value, row):
    """Least margin of a value against its row's limits, in % of each limit; None where every limit is 0."""
    margins = []
    if "max" in row and row["max"] != 0:
        margins.append(100 * (row["max"] - value) / abs(row["max"]))
    if "min" in row and row["min"] != 0:
        margins.append(100 * (value - row["min"]) / abs(row["min"]))
    return min(margins) if margins else None


def missed(value, row):
    return ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])


def worst(pairs, row):
    """The (where, value) with the least margin; with only zero limits, the one nearest them."""
    def key(pair):
        m = margin_pct(pair[1], row)
        if m is not None:
            return m
        return min(abs(pair[1] - row[k]) for k in ("min", "max") if k in row) * (-1 if missed(pair[1], row) else 1)
    return min(pairs, key=key)


def limit_text(row):
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return ", ".join(p for p in parts if p)


def number(x):
    return f"{x:.4g}"


def worst_table(config, values):
    out = ["| row | limit | worst value | worst end | margin | range | |", "|---|---|---|---|---|---|---|"]
    for row in rows_of(config):
        pairs = values.get(row["name"])
        if not pairs or not ("min" in row or "max" in row):
            continue
        where, value = worst(pairs, row)
        margin = margin_pct(value, row)
        flag = "missed" if missed(value, row) else ("under 5 %" if margin is not None and margin < THIN_PCT else "")
        if row.get("stretch") and flag:
            flag += " (stretch)"
        low, high = min(v for _, v in pairs), max(v for _, v in pairs)
        out.append(f"| {row['name']} | {limit_text(row)} | {number(value)} {row.get('unit', '')} | {where} | "
                   f"{'-' if margin is None else f'{margin:.1f} %'} | {number(low)} to {number(high)} "
                   f"({len(pairs)} runs) | {flag} |")
    return "\n".join(out)


def ends_table(values, corners, figures):
    """One line an end: each figure's values there (its `at` points joined by ' / ')."""
    out = ["| end | " + " | ".join(figures) + " |", "|---|" + "---|" * len(figures)]
    for corner in corners:
        cells = []
        for name in figures:
            found = [v for where, v in values.get(name, []) if where == corner or where.startswith(corner + " ")]
            cells.append(" / ".join(number(v) for v in found) if found else "not run")
        out.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("config", help="configuration of the crossings run, for its rows and limits")
    p.add_argument("values", nargs="+", help="the run's spec/values.csv; a row in a later file (a rerun of one bench "
                   "after a change) replaces that row's values from the earlier ones")
    p.add_argument("--ends", default="", help="corners, with commas, for a table of figures at each end")
    p.add_argument("--figures", default="", help="rows, with commas, whose values that table shows")
    args = p.parse_args(argv)
    values = {}
    for path in args.values:
        if not Path(path).is_file():
            sys.exit(f"{path}: no values.csv")
        rerun = values_of(path)
        if not rerun:
            sys.exit(f"{path}: no values")
        values.update(rerun)
    print(worst_table(args.config, values))
    if args.ends:
        print()
        print(ends_table(values, args.ends.split(","), [f for f in args.figures.split(",") if f]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
