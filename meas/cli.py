"""Only `name = number` lines go to stdout. An error goes to stderr with a non-zero exit, so a record that
cannot be measured never reads as a figure."""

import argparse
import math
import os
import sys
from pathlib import Path


def parser(bench, about):
    """Parser with --raw, whose default is $SIGNOFF_DIR/<bench>.raw."""
    p = argparse.ArgumentParser(prog=f"post_{bench}", description=about)
    p.add_argument("--raw", help=f"raw file (default: $SIGNOFF_DIR/{bench}.raw)")
    return p


def raw_path(args, bench):
    if args.raw:
        return Path(args.raw)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise RuntimeError("SIGNOFF_DIR is not set and no --raw was given")
    return Path(run_dir) / f"{bench}.raw"


def figure_line(name, value):
    """An integer prints as an integer."""
    if isinstance(value, int):
        return f"{name} = {value}"
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return f"{name} = {value:.9g}"


def run(bench, measure, argv=None):
    """Print the [(name, value)] of measure(argv), or the error with exit code 1."""
    try:
        lines = [figure_line(n, v) for n, v in measure(argv)]
    except Exception as err:
        print(f"post_{bench}: error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
