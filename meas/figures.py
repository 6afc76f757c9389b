"""Datasheet curves, drawn from the run folders of a whole sign-off (`make figures RUN=...`)."""

import argparse
import csv
import re
import sys
from pathlib import Path

if __package__ in (None, ""):  # run as a file: python3 meas/figures.py
    sys.path[0] = str(Path(__file__).resolve().parent.parent)

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

from meas import MeasError
from meas.fit import best_fit_line
from meas.raw import check_time, read_raw
from model import curves, spice

CORNERS = ["ss_1p08V_0C", "tt_1p20V_27C", "ff_1p32V_85C"]
COLOURS = {"ss_1p08V_0C": "tab:blue", "tt_1p20V_27C": "tab:green", "ff_1p32V_85C": "tab:red"}
SIZE = (6.0, 4.0)
DPI = 100


def run_file(run, bench, folder, name):
    path = Path(run) / "spec" / bench / folder / name
    if not path.is_file():
        raise MeasError(f"{path}: missing; run the whole sign-off first")
    return path


def save(fig, out, name):
    path = Path(out) / name
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(path)


# TRANSFER AND DEVIATION
def transfer(run, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[2, 1])
    for corner in CORNERS:
        rec = read_raw(run_file(run, "dc", corner, "dc.raw"), ["iph", "v(vout)"], min_points=3)
        iph, vout = rec["iph"] * 1e6, rec["v(vout)"]
        slope, intercept = best_fit_line(iph, vout)
        full_scale = abs(slope * np.ptp(iph))
        top.plot(iph, 1e3 * vout, color=COLOURS[corner], label=corner)
        bottom.plot(iph, 100 * (vout - (slope * iph + intercept)) / full_scale, color=COLOURS[corner])
    top.set_ylabel("vout (mV)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_xlabel("photocurrent (uA), code 32")
    bottom.set_ylabel("deviation (% FS)")
    bottom.grid(alpha=0.3)
    save(fig, out, "fig_transfer.png")


# REJECTION AND NOISE
# The model bench's own small-signal runs at 10 uA, with the fitted model drawn over them.
def model_run(run, corner, name):
    return run_file(run, "model", corner, name)


def rejection(run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rec = spice.read(model_run(run, corner, "model_supply.raw"), ["frequency", "hs"], complex_ok=True)
        freq = rec["frequency"].real
        ax.semilogx(freq, -20 * np.log10(np.abs(rec["hs"])), color=COLOURS[corner], label=corner)
        freq, psrr = curves.supply_rejection(model_run(run, corner, "params.json"), freq)
        ax.semilogx(freq, psrr, "--", color=COLOURS[corner], lw=1)
    ax.axhline(24, color="grey", lw=1, ls=":", label="limit at 100 kHz")
    ax.set_xlabel("ripple frequency (Hz), 10 uA; dashed: model")
    ax.set_ylabel("supply ripple over output ripple (dB)")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3, which="both")
    save(fig, out, "fig_rejection.png")


def noise(run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rec = spice.read(model_run(run, corner, "model_noise.raw"), ["frequency", "inoise"])
        ax.loglog(rec["frequency"], 1e12 * rec["inoise"], color=COLOURS[corner], label=corner)
        freq, density = curves.noise_density(model_run(run, corner, "params.json"), rec["frequency"])
        ax.loglog(freq, 1e12 * density, "--", color=COLOURS[corner], lw=1)
    ax.axhline(20, color="grey", lw=1, ls=":", label="limit at 1 kHz")
    ax.set_xlabel("frequency (Hz), 10 uA, shot noise excluded; dashed: model")
    ax.set_ylabel("input noise (pA/rtHz)")
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3, which="both")
    save(fig, out, "fig_noise.png")


# POWER-UP SEARCH
def search(run, out, corner="tt_1p20V_27C"):
    bits = [f"v(d{i})" for i in range(6)]
    rec = read_raw(run_file(run, "frontend", corner, "frontend.raw"),
                   ["time", "v(vdd)", "v(vout)", "v(vref)", "v(done)", "v(dh)"] + bits)
    t = check_time(rec["time"])
    vdd = np.max(rec["v(vdd)"])
    code = sum((rec[b] > vdd / 2) * 2**i for i, b in enumerate(bits)) + 0.5 * (rec["v(dh)"] > vdd / 2)
    shown = t < 68e-6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(1e6 * t[shown], 1e3 * rec["v(vout)"][shown], label="vout")
    top.plot(1e6 * t[shown], 1e3 * rec["v(vref)"][shown], label="vref")
    top.set_ylim(80, 190)
    top.set_ylabel("mV")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.step(1e6 * t[shown], code[shown], where="post", label="code + half/2")
    bottom.step(1e6 * t[shown], 64 * (rec["v(done)"][shown] > vdd / 2), where="post", label="done (x64)")
    bottom.set_xlabel(f"time from power-up (us), {corner}, dark")
    bottom.set_ylabel("trim code")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    save(fig, out, "fig_search.png")


# OFFSET OVER THE MISMATCH SEEDS
def offsets(run, out):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasError(f"{path}: missing; run the whole sign-off first")
    values = {}
    with open(path, newline="") as f:
        for line in csv.DictReader(f):
            match = re.fullmatch(r"(\w+) sample (\d+)", line["where"])
            if line["row"] in ("offset_cal", "offset_raw") and match:
                values.setdefault((line["row"], match.group(1)), []).append(float(line["value"]))
    fig, ax = plt.subplots(figsize=SIZE)
    for k, corner in enumerate(CORNERS):
        for row, marker, shift in (("offset_raw", "x", -0.12), ("offset_cal", "o", 0.12)):
            v = values.get((row, corner))
            if not v:
                raise MeasError(f"{path}: no {row} samples at {corner}")
            ax.plot(np.full(len(v), k + shift), v, marker, color=COLOURS[corner], alpha=0.8,
                    label=("before trim" if row == "offset_raw" else "after calibration") if k == 0 else None)
    ax.axhspan(-10, 10, color="tab:green", alpha=0.08, label="limit after calibration")
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_xlim(-0.5, len(CORNERS) - 0.5)
    ax.set_ylabel("dark vout - vref (mV)")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    save(fig, out, "fig_offset.png")


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--run", default="build/signoff/transresistor", help="folder of a whole sign-off")
    p.add_argument("--out", default="doc", help="folder for the PNG files")
    args = p.parse_args(argv)
    try:
        transfer(args.run, args.out)
        rejection(args.run, args.out)
        noise(args.run, args.out)
        search(args.run, args.out)
        offsets(args.run, args.out)
    except (MeasError, spice.SpiceError, OSError, ValueError) as err:
        print(f"figures: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
