"""Power-up, calibration and span of the frontend bench.

Every mean is taken over one whole ripple period, so the square ripple averages out.

A run with mismatch (the vector `sampled` is 1) stops at the photocurrent step and prints every figure but the
span, which only the nominal runs read.

The trim DAC's settling is read from its gate line. A MOS's gm/ID never exceeds 1/UT, so a line within
UT*ln(1 + 1/128) of its end value holds every unit's current within 1/128 of its end value, which is 1/4 LSB of
the DAC's current at code 32.
"""

import math
import os
import sys

import numpy as np

if __package__ in (None, ""):  # run as a file: python3 meas/post_frontend.py
    from pathlib import Path
    sys.path[0] = str(Path(__file__).resolve().parent.parent)

from meas import MeasError, cli
from meas.fit import centred_means, crossings, first_at_or_above, settle_time, value_at, window_mean
from meas.raw import check_time, read_raw

BENCH = "frontend"
BITS = [f"d{i}" for i in range(6)]
SETTLE_BAND = 1e-3   # V, dark level
BIAS_BAND = 0.05     # share of the end current
CYCLE_TOL = 1e-6     # a count this close to whole is not rounded up
DAC_CODE = 32        # code held before the first strobe
DAC_BAND_LSB = 0.25
GRID_STEP = 20e-9    # s, centres of the DAC line's one-period means


def logic_level(t, v, t0, vdd, name):
    """0 or 1 of a pin at t0, which must be below 0.3*VDD or above 0.7*VDD."""
    v0 = value_at(t, v, t0)
    if v0 <= 0.3 * vdd:
        return 0
    if v0 >= 0.7 * vdd:
        return 1
    raise MeasError(f"{name} = {v0:.3g} V at {t0:.6g} s is no logic level (VDD {vdd:.3g} V)")


def measure(argv=None):
    p = cli.parser(BENCH, __doc__)
    p.add_argument("--clk-period", type=float, default=1e-6, help="clock period, s (1e-6)")
    p.add_argument("--ripple-period", type=float, default=10e-6, help="VDD ripple period, s (10e-6)")
    p.add_argument("--tstep", type=float, required=True, help="time of the 0 -> 20 uA photocurrent step, s")
    args = p.parse_args(argv)
    names = ["time", "v(vdd)", "v(vout)", "v(vref)", "v(done)", "v(cmp_clk)", "v(dh)", "ibias", "ibdac", "ut",
             "sampled"]
    names += [f"v({b})" for b in BITS]
    rec = read_raw(cli.raw_path(args, BENCH), names)
    t = check_time(rec["time"])
    vdd, vout, vref, ibias = rec["v(vdd)"], rec["v(vout)"], rec["v(vref)"], rec["ibias"]
    ripple, cycle, tstep = args.ripple_period, args.clk_period, args.tstep
    sampled = rec["sampled"]
    if np.all(sampled == 1):
        with_span = False
    elif np.all(sampled == 0):
        with_span = True
    else:
        raise MeasError("sampled is neither 0 nor 1 throughout the record")
    seed = os.environ.get("SIGNOFF_SEED")
    if seed is not None and (seed != "") == with_span:
        raise MeasError(f"sampled is {int(not with_span)} in a run with SIGNOFF_SEED = {seed!r}")

    # POWER-UP
    vdd_final = window_mean(t, vdd, tstep, ripple)
    if not vdd_final > 0:
        raise MeasError(f"VDD before the step is {vdd_final:.3g} V: the supply never came up")
    t_pu = first_at_or_above(t, vdd, 0.9 * vdd_final)
    half_vdd = 0.5 * vdd_final

    # FIRST STROBE, LAST DONE
    strobes = crossings(t, rec["v(cmp_clk)"], half_vdd, "rising")
    if strobes.size == 0:
        raise MeasError("cmp_clk never rises: no strobe")
    t_s1 = float(strobes[0])
    before = t < tstep
    done_edges = crossings(t[before], rec["v(done)"][before], half_vdd, "rising")
    if done_edges.size == 0:
        raise MeasError("done never rises before the step")
    t_done = float(done_edges[-1])
    if logic_level(t, rec["v(done)"], tstep, vdd_final, "done") != 1:
        raise MeasError("done is low at the step")

    # OFFSETS AND CYCLES
    if t_s1 - ripple < t_pu:
        raise MeasError(f"raw offset window starts at {t_s1 - ripple:.6g} s, before power-up at {t_pu:.6g} s")
    offset_raw = window_mean(t, vout - vref, t_s1, ripple)
    if tstep - ripple < t_done:
        raise MeasError(f"calibrated offset window starts at {tstep - ripple:.6g} s, before done at {t_done:.6g} s")
    dark_final = window_mean(t, vout, tstep, ripple)
    offset_cal = window_mean(t, vout - vref, tstep, ripple)
    t_settle = settle_time(t[before], vout[before], dark_final, SETTLE_BAND)
    cal_cycles = math.ceil((max(t_done, t_settle) - t_pu) / cycle - CYCLE_TOL)

    # STROBE MARGIN
    i_end = window_mean(t, ibias, tstep, ripple)
    if i_end == 0:
        raise MeasError("bias current is zero before the step")
    t_bias = settle_time(t[before], ibias[before], i_end, BIAS_BAND * abs(i_end))
    strobe_margin = math.floor((t_s1 - t_bias) / cycle + CYCLE_TOL)

    # DAC LINE
    # One-period means of the gate line centred on a grid from power-up to the step, against the last period
    # before the step.
    line_end = window_mean(t, rec["ibdac"], tstep, ripple)
    ut = window_mean(t, rec["ut"], tstep, ripple)
    if not 0.02 < ut < 0.04:
        raise MeasError(f"thermal voltage {ut:.4g} V is outside 0.02 to 0.04 V: no temperature in the record")
    band = ut * math.log(1 + DAC_BAND_LSB / DAC_CODE)
    first, last = t_pu + ripple / 2, tstep - ripple / 2
    if not first < t_s1 < last:
        raise MeasError(f"first strobe at {t_s1:.6g} s lies outside the DAC line's window [{first:.6g}, {last:.6g}] s")
    grid = np.arange(first, last, GRID_STEP)
    line = centred_means(t, rec["ibdac"], ripple, grid)
    t_dac = settle_time(grid, line, line_end, band)
    dac_margin = math.floor((t_s1 - t_dac) / cycle + CYCLE_TOL)
    raw_margin = math.floor((t_s1 - ripple - t_dac) / cycle + CYCLE_TOL)
    line_s1 = centred_means(t, rec["ibdac"], ripple, [t_s1])[0]
    dac_lag = DAC_CODE * math.expm1(abs(line_s1 - line_end) / ut)

    # CODE AND SPAN
    code = sum(logic_level(t, rec[f"v({b})"], tstep, vdd_final, b) << i for i, b in enumerate(BITS))
    half = logic_level(t, rec["v(dh)"], tstep, vdd_final, "dh")
    span = []
    if with_span:
        if t[-1] - ripple < tstep:
            raise MeasError(f"span window starts at {t[-1] - ripple:.6g} s, before the step at {tstep:.6g} s")
        span = [("span_mv", (window_mean(t, vout, t[-1], ripple) - dark_final) * 1e3)]

    return [
        ("cal_cycles", int(cal_cycles)),
        ("offset_raw_mv", offset_raw * 1e3),
        ("offset_cal_mv", offset_cal * 1e3),
        *span,
        ("strobe_margin_cycles", int(strobe_margin)),
        ("trim_margin_lsb", min(code, 63 - code)),
        ("dac_margin_cycles", int(dac_margin)),
        ("raw_margin_cycles", int(raw_margin)),
        ("dac_lag_lsb", dac_lag),
        ("code", code),
        ("half", half),
    ]


if __name__ == "__main__":
    sys.exit(cli.run(BENCH, measure))
