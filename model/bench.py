import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas.cli import figure_line
from meas.fit import best_fit_line, linearity_pct_fs
from model import fit, params, spice
from model.frontend import FrontEnd

BLOCKS = spice.ROOT / "bench" / "model_blocks.spice"
CORE = spice.ROOT / "bench" / "model_core.spice"
TOP = spice.ROOT / "bench" / "model_top.spice"
CELLS = ("tr_core", "tr_bias", "tr_trimdac", "tr_comp", "sg13g2_buf_1")
FULL_SCALE = 20e-6
MID_CODE = 32                      # the only DAC state the static fit sees
TOP_CODE = 63
AC_CURRENT = 10e-6                 # ac, supply and noise analyses
TRANSFER_DEGREE = 7                # over every code's window, about 29 uA; degree 6 left 0.09 mV there
DYNAMICS_TOP = 1e6                 # poles fitted up to here, about twice the bandwidth
FALL_LIGHT = 20e-6                 # the slew rate's fall: full scale to the dark at code 32
FALL_EDGE = 5e-6                   # well after the comparator's latch has settled in the core deck
FALL_SHARES = (0.6, 0.4)           # part of the fall over which its rate is read
SUPPLY_ORDER = 3
SUPPLY_REFERENCE = 1e6

# Comparator offset: the sigma budget that compos holds at every corner, because this bench runs no mismatch.
COMPARATOR_SIGMA = 1.7e-3

# SANITY OF THE FITS
TRANSFER_RESIDUAL_PCT_FS = 0.05
DYNAMICS_ERROR = 0.05
NOISE_ERROR_DB = 1.5
SUPPLY_ERROR = 0.1

# STEPS ON THE TRANSISTORS
# The transient starts at 10 uA, goes dark, and then runs one segment a code. Each segment sets its code in the
# dark, waits for the DAC's line, and steps the light through LEVELS with fast edges. Every level settles within
# its hold, and the gain is read from those settled levels; the edges between them are what the tracking compares.
START_CURRENT = 10e-6
LIGHT_OFF = 1e-6
FIRST_CODE = 4e-6
SETTLE = 12e-6
LEVELS = (6e-6, 20e-6, 12e-6, 2e-6, 16e-6, 9e-6, 18e-6, 0.0)
HOLD = 10e-6
EDGE = 50e-9
END_CODES = (3, 60)                # the ends of the calibrated range
LEAD = 1e-6                        # dark kept at the start of each comparison
SETTLED = 0.05e-3                  # largest drift of a settled level over DRIFT before it is read, V
DRIFT = 2e-6
SMALLEST_STEP = 10e-3              # a step's height on either side, below which it is not normalised, V
GRID = 10e-9                       # even grid of the comparison
TRAN_STEP = 10e-9
TRAN_MAX = 50e-9


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Segment:
    name: str
    code: int
    half: int
    start: float                   # code set here, in the dark
    steps: float                   # first edge
    end: float


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
    run_dir, header, netlist, corner = (os.environ[n] for n in names)
    text = Path(netlist).read_text()
    absent = [c for c in CELLS if f".subckt {c.lower()} " not in text.lower()]
    if absent:
        raise BenchError(f"{netlist}: no subcircuit for {', '.join(absent)}")
    return Path(run_dir), Path(header), Path(netlist), corner


def _check(condition, message):
    if not condition:
        raise BenchError(message)


def _crossing(freq, level_db, target_db):
    """First frequency where level_db falls through target_db, interpolated on log f."""
    below = np.nonzero(level_db < target_db)[0]
    _check(below.size > 0 and below[0] > 0, f"response never falls through {target_db:.3g} dB")
    k = below[0]
    share = (level_db[k - 1] - target_db) / (level_db[k - 1] - level_db[k])
    return float(10 ** (math.log10(freq[k - 1]) + share * math.log10(freq[k] / freq[k - 1])))


# STATIC PART AT CODE 32

def static_fit(core, corner):
    """Params of the static transfer and the trim from the core with its DAC at code 32, swept in light, with
    the dynamics, noise and supply coupling still unknown (nan), and the fit's quality. core holds the light
    'iph', 'v(vout)', the DAC's current 'idac', the input node 'node' and the reference 'vr'. Every other
    code is the code-32 current scaled by its share of units, so the half cell is half a unit."""
    order = np.argsort(core["iph"])
    light, vout, idac, node = (core[name][order] for name in ("iph", "v(vout)", "idac", "node"))
    _check(np.all(np.diff(vout) > 0), "core sweep: vout does not rise at every step of the light")
    _check(light[0] <= 0 <= light[-1], f"core sweep {light[0] * 1e6:.3g} to {light[-1] * 1e6:.3g} uA "
           "does not hold the dark")
    current = float(np.interp(0.0, light, idac))
    _check(current > 0, f"DAC sinks {current * 1e9:.3g} nA at code {MID_CODE}")
    lsb = current / MID_CODE

    # From code 0 in the dark to full scale above code 63 with its half cell; 1 nA of slack on each end.
    lowest, highest = -MID_CODE * lsb, (TOP_CODE + 0.5 - MID_CODE) * lsb + FULL_SCALE
    _check(light[0] <= lowest + 1e-9 and light[-1] >= highest - 1e-9, f"core sweep {light[0] * 1e6:.4g} to "
           f"{light[-1] * 1e6:.4g} uA does not cover {lowest * 1e6:.4g} to {highest * 1e6:.4g} uA")

    dark, rt, bow, residual = fit.fit_transfer(light, vout, FULL_SCALE, TRANSFER_DEGREE)
    span = vout[-1] - vout[0]
    _check(residual <= TRANSFER_RESIDUAL_PCT_FS / 100 * span,
           f"transfer fit leaves {residual * 1e3:.3g} mV, above {TRANSFER_RESIDUAL_PCT_FS} % of the span")
    unknown = math.nan
    static = params.Params(
        corner=corner, full_scale_a=FULL_SCALE, dark_level_v=dark, transresistance_ohm=rt, nonlinearity=bow,
        dac_lsb_a=lsb, dac_bow_a=0.0, dac_half_a=lsb / 2, vref_v=float(core["vr"][0]),
        pole_hz=unknown, pair_hz=unknown, pair_q=unknown, fall_slew_v_s=unknown, noise_white_a_rthz=unknown,
        noise_corner_hz=unknown,
        supply_numerator=(unknown,), supply_denominator=(1.0,), supply_reference_hz=SUPPLY_REFERENCE,
        supply_max_hz=unknown, comparator_offset_sigma_v=COMPARATOR_SIGMA)
    quality = {"transfer_residual_mv": residual * 1e3, "node_v": float(np.interp(0.0, light, node)),
               "dac_code32_a": current}
    return static, quality


# DYNAMICS ON THE CORE ALONE

def dynamics_fit(static, ac, fall):
    """Params with the poles fitted to the .ac of the core alone at 10 uA and code 32's current, the slew rate
    of its fall from full scale, and the fits' quality."""
    pole, pair, q, error = fit.fit_dynamics(ac["frequency"].real, ac["zt"], DYNAMICS_TOP)
    _check(error <= DYNAMICS_ERROR, f"pole fit misses the core's transfer by {error * 100:.3g} % "
           f"up to {DYNAMICS_TOP:g} Hz")
    slew = fall_slew(fall, MID_CODE * static.dac_lsb_a)
    fitted = dataclasses.replace(static, pole_hz=pole, pair_hz=pair, pair_q=q, fall_slew_v_s=slew)
    return fitted, {"dynamics_error_pct": error * 100, "core_rt_10u_ohm": float(abs(ac["zt"][0]))}


def fall_slew(fall, dac_current):
    """S, the mean rate of vout's fall between FALL_SHARES of its height, after the light of the core alone
    falls from full scale to the dark at code 32 at FALL_EDGE. fall holds 'time', 'iph' and 'v(vout)'."""
    time, light, vout = fall["time"], fall["iph"], fall["v(vout)"]
    high, low = FALL_LIGHT + dac_current, dac_current
    _check(abs(np.interp(FALL_EDGE, time, light) - high) < 1e-9 and abs(light[-1] - low) < 1e-9,
           f"light of the fall is not {high * 1e6:.4g} to {low * 1e6:.4g} uA")
    before = float(np.interp(FALL_EDGE, time, vout))
    after = float(vout[-1])
    drift = max(abs(before - np.interp(FALL_EDGE - DRIFT, time, vout)),
                abs(after - np.interp(time[-1] - DRIFT, time, vout)))
    _check(drift <= SETTLED, f"vout of the fall still moves {drift * 1e3:.3g} mV before or after it")
    _check(before - after >= SMALLEST_STEP, f"vout falls only {(before - after) * 1e3:.3g} mV from full scale")
    moments = []
    for share in FALL_SHARES:
        level = after + share * (before - after)
        k = np.nonzero((time > FALL_EDGE) & (vout <= level))[0][0]
        moments.append(time[k - 1] + (vout[k - 1] - level) / (vout[k - 1] - vout[k]) * (time[k] - time[k - 1]))
    return float((FALL_SHARES[0] - FALL_SHARES[1]) * (before - after) / (moments[1] - moments[0]))


def write_core_input(path, dac_current):
    """vctl at 10 uA of light plus the DAC's current at code 32 for the .ac, then falling from full scale to the
    dark at code 32 for the transient, with its times."""
    level, high, low = ((light + dac_current) * 1e6 for light in (AC_CURRENT, FALL_LIGHT, 0.0))
    edge = FALL_EDGE + EDGE
    stop = FALL_EDGE + HOLD
    lines = [f"vctl ctl 0 dc {level:.9g} ac 1 pwl(0 {high:.9g} {FALL_EDGE:.9g} {high:.9g} {edge:.9g} {low:.9g})",
             f".csparam tstep = {TRAN_STEP:.9g}", f".csparam tmax = {TRAN_MAX:.9g}",
             f".csparam tstop = {stop:.9g}"]
    Path(path).write_text("\n".join(lines) + "\n")


# NOISE AND SUPPLY COUPLING FROM THE WHOLE CIRCUIT

def coupling_fit(fitted, ac, supply, noise):
    """Params with the noise and supply coupling fitted to the .noise and supply .ac of tr_top at 10 uA and
    code 32, where the DAC's own noise and supply paths reach the input, and the fit's quality. ac, the
    transfer of tr_top, is only read for its figures."""
    freq = ac["frequency"].real
    magnitude_db = 20 * np.log10(np.abs(ac["zt"]) / np.abs(ac["zt"][0]))

    sfreq = supply["frequency"].real
    numerator, denominator, sup_error = fit.fit_rational(sfreq, supply["hs"], SUPPLY_ORDER, SUPPLY_REFERENCE)
    _check(sup_error <= SUPPLY_ERROR, f"supply coupling fit misses by {sup_error * 100:.3g} %")

    white, corner_hz, noise_error = fit.fit_noise(noise["frequency"], noise["inoise"])
    _check(noise_error <= NOISE_ERROR_DB, f"noise fit misses by {noise_error:.3g} dB")

    fitted = dataclasses.replace(
        fitted, noise_white_a_rthz=white, noise_corner_hz=corner_hz,
        supply_numerator=numerator, supply_denominator=denominator, supply_max_hz=float(f"{sfreq[-1]:.6g}"))
    quality = {
        "supply_error_pct": sup_error * 100,
        "noise_error_db": noise_error,
        "transistor_rt_10u_ohm": float(abs(ac["zt"][0])),
        "transistor_in_1k_pa_rthz": float(np.interp(3.0, np.log10(noise["frequency"]), noise["inoise"])) * 1e12,
        "transistor_bw_khz": _crossing(freq, magnitude_db, -10 * math.log10(2)) / 1e3,
        "transistor_psrr_100k_db": -float(np.interp(5.0, np.log10(sfreq), 20 * np.log10(np.abs(supply["hs"])))),
    }
    return fitted, quality


# STEP RECORD

def plan(cal_code):
    """Segments at codes 3 and 60 and at the searched code with its half cell, and the photocurrent's PWL
    knots (time, current) over the whole transient."""
    cases = [(f"code{c}", c, 0) for c in END_CODES] + [("cal", cal_code, 1)]
    knots = [(0.0, START_CURRENT), (LIGHT_OFF, 0.0)]
    segments = []
    start = FIRST_CODE
    for name, code, half in cases:
        steps = start + SETTLE
        previous = 0.0
        for k, level in enumerate(LEVELS):
            edge = steps + k * HOLD
            knots += [(edge, previous), (edge + EDGE, level)]
            previous = level
        end = steps + len(LEVELS) * HOLD
        segments.append(Segment(name, code, half, start, steps, end))
        start = end
    knots.append((start, 0.0))
    time, current = (np.array(v) for v in zip(*knots))
    return segments, time, current


def _bits(code, half):
    return [(code >> bit) & 1 for bit in range(6)] + [half]


def write_record(path, segments, time, current):
    """vctl with the photocurrent's PWL, and the code times and bit levels the deck's alters read."""
    lines = ["vctl ctl 0 dc 0 ac 1 pwl(" + " ".join(f"{t:.9g} {i * 1e6:.9g}" for t, i in zip(time, current)) + ")",
             f".csparam tstep = {TRAN_STEP:.9g}", f".csparam tmax = {TRAN_MAX:.9g}",
             f".csparam tstop = {time[-1]:.9g}"]
    states = [_bits(32, 0)] + [_bits(s.code, s.half) for s in segments]
    for k, segment in enumerate(segments, 1):
        lines += [f".csparam t{k} = {segment.start:.9g}", f".csparam e{k} = {segment.start + 1e-9:.9g}"]
    for k, bits in enumerate(states):
        for name, bit in zip(["0", "1", "2", "3", "4", "5", "h"], bits):
            lines.append(f".csparam b{name}s{k} = {{{bit}*vdd}}")
    Path(path).write_text("\n".join(lines) + "\n")


# COMPARISON

def _moment(hold):
    return "the first edge" if hold == 0 else f"the end of level {hold} ({LEVELS[hold - 1] * 1e6:.3g} uA)"


def compare(tran, model, segment, time, current):
    """Model against transistors over one segment. The gains are the best-fit slopes of the settled levels
    against the light: vout in the dark before the first edge and at the end of each hold, on the transistors,
    and the model's static transfer at the same light. The tracking compares the step responses, each
    normalised to its own side's settled levels so that a static error does not enter it: over each hold,
    n = (v - S_before)/(S_after - S_before), and the figure is the rms of n_model - n_transistors over the
    segment's holds, in %. The model starts from its steady state in the dark at the segment's code."""
    grid = np.linspace(segment.steps - LEAD, segment.end, int(round((segment.end - segment.steps + LEAD) / GRID)) + 1)
    fine = np.interp(grid, time, current)
    _check(np.max(np.abs(np.interp(grid, tran["time"], tran["iph"]) - fine)) < 1e-12,
           f"photocurrent of the transient is not the record in segment {segment.name}")

    # SETTLED LEVELS
    light = np.array((0.0, *LEVELS))
    ends = segment.steps + HOLD * np.arange(light.size) - GRID
    settled = np.interp(ends, tran["time"], tran["v(vout)"])
    drift = settled - np.interp(ends - DRIFT, tran["time"], tran["v(vout)"])
    worst = int(np.argmax(np.abs(drift)))
    _check(abs(drift[worst]) <= SETTLED, f"vout at code {segment.code} still moves {abs(drift[worst]) * 1e3:.3g} "
           f"mV in the {DRIFT * 1e6:.3g} us before {_moment(worst)}")
    static = np.asarray(model.transfer(light, segment.code, segment.half), dtype=float)

    # TRACKING OF THE STEPS
    transistors = np.interp(grid, tran["time"], tran["v(vout)"])
    behavioural = model.respond(grid, fine, segment.code, segment.half)
    inside = grid >= segment.steps
    hold = np.minimum(((grid[inside] - segment.steps) / HOLD).astype(int), len(LEVELS) - 1)
    normalised = []
    for side, wave, levels in (("transistors", transistors, settled), ("model", behavioural, static)):
        heights = np.diff(levels)
        _check(np.min(np.abs(heights)) >= SMALLEST_STEP, f"a step of the {side} at code {segment.code} is only "
               f"{np.min(np.abs(heights)) * 1e3:.3g} mV high")
        normalised.append((wave[inside] - levels[hold]) / heights[hold])
    tracking = 100 * float(np.sqrt(np.mean((normalised[1] - normalised[0]) ** 2)))

    return {
        "gain_transistors_ohm": best_fit_line(light, settled)[0],
        "gain_model_ohm": best_fit_line(light, static)[0],
        "dark_transistors_v": float(settled[0]),
        "dark_model_v": float(static[0]),
        "settled_transistors_v": [float(v) for v in settled],
        "settled_model_v": [float(v) for v in static],
        "track_err_pct": tracking,
    }


def gain_error_pct(transistors, behavioural):
    """|G_model - G_transistors| / |G_transistors| in %."""
    return abs(behavioural - transistors) / abs(transistors) * 100


def state_of(log):
    """Largest node difference, in mV, between model_top's operating point and the transient from it."""
    found = re.findall(r"^state_mv\s*=\s*(\S+)", Path(log).read_text(errors="replace"), re.M)
    _check(len(found) == 1, f"{log}: {len(found)} state_mv lines where the state check prints one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{log}: state_mv '{found[0]}' is no number") from None
    _check(math.isfinite(value), f"{log}: state_mv is {value}")
    return value


def main():
    run_dir, header, netlist, corner = _environment()

    # STATIC PART AT CODE 32
    spice.write_deck(BLOCKS, header, netlist, run_dir / "model_blocks.sp")
    spice.run(run_dir / "model_blocks.sp", run_dir / "model_blocks.log")
    core = spice.read(run_dir / "model_static.raw", ["iph", "v(vout)", "idac", "node", "vr"], min_points=41)
    static, static_quality = static_fit(core, corner)
    searched = FrontEnd(static).search()

    # DYNAMICS ON THE CORE ALONE
    write_core_input(run_dir / "core_input.spice", static_quality["dac_code32_a"])
    spice.write_deck(CORE, header, netlist, run_dir / "model_core.sp")
    spice.run(run_dir / "model_core.sp", run_dir / "model_core.log")
    core_ac = spice.read(run_dir / "model_core_ac.raw", ["frequency", "zt"], complex_ok=True, min_points=20)
    core_fall = spice.read(run_dir / "model_core_fall.raw", ["time", "iph", "v(vout)"], min_points=100)
    fitted, dynamics_quality = dynamics_fit(static, core_ac, core_fall)

    # WHOLE CIRCUIT
    segments, time, current = plan(searched.code)
    write_record(run_dir / "record.spice", segments, time, current)
    spice.write_deck(TOP, header, netlist, run_dir / "model_top.sp")
    spice.run(run_dir / "model_top.sp", run_dir / "model_top.log")
    state_mv = state_of(run_dir / "model_top.log")
    ac = spice.read(run_dir / "model_ac.raw", ["frequency", "zt"], complex_ok=True, min_points=20)
    supply = spice.read(run_dir / "model_supply.raw", ["frequency", "hs"], complex_ok=True, min_points=20)
    noise = spice.read(run_dir / "model_noise.raw", ["frequency", "inoise"], min_points=10)
    fitted, coupling_quality = coupling_fit(fitted, ac, supply, noise)
    model = FrontEnd(fitted)

    # COMPARISON
    tran = spice.read(run_dir / "model_tran.raw", ["time", "iph", "v(vout)"], min_points=100)
    _check(abs(tran["time"][-1] - time[-1]) < 1e-9, f"transient ends at {tran['time'][-1]:.6g} s, "
           f"not at {time[-1]:.6g} s")
    results = {s.name: compare(tran, model, s, time, current) for s in segments}
    errors = {name: gain_error_pct(r["gain_transistors_ohm"], r["gain_model_ohm"]) for name, r in results.items()}
    tracking = {name: r["track_err_pct"] for name, r in results.items()}
    settled = max(np.max(np.abs(np.subtract(r["settled_model_v"], r["settled_transistors_v"])))
                  for r in results.values())

    params.save(fitted, run_dir / "params.json", notes={
        **static_quality, **dynamics_quality, **coupling_quality,
        "comparator_offset_sigma_v": "the comp_offset row's sigma budget; this bench runs no mismatch",
        "steps": {s.name: {"code": s.code, "half": s.half, **results[s.name]} for s in segments}})

    static_current = np.linspace(0, FULL_SCALE, 41)
    figures = [
        ("gain_err_pct", max(errors.values())),
        *((f"gain_err_{name}_pct", error) for name, error in errors.items()),
        ("settled_err_mv", settled * 1e3),
        ("dark_err_mv", max(abs(r["dark_model_v"] - r["dark_transistors_v"]) for r in results.values()) * 1e3),
        ("track_err_pct", max(tracking.values())),
        *((f"track_err_{name}_pct", error) for name, error in tracking.items()),
        ("cal_code", searched.code),
        ("state_mv", state_mv),
        ("rt_10u_err_pct", gain_error_pct(coupling_quality["transistor_rt_10u_ohm"],
                                          float(model.slope(AC_CURRENT)))),
        ("gain_kohm", model.gain() / 1e3),
        ("rt_dark_kohm", fitted.transresistance_ohm / 1e3),
        ("dark_mv", fitted.dark_level_v * 1e3),
        ("lsb_mv", model.lsb_v() * 1e3),
        ("ilsb_na", fitted.dac_lsb_a * 1e9),
        ("lin_pct_fs", linearity_pct_fs(static_current, model.transfer(static_current))),
        ("in_white_pa_rthz", fitted.noise_white_a_rthz * 1e12),
        ("in_1k_pa_rthz", math.sqrt(model.input_noise_psd(1e3)) * 1e12),
        ("flicker_corner_hz", fitted.noise_corner_hz),
        ("bw_khz", model.bandwidth_hz() / 1e3),
        ("bw_top_khz", coupling_quality["transistor_bw_khz"]),
        ("fall_slew_v_us", fitted.fall_slew_v_s / 1e6),
        ("psrr_1k_db", float(model.supply_rejection_db(1e3))),
        ("psrr_100k_db", float(model.supply_rejection_db(100e3))),
    ]
    print("\n".join(figure_line(name, value) for name, value in figures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, fit.FitError, params.ParamError, OSError, ValueError) as err:
        print(f"model: error: {err}", file=sys.stderr)
        sys.exit(1)
