"""Supply rejection of the psrr bench from sine fits at vdd, vout and the photodiode node."""

import math
import sys

if __package__ in (None, ""):  # run as a file: python3 meas/post_psrr.py
    from pathlib import Path
    sys.path[0] = str(Path(__file__).resolve().parent.parent)

from meas import MeasError, cli
from meas.fit import sine_fit
from meas.raw import check_time, read_raw

BENCH = "psrr"


def measure(argv=None):
    p = cli.parser(BENCH, __doc__)
    p.add_argument("--freq", type=float, default=100e3, help="ripple frequency, Hz (100e3)")
    p.add_argument("--periods", type=int, default=5, help="whole periods fitted at the record's end (5)")
    args = p.parse_args(argv)
    rec = read_raw(cli.raw_path(args, BENCH), ["time", "v(vdd)", "v(vout)", "v(vpd)"])
    t = check_time(rec["time"])
    amp = {name: sine_fit(t, rec[f"v({name})"], args.freq, args.periods).amplitude
           for name in ("vdd", "vout", "vpd")}
    if amp["vdd"] == 0:
        raise MeasError("no ripple on vdd at the fitted frequency")
    if amp["vout"] == 0:
        raise MeasError("no ripple on vout at the fitted frequency: rejection is unbounded")
    return [
        ("psrr_db", 20 * math.log10(amp["vdd"] / amp["vout"])),
        ("pd_follow", amp["vpd"] / amp["vdd"]),
    ]


if __name__ == "__main__":
    sys.exit(cli.run(BENCH, measure))
