"""Post script of the `biasstart` bench: start-up time of the bias after power-up.

Vectors: time, vdd, ibias (A, bias current), istart (A, start-up branch current).
  VDD      = mean of vdd over the last whole ripple period
  t90      = first time vdd >= 0.9 * VDD
  I_end    = mean of ibias over the last whole ripple period
  t_settle = first time after which |ibias - I_end| <= 0.05 * |I_end|
  start_us = max(0, t_settle - t90) * 1e6
  ibias_end_ua   = |I_end| * 1e6
  startup_end_na = |mean of istart over the last whole ripple period| * 1e9
"""

import sys

if __package__ in (None, ""):  # run as a file: python3 meas/post_biasstart.py
    from pathlib import Path
    sys.path[0] = str(Path(__file__).resolve().parent.parent)

from meas import MeasError, cli
from meas.fit import first_at_or_above, last_period_mean, settle_time
from meas.raw import check_time, read_raw

BENCH = "biasstart"


def measure(argv=None):
    p = cli.parser(BENCH, __doc__)
    p.add_argument("--ripple-period", type=float, default=10e-6, help="VDD ripple period, s (10e-6)")
    args = p.parse_args(argv)
    rec = read_raw(cli.raw_path(args, BENCH), ["time", "v(vdd)", "ibias", "istart"])
    t = check_time(rec["time"])
    period = args.ripple_period
    vdd_final = last_period_mean(t, rec["v(vdd)"], period)
    if not vdd_final > 0:
        raise MeasError(f"final VDD is {vdd_final:.3g} V: the supply never came up")
    t90 = first_at_or_above(t, rec["v(vdd)"], 0.9 * vdd_final)
    i_end = last_period_mean(t, rec["ibias"], period)
    if i_end == 0:
        raise MeasError("bias current ends at zero: no band to settle into")
    t_settle = settle_time(t, rec["ibias"], i_end, 0.05 * abs(i_end))
    return [
        ("start_us", max(0.0, t_settle - t90) * 1e6),
        ("ibias_end_ua", abs(i_end) * 1e6),
        ("startup_end_na", abs(last_period_mean(t, rec["istart"], period)) * 1e9),
    ]


if __name__ == "__main__":
    sys.exit(cli.run(BENCH, measure))
