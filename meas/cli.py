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


def state_check_run():
    """True in a run of a bench's state check (bench/state.spice), which prints its one figure from the deck and
    writes no record. signoff passes the deck's parameter state_check to the script as SIGNOFF_STATE_CHECK."""
    value = os.environ.get("SIGNOFF_STATE_CHECK")
    if value is None:
        return False
    try:
        return float(value) == 1
    except ValueError:
        raise ValueError(f"SIGNOFF_STATE_CHECK = {value!r} is no number") from None


def run(bench, measure, argv=None):
    """Print the [(name, value)] of measure(argv), or the error with exit code 1. A state check's run prints
    nothing."""
    try:
        if state_check_run():
            return 0
        lines = [figure_line(n, v) for n, v in measure(argv)]
    except Exception as err:
        print(f"post_{bench}: error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
