"""Post script of the `biasstart` bench: start-up time, end currents and supply sensitivity of the bias.

Transient record (biasstart.raw): time, v(vdd) at the IP's pin, ibias (the bias block's current
at its ground and DAC-reference pins), istart (start-up branch current at vsu).
  VDD      = mean of vdd over the last whole ripple period
  t90      = first time vdd >= 0.9 * VDD
  I_end    = mean of ibias over the last whole ripple period
  ibias_f  = running median of ibias over --spike-window
  t_settle = first time after which |ibias_f - I_end| <= 0.05 * |I_end|
  start_us = max(0, t_settle - t90) * 1e6
  ibias_end_ua   = |I_end| * 1e6
  startup_end_na = |mean of istart over the last whole ripple period| * 1e9

DC record (biasstart_dc.raw): v(vdd) and idd (the bias block's supply current) over a sweep of
the supply source that spans 1.14 to 1.26 V at the pin.
  vdd_sens_pct   = |(I(1.26 V) - I(1.14 V)) / I(1.20 V)| / (0.12 V / 1.20 V), in %/%
"""

import sys

import numpy as np

if __package__ in (None, ""):  # run as a file: python3 meas/post_biasstart.py
    from pathlib import Path
    sys.path[0] = str(Path(__file__).resolve().parent.parent)

from meas import MeasError, cli
from meas.fit import first_at_or_above, last_period_mean, settle_time
from meas.raw import check_time, read_raw

BENCH = "biasstart"
VDD_NOMINAL = 1.2
VDD_STEP = 0.06


def running_median(t, y, window, step):
    """y resampled every `step` seconds and replaced by its median over `window`, centred."""
    if not window > step > 0:
        raise MeasError(f"median window {window} s must exceed the grid step {step} s")
    grid = np.arange(t[0], t[-1], step)
    if grid.size < 2:
        raise MeasError("record too short for the median grid")
    even = np.interp(grid, t, y)
    half = int(round(window / step / 2))
    padded = np.pad(even, half, mode="edge")
    views = np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1)
    return grid, np.median(views, axis=1)


def supply_sensitivity(vdd, idd):
    """Relative change of idd over relative change of vdd, between 1.14 and 1.26 V, in %/%."""
    order = np.argsort(vdd)
    vdd, idd = vdd[order], idd[order]
    if np.any(np.diff(vdd) <= 0):
        raise MeasError("supply sweep does not rise monotonically at the pin")
    low, high = VDD_NOMINAL - VDD_STEP, VDD_NOMINAL + VDD_STEP
    if vdd[0] > low or vdd[-1] < high:
        raise MeasError(f"supply sweep {vdd[0]:.4g}..{vdd[-1]:.4g} V does not span {low:.4g}..{high:.4g} V")
    i_low, i_mid, i_high = np.interp([low, VDD_NOMINAL, high], vdd, idd)
    if i_mid == 0:
        raise MeasError("supply current is zero at 1.2 V")
    return abs((i_high - i_low) / i_mid) / (2 * VDD_STEP / VDD_NOMINAL)


def measure(argv=None):
    p = cli.parser(BENCH, __doc__)
    p.add_argument("--dc-raw", help=f"DC sweep raw file (default: $SIGNOFF_DIR/{BENCH}_dc.raw)")
    p.add_argument("--ripple-period", type=float, default=10e-6, help="VDD ripple period, s (10e-6)")
    p.add_argument("--spike-window", type=float, default=0.5e-6,
                   help="running-median window that removes the ripple edges' charging spikes, s (0.5e-6)")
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
    grid, i_filtered = running_median(t, rec["ibias"], args.spike_window, args.spike_window / 50)
    t_settle = settle_time(grid, i_filtered, i_end, 0.05 * abs(i_end))

    if args.dc_raw:
        dc_path = args.dc_raw
    else:
        dc_path = cli.raw_path(args, BENCH).with_name(f"{BENCH}_dc.raw")
    dc = read_raw(dc_path, ["v(vdd)", "idd"])

    return [
        ("start_us", max(0.0, t_settle - t90) * 1e6),
        ("ibias_end_ua", abs(i_end) * 1e6),
        ("startup_end_na", abs(last_period_mean(t, rec["istart"], period)) * 1e9),
        ("vdd_sens_pct", supply_sensitivity(dc["v(vdd)"], dc["idd"])),
    ]


if __name__ == "__main__":
    sys.exit(cli.run(BENCH, measure))
