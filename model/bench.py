import math
import os
import sys
from pathlib import Path

import numpy as np

from meas.cli import figure_line
from meas.fit import best_fit_line, linearity_pct_fs
from model import fit, params, records, spice
from model.frontend import FrontEnd

TEMPLATE = spice.ROOT / "bench" / "model_blocks.spice"
CELLS = ("tr_core", "tr_bias", "tr_trimdac", "tr_comp", "sg13g2_buf_1")
FULL_SCALE = 20e-6
AC_CURRENT = 10e-6                 # ac, supply and noise analyses
TRANSFER_DEGREE = 6                # a cubic left 8 % of the deviation from the line unfitted
RECORD_STEP = 4e-6                 # PWL points of the transistor record
TRAN_STEP = 2e-6
# Prelude of the transient, as in the deck: 10 uA at the start, off by 5 us, then (code, end of its slot) in
# the dark, then the light comes up.
START_CURRENT = 10e-6
LIGHT_OFF = 5e-6
DARK_SLOTS = ((32, 20e-6), (0, 30e-6), (63, 70e-6), (32, 110e-6))
LIGHT_ON = 110e-6
RECORD_START = 120e-6
SETTLED = 0.05e-3                  # largest drift of a dark level over its slot's last 2 us, V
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


class BenchError(Exception):
    pass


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


def _write_photocurrent(path, time, current):
    points = " ".join(f"{t + RECORD_START:.9g} {i * 1e6:.9g}" for t, i in zip(time, current))
    path.write_text(
        f"vctl ctl 0 dc 0 ac 1 pwl(0 {START_CURRENT * 1e6:.9g} {LIGHT_OFF:.9g} 0 {LIGHT_ON:.9g} 0 {points})\n"
        f".csparam tstep = {TRAN_STEP:.9g}\n"
        f".csparam tstop = {time[-1] + RECORD_START:.9g}\n")


def _crossing(freq, level_db, target_db):
    """First frequency where level_db falls through target_db, interpolated on log f."""
    below = np.nonzero(level_db < target_db)[0]
    _check(below.size > 0 and below[0] > 0, f"response never falls through {target_db:.3g} dB")
    k = below[0]
    share = (level_db[k - 1] - target_db) / (level_db[k - 1] - level_db[k])
    return float(10 ** (math.log10(freq[k - 1]) + share * math.log10(freq[k] / freq[k - 1])))


def _check(condition, message):
    if not condition:
        raise BenchError(message)


def dark_levels(tran):
    """vout at the end of each dark slot of the prelude; a level still drifting is refused."""
    levels = []
    for code, slot_end in DARK_SLOTS:
        end = slot_end - 1e-6
        level, before = np.interp([end, end - 2e-6], tran["time"], tran["v(vout)"])
        _check(abs(level - before) <= SETTLED, f"dark level at code {code} still moves "
               f"{abs(level - before) * 1e3:.3g} mV in the last 2 us of its slot")
        levels.append(float(level))
    return levels


def characterise(run_dir, corner, tran):
    """Fit the parameters to the block simulations in run_dir."""
    dc = spice.read(run_dir / "model_dc.raw", ["iph", "v(vout)"], min_points=21)
    order = np.argsort(dc["iph"])
    iph, vout = dc["iph"][order], dc["v(vout)"][order]
    _check(iph[0] == 0 and abs(iph[-1] - FULL_SCALE) < 1e-12,
           f"dc sweep runs from {iph[0]:.3g} to {iph[-1]:.3g} A, not over 0 to {FULL_SCALE:.3g} A")
    _check(np.all(np.diff(vout) > 0), "dc sweep: vout does not rise at every step of the photocurrent")
    dark, rt, bow, residual = fit.fit_transfer(iph, vout, FULL_SCALE, TRANSFER_DEGREE)
    span = vout[-1] - vout[0]
    _check(residual <= TRANSFER_RESIDUAL_PCT_FS / 100 * span,
           f"transfer fit leaves {residual * 1e3:.3g} mV, above {TRANSFER_RESIDUAL_PCT_FS} % of the span")

    dark32, dark0, dark63, dark32_again = dark_levels(tran)
    for level in (dark32, dark32_again):
        _check(abs(level - vout[0]) <= SETTLED, f"dark level at code 32 is {level:.6g} V in the transient but "
               f"{vout[0]:.6g} V in the dc sweep")
    lsb, lsb_bow = fit.fit_dark_codes(dark0, vout[0], dark63)
    _check(dark0 < vout[0] < dark63, f"dark level does not rise with the code ({dark0:.4g}, {vout[0]:.4g}, "
           f"{dark63:.4g} V at codes 0, 32, 63)")

    ac = spice.read(run_dir / "model_ac.raw", ["frequency", "zt"], complex_ok=True, min_points=20)
    freq = ac["frequency"].real
    slope = float(np.interp(AC_CURRENT, iph[1:-1], np.gradient(vout, iph)[1:-1]))
    _check(abs(abs(ac["zt"][0]) / slope - 1) < 0.02, f"transresistance {abs(ac['zt'][0]):.5g} ohm at "
           f"{freq[0]:g} Hz against {slope:.5g} ohm from the dc sweep at {AC_CURRENT * 1e6:g} uA")
    pole, pair, q, dyn_error = fit.fit_dynamics(freq, ac["zt"], DYNAMICS_TOP)
    magnitude_db = 20 * np.log10(np.abs(ac["zt"]) / np.abs(ac["zt"][0]))
    _check(dyn_error <= DYNAMICS_ERROR, f"pole fit misses the transfer by {dyn_error * 100:.3g} % "
           f"up to {DYNAMICS_TOP:g} Hz")

    supply = spice.read(run_dir / "model_supply.raw", ["frequency", "hs"], complex_ok=True, min_points=20)
    sfreq = supply["frequency"].real
    numerator, denominator, sup_error = fit.fit_rational(sfreq, supply["hs"], SUPPLY_ORDER, SUPPLY_REFERENCE)
    _check(sup_error <= SUPPLY_ERROR, f"supply coupling fit misses by {sup_error * 100:.3g} %")

    noise = spice.read(run_dir / "model_noise.raw", ["frequency", "inoise"], min_points=10)
    white, corner_hz, noise_error = fit.fit_noise(noise["frequency"], noise["inoise"])
    _check(noise_error <= NOISE_ERROR_DB, f"noise fit misses by {noise_error:.3g} dB")

    fitted = params.Params(
        corner=corner, full_scale_a=FULL_SCALE, dark_level_v=dark, transresistance_ohm=rt, nonlinearity=bow,
        lsb_v=lsb, lsb_bow_v=lsb_bow, vref_v=float(tran["vr"][0]), pole_hz=pole, pair_hz=pair, pair_q=q,
        noise_white_a_rthz=white, noise_corner_hz=corner_hz, supply_numerator=numerator,
        supply_denominator=denominator, supply_reference_hz=SUPPLY_REFERENCE,
        supply_max_hz=float(f"{sfreq[-1]:.6g}"),
        comparator_offset_sigma_v=COMPARATOR_SIGMA)
    quality = {
        "transfer_residual_mv": residual * 1e3,
        "dynamics_error_pct": dyn_error * 100,
        "supply_error_pct": sup_error * 100,
        "noise_error_db": noise_error,
        "transistor_lin_pct_fs": linearity_pct_fs(iph, vout),
        "transistor_in_1k_pa_rthz": float(np.interp(3.0, np.log10(noise["frequency"]), noise["inoise"])) * 1e12,
        "transistor_bw_khz": _crossing(freq, magnitude_db, -10 * math.log10(2)) / 1e3,
        "transistor_psrr_100k_db": -float(np.interp(5.0, np.log10(sfreq), 20 * np.log10(np.abs(supply["hs"])))),
    }
    return fitted, quality


def compare(tran, model):
    """Gain of the model and of the transistors over the same record: least-squares slopes of vout against
    the photocurrent from the record's start to its end, both on an even grid. The model starts from the dark
    steady state at code 32 when the light comes up, as the transistors do."""
    time, current = records.bench_record(RECORD_STEP)
    time = time + RECORD_START
    _check(abs(tran["time"][-1] - time[-1]) < 1e-9, f"transient ends at {tran['time'][-1]:.6g} s, "
           f"not at {time[-1]:.6g} s")
    grid = np.linspace(LIGHT_ON, time[-1], int(round((time[-1] - LIGHT_ON) / RECORD_STEP)) * 20 + 1)
    fine = np.interp(grid, np.concatenate(([LIGHT_ON], time)), np.concatenate(([0.0], current)))
    _check(np.max(np.abs(np.interp(grid, tran["time"], tran["iph"]) - fine)) < 1e-12,
           "photocurrent of the transient is not the record")
    window = grid >= RECORD_START
    transistors = best_fit_line(fine[window], np.interp(grid, tran["time"], tran["v(vout)"])[window])[0]
    behavioural = best_fit_line(fine[window], model.respond(grid, fine)[window])[0]
    return transistors, behavioural


def main():
    run_dir, header, netlist, corner = _environment()
    time, current = records.bench_record(RECORD_STEP)
    _write_photocurrent(run_dir / "photocurrent.spice", time, current)
    spice.write_deck(TEMPLATE, header, netlist, run_dir / "model.sp")
    spice.run(run_dir / "model.sp", run_dir / "model.log")

    tran = spice.read(run_dir / "model_tran.raw", ["time", "iph", "v(vout)", "vr"], min_points=100)
    fitted, quality = characterise(run_dir, corner, tran)
    model = FrontEnd(fitted)
    transistors, behavioural = compare(tran, model)
    gain_err_pct = abs(behavioural - transistors) / abs(transistors) * 100
    params.save(fitted, run_dir / "params.json", notes={
        **quality,
        "comparator_offset_sigma_v": "the comp_offset row's sigma budget; this bench runs no mismatch",
        "gain_transistors_ohm": transistors, "gain_model_ohm": behavioural})

    static = np.linspace(0, FULL_SCALE, 41)
    figures = [
        ("gain_err_pct", gain_err_pct),
        ("gain_kohm", model.gain() / 1e3),
        ("rt_dark_kohm", fitted.transresistance_ohm / 1e3),
        ("dark_mv", fitted.dark_level_v * 1e3),
        ("lsb_mv", fitted.lsb_v * 1e3),
        ("lin_pct_fs", linearity_pct_fs(static, model.transfer(static))),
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
