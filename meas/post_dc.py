"""Linearity and span of vout over the photocurrent sweep of the dc bench."""

import sys

if __package__ in (None, ""):  # run as a file: python3 meas/post_dc.py
    from pathlib import Path
    sys.path[0] = str(Path(__file__).resolve().parent.parent)

import numpy as np

from meas import MeasError, cli
from meas.fit import linearity_pct_fs
from meas.raw import read_raw

BENCH = "dc"


def measure(argv=None):
    args = cli.parser(BENCH, __doc__).parse_args(argv)
    rec = read_raw(cli.raw_path(args, BENCH), ["iph", "v(vout)"], min_points=3)
    iph, vout = rec["iph"], rec["v(vout)"]
    dark = np.nonzero(iph == 0)[0]
    if dark.size == 0:
        raise MeasError(f"no point at iph = 0 (smallest |iph| is {np.min(np.abs(iph)):.3g} A)")
    top = int(np.argmax(iph))
    return [
        ("lin_pct_fs", linearity_pct_fs(iph, vout)),
        ("span_mv", float(vout[top] - vout[dark[0]]) * 1e3),
    ]


if __name__ == "__main__":
    sys.exit(cli.run(BENCH, measure))
