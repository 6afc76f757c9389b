"""Trip point, kick and idle current of the compos bench's binary search.

Each strobe's trial is vout - vref at the pins 1 ns before its rising edge, and its decision is outp 20 ns before
the strobe falls. As in the logic's search, the last bracket lies between the last trial decided low and the
last decided high, and the trip point is its middle. Timing, kick and the winning node's level are read at the
decision whose trial lies nearest the trip point.
"""

import sys

import numpy as np

if __package__ in (None, ""):  # run as a file: python3 meas/post_compos.py
    from pathlib import Path
    sys.path[0] = str(Path(__file__).resolve().parent.parent)

from meas import MeasError, cli
from meas.fit import crossings, value_at, window_mean
from meas.raw import check_time, read_raw

BENCH = "compos"
LOOK = 1e-9          # s, trial read before the strobe's edge
HOLD = 20e-9         # s, decision read before the strobe falls
SPLIT = 0.1          # share of the supply at which the StrongARM outputs count as parted


def decisions(t, clk, outp, vdd):
    """[(rising edge, falling edge, decision 0 or 1)] of every strobe, in order."""
    rises = crossings(t, clk, vdd / 2, "rising")
    falls = crossings(t, clk, vdd / 2, "falling")
    out = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasError(f"the strobe that rises at {rise:.6g} s never falls")
        fall = float(later[0])
        level = value_at(t, outp, fall - HOLD)
        if level <= 0.3 * vdd:
            out.append((float(rise), fall, 0))
        elif level >= 0.7 * vdd:
            out.append((float(rise), fall, 1))
        else:
            raise MeasError(f"outp = {level:.3g} V before the strobe falls at {fall:.6g} s: no decision")
    return out


def last_bracket(trials, decided):
    """(low, high): the last trial decided low and the last decided high."""
    lows = [x for x, d in zip(trials, decided) if d == 0]
    highs = [x for x, d in zip(trials, decided) if d == 1]
    if not lows:
        raise MeasError(f"every decision was high: the trip point lies below the lowest trial, "
                        f"{min(trials) * 1e3:.4g} mV")
    if not highs:
        raise MeasError(f"every decision was low: the trip point lies above the highest trial, "
                        f"{max(trials) * 1e3:.4g} mV")
    return lows[-1], highs[-1]


def measure(argv=None):
    p = cli.parser(BENCH, __doc__)
    p.add_argument("--decisions", type=int, default=7, help="strobes of the search (7)")
    p.add_argument("--idle", type=float, default=4e-6, help="idle window at the record's end, s (4e-6)")
    args = p.parse_args(argv)
    names = ["time", "v(vsup)", "inp", "inn", "gp", "gn", "clk", "outp", "xp", "xn", "idle"]
    rec = read_raw(cli.raw_path(args, BENCH), names)
    t = check_time(rec["time"])
    vdd = float(rec["v(vsup)"][0])
    if not vdd > 0:
        raise MeasError(f"supply {vdd:.3g} V at the start: no supply")

    # TRIALS AND DECISIONS
    strobes = decisions(t, rec["clk"], rec["outp"], vdd)
    if len(strobes) != args.decisions:
        raise MeasError(f"{len(strobes)} strobes in the record, {args.decisions} expected")
    pins = rec["inp"] - rec["inn"]
    trials = [value_at(t, pins, rise - LOOK) for rise, _, _ in strobes]
    low, high = last_bracket(trials, [d for _, _, d in strobes])
    trip = (low + high) / 2

    # NEAREST DECISION
    k = int(np.argmin(np.abs(np.asarray(trials) - trip)))
    rise, fall, _ = strobes[k]
    inside = (t > rise) & (t < fall)
    parted = np.abs(rec["xp"] - rec["xn"])
    split = crossings(t[inside], parted[inside], SPLIT * vdd, "rising")
    winner = np.maximum(rec["xp"], rec["xn"])
    won = crossings(t[inside], winner[inside], vdd / 2, "rising")
    if split.size == 0 or won.size == 0:
        raise MeasError(f"the StrongARM outputs never part in the strobe at {rise:.6g} s")
    t_look, t_dec = rise - LOOK, float(split[0])

    def move(name):
        return value_at(t, rec[name], t_dec) - value_at(t, rec[name], t_look)

    kick_inp, kick_inn = move("inp"), move("inn")

    # IDLE
    t_end = float(t[-1])
    if t_end - args.idle < strobes[-1][1]:
        raise MeasError(f"idle window from {t_end - args.idle:.6g} s starts before the last strobe falls")
    idle = window_mean(t, rec["idle"], t_end, args.idle)

    return [
        ("offset_mv", trip * 1e3),
        ("bracket_mv", (high - low) * 1e3),
        ("tdec_ns", (float(won[0]) - rise) * 1e9),
        ("kick_inp_mv", kick_inp * 1e3),
        ("kick_inn_mv", kick_inn * 1e3),
        ("kick_pins_mv", abs(kick_inp - kick_inn) * 1e3),
        ("kick_diff_mv", abs(move("gp") - move("gn")) * 1e3),
        ("xwin_v", value_at(t, winner, fall - HOLD)),
        ("idle_ua", idle * 1e6),
    ]


if __name__ == "__main__":
    sys.exit(cli.run(BENCH, measure))
