import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from meas.cli import figure_line
from meas.fit import best_fit_line, linearity_pct_fs
from model import fit, params, spice
from model.frontend import FrontEnd

BLOCKS = spice.ROOT / "bench" / "model_blocks.spice"
TOP = spice.ROOT / "bench" / "model_top.spice"
CELLS = ("tr_core", "tr_bias", "tr_trimdac", "tr_comp", "sg13g2_buf_1")
FULL_SCALE = 20e-6
AC_CURRENT = 10e-6                 # ac, supply and noise analyses
TRANSFER_DEGREE = 7                # over the core's whole input, 0 to 30 uA; degree 6 left 0.09 mV there
DYNAMICS_TOP = 1e6                 # poles fitted up to here, about twice the bandwidth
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
# dark, waits for the DAC's line, and steps the light through LEVELS with fast edges. The steps sit a few time
# constants apart, so every edge's settling is in the record as well as the levels.
START_CURRENT = 10e-6
LIGHT_OFF = 1e-6
FIRST_CODE = 4e-6
SETTLE = 12e-6
LEVELS = (6e-6, 20e-6, 12e-6, 2e-6, 16e-6, 9e-6, 18e-6, 0.0)
HOLD = 10e-6
EDGE = 50e-9
END_CODES = (3, 60)                # the ends of the calibrated range
LEAD = 1e-6                        # dark kept at the start of each comparison
SETTLED = 0.05e-3                  # largest drift of the dark level over the 2 us before the steps, V
GRID = 10e-9                       # even grid of the comparison
TRAN_STEP = 10e-9
TRAN_MAX = 50e-9
DAC_NAMES = ("0", "32", "63", "half")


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


# STATIC PART FROM THE BLOCKS

def dac_currents(dac, node):
    """The DAC's currents at codes 0, 32, 63 and of the half cell alone (less code 0), each read at the core's
    node level; dac maps each of DAC_NAMES to (output level, current) of its sweep."""
    current = {}
    for name in DAC_NAMES:
        level, value = dac[name]
        _check(level[0] <= node <= level[-1], f"core's node sits at {node:.4g} V, outside the DAC's sweep "
               f"({level[0]:.3g} to {level[-1]:.3g} V)")
        current[name] = float(np.interp(node, level, value))
    _check(current["0"] < current["32"] < current["63"], "DAC current does not rise with the code ("
           + ", ".join(f"{current[n] * 1e9:.4g}" for n in ("0", "32", "63")) + " nA at codes 0, 32, 63)")
    return current["0"], current["32"], current["63"], current["half"] - current["0"]


def static_fit(core, dac, corner):
    """Params of the static transfer and the trim from the core's sweep and the DAC's, with the small-signal
    parameters still unknown (nan), and the fit's quality. core holds the core's input current 'itotal',
    'v(vout)', its input node 'node' and the reference 'vr'."""
    order = np.argsort(core["itotal"])
    total, vout, node = core["itotal"][order], core["v(vout)"][order], core["node"][order]
    _check(np.all(np.diff(vout) > 0), "core sweep: vout does not rise at every step of the input current")

    # The DAC's output conductance is a few uS, so it is read where the core holds its node at code 32.
    level = float(np.interp(dac["32"][1][0], total, node))
    for _ in range(3):
        i0, i32, i63, ihalf = dac_currents(dac, level)
        level = float(np.interp(i32, total, node))
    _check(ihalf > 0, f"half cell gives {ihalf * 1e9:.3g} nA")
    # Code 0 leaks a few pA either way, which the fit reaches by extrapolating that far.
    lowest, highest = i0, i63 + ihalf + FULL_SCALE
    _check(total[0] <= lowest + 1e-9 and total[-1] >= highest, f"core sweep {total[0] * 1e6:.3g} to "
           f"{total[-1] * 1e6:.3g} uA does not cover {lowest * 1e6:.3g} to {highest * 1e6:.3g} uA")
    dac_lsb, dac_bow = fit.fit_codes(i0, i32, i63)

    dark, rt, bow, residual = fit.fit_transfer(total - i32, vout, FULL_SCALE, TRANSFER_DEGREE)
    span = vout[-1] - vout[0]
    _check(residual <= TRANSFER_RESIDUAL_PCT_FS / 100 * span,
           f"transfer fit leaves {residual * 1e3:.3g} mV, above {TRANSFER_RESIDUAL_PCT_FS} % of the span")
    unknown = math.nan
    static = params.Params(
        corner=corner, full_scale_a=FULL_SCALE, dark_level_v=dark, transresistance_ohm=rt, nonlinearity=bow,
        dac_lsb_a=dac_lsb, dac_bow_a=dac_bow, dac_half_a=ihalf, vref_v=float(core["vr"][0]),
        pole_hz=unknown, pair_hz=unknown, pair_q=unknown, noise_white_a_rthz=unknown, noise_corner_hz=unknown,
        supply_numerator=(unknown,), supply_denominator=(1.0,), supply_reference_hz=SUPPLY_REFERENCE,
        supply_max_hz=unknown, comparator_offset_sigma_v=COMPARATOR_SIGMA)
    quality = {"transfer_residual_mv": residual * 1e3, "node_v": level, "dac_code32_a": i32}
    return static, quality


# SMALL-SIGNAL PART FROM THE WHOLE CIRCUIT

def small_signal_fit(static, ac, supply, noise):
    """Params with the dynamics, noise and supply coupling fitted to the .ac, supply .ac and .noise of tr_top
    at 10 uA and code 32, and the fit's quality."""
    freq = ac["frequency"].real
    pole, pair, q, dyn_error = fit.fit_dynamics(freq, ac["zt"], DYNAMICS_TOP)
    _check(dyn_error <= DYNAMICS_ERROR, f"pole fit misses the transfer by {dyn_error * 100:.3g} % "
           f"up to {DYNAMICS_TOP:g} Hz")
    magnitude_db = 20 * np.log10(np.abs(ac["zt"]) / np.abs(ac["zt"][0]))

    sfreq = supply["frequency"].real
    numerator, denominator, sup_error = fit.fit_rational(sfreq, supply["hs"], SUPPLY_ORDER, SUPPLY_REFERENCE)
    _check(sup_error <= SUPPLY_ERROR, f"supply coupling fit misses by {sup_error * 100:.3g} %")

    white, corner_hz, noise_error = fit.fit_noise(noise["frequency"], noise["inoise"])
    _check(noise_error <= NOISE_ERROR_DB, f"noise fit misses by {noise_error:.3g} dB")

    fitted = dataclasses.replace(
        static, pole_hz=pole, pair_hz=pair, pair_q=q, noise_white_a_rthz=white, noise_corner_hz=corner_hz,
        supply_numerator=numerator, supply_denominator=denominator, supply_max_hz=float(f"{sfreq[-1]:.6g}"))
    quality = {
        "dynamics_error_pct": dyn_error * 100,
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

def compare(tran, model, segment, time, current):
    """Model against transistors over one segment, from LEAD before its first edge to its end, on an even grid.
    Each gain is the least-squares slope of vout against the photocurrent, settling included. The model starts
    from the steady state in the dark at the segment's code, as the transistors do. Also returned: the dark
    level before the steps, vout at the end of each level, and the rms difference in % of the transistors'
    swing."""
    grid = np.linspace(segment.steps - LEAD, segment.end, int(round((segment.end - segment.steps + LEAD) / GRID)) + 1)
    fine = np.interp(grid, time, current)
    _check(np.max(np.abs(np.interp(grid, tran["time"], tran["iph"]) - fine)) < 1e-12,
           f"photocurrent of the transient is not the record in segment {segment.name}")
    dark, before = np.interp([segment.steps, segment.steps - 2e-6], tran["time"], tran["v(vout)"])
    _check(abs(dark - before) <= SETTLED, f"dark level at code {segment.code} still moves "
           f"{abs(dark - before) * 1e3:.3g} mV in the 2 us before the steps")
    transistors = np.interp(grid, tran["time"], tran["v(vout)"])
    behavioural = model.respond(grid, fine, segment.code, segment.half)
    ends = segment.steps + HOLD * np.arange(1, len(LEVELS) + 1) - GRID
    return {
        "gain_transistors_ohm": best_fit_line(fine, transistors)[0],
        "gain_model_ohm": best_fit_line(fine, behavioural)[0],
        "dark_transistors_v": float(dark),
        "dark_model_v": float(model.dark(segment.code, segment.half)),
        "settled_transistors_v": [float(v) for v in np.interp(ends, grid, transistors)],
        "settled_model_v": [float(v) for v in np.interp(ends, grid, behavioural)],
        "track_err_pct": 100 * float(np.sqrt(np.mean((behavioural - transistors) ** 2))) / float(np.ptp(transistors)),
    }


def gain_error_pct(transistors, behavioural):
    """|G_model - G_transistors| / |G_transistors| in %."""
    return abs(behavioural - transistors) / abs(transistors) * 100


def main():
    run_dir, header, netlist, corner = _environment()

    # BLOCKS
    spice.write_deck(BLOCKS, header, netlist, run_dir / "model_blocks.sp")
    spice.run(run_dir / "model_blocks.sp", run_dir / "model_blocks.log")
    core = spice.read(run_dir / "model_core.raw", ["itotal", "v(vout)", "node", "vr"], min_points=41)
    dac = {}
    for name in DAC_NAMES:
        record = spice.read(run_dir / f"model_dac{name}.raw", ["v(level)", "idac"], min_points=11)
        dac[name] = (record["v(level)"], record["idac"])
    static, static_quality = static_fit(core, dac, corner)
    searched = FrontEnd(static).search()

    # WHOLE CIRCUIT
    segments, time, current = plan(searched.code)
    write_record(run_dir / "record.spice", segments, time, current)
    spice.write_deck(TOP, header, netlist, run_dir / "model_top.sp")
    spice.run(run_dir / "model_top.sp", run_dir / "model_top.log")
    ac = spice.read(run_dir / "model_ac.raw", ["frequency", "zt"], complex_ok=True, min_points=20)
    supply = spice.read(run_dir / "model_supply.raw", ["frequency", "hs"], complex_ok=True, min_points=20)
    noise = spice.read(run_dir / "model_noise.raw", ["frequency", "inoise"], min_points=10)
    fitted, small_quality = small_signal_fit(static, ac, supply, noise)
    model = FrontEnd(fitted)

    # COMPARISON
    tran = spice.read(run_dir / "model_tran.raw", ["time", "iph", "v(vout)"], min_points=100)
    _check(abs(tran["time"][-1] - time[-1]) < 1e-9, f"transient ends at {tran['time'][-1]:.6g} s, "
           f"not at {time[-1]:.6g} s")
    results = {s.name: compare(tran, model, s, time, current) for s in segments}
    errors = {name: gain_error_pct(r["gain_transistors_ohm"], r["gain_model_ohm"]) for name, r in results.items()}
    settled = max(np.max(np.abs(np.subtract(r["settled_model_v"], r["settled_transistors_v"])))
                  for r in results.values())

    params.save(fitted, run_dir / "params.json", notes={
        **static_quality, **small_quality,
        "comparator_offset_sigma_v": "the comp_offset row's sigma budget; this bench runs no mismatch",
        "steps": {s.name: {"code": s.code, "half": s.half, **results[s.name]} for s in segments}})

    static_current = np.linspace(0, FULL_SCALE, 41)
    figures = [
        ("gain_err_pct", max(errors.values())),
        *((f"gain_err_{name}_pct", error) for name, error in errors.items()),
        ("settled_err_mv", settled * 1e3),
        ("dark_err_mv", max(abs(r["dark_model_v"] - r["dark_transistors_v"]) for r in results.values()) * 1e3),
        ("track_err_pct", max(r["track_err_pct"] for r in results.values())),
        ("cal_code", searched.code),
        ("rt_10u_err_pct", gain_error_pct(small_quality["transistor_rt_10u_ohm"], float(model.slope(AC_CURRENT)))),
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
