#!/usr/bin/env python3
# usage: python3 scripts/plots.py BUILD DOC, after make plots

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
PLOT_CORNERS = ("tt", "slow_hot")
SIZE = (6.4, 3.6)
DPI = 90


def read_csv(path):
    if not os.path.isfile(path):
        raise rfmeas.MeasureError(f"{path}: missing")
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise rfmeas.MeasureError(f"{path}: empty")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def run_folder(build, bench, corner):
    """A run folder of `make plots`; runs with --at plot=1 carry it in their name."""
    for name in (corner, f"{corner}_plot_1.0"):
        path = os.path.join(build, "plots", bench, "spec", bench, name)
        if os.path.isdir(path):
            return path
    raise rfmeas.MeasureError(f"no run folder of {bench} at {corner} under {build}/plots; run make plots")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def sparams(build, doc):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in PLOT_CORNERS:
        freq, s11, s21, _, _ = read_wide(os.path.join(run_folder(build, "sparams", corner), "sparams_wide.txt"))
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(s21)), label=f"S21 {corner}")
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(s11)), "--", label=f"S11 {corner}")
    axis.axvspan(46.7, 46.9, color="0.85")
    axis.axhline(12, color="0.5", lw=0.8)
    axis.axhline(-8, color="0.5", lw=0.8)
    axis.set_xlabel("frequency, GHz")
    axis.set_ylabel("dB")
    axis.set_title("S-parameters, transistors with the extracted core, trimmed bias")
    axis.legend(fontsize=8, ncol=2)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(doc, "sparams.png"))


def read_wide(path):
    table = rfmeas.read_columns(path, 6)
    if not np.allclose(table[:, 3], table[:, 0]):
        raise rfmeas.MeasureError(f"{path}: frequency columns disagree")
    freq = table[:, 0]
    s11 = table[:, 1] + 1j * table[:, 2]
    s21 = table[:, 4] + 1j * table[:, 5]
    return freq, s11, s21, None, None


def compression(build, doc):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_csv(os.path.join(build, "model-sweeps", corner, "compression.csv"))
        p1db = rfmeas.p1db_out(table["pin_dbm"], table["pout_dbm"])
        axis.plot(table["pin_dbm"], table["pout_dbm"], label=f"{corner}, P1dB {p1db:.1f} dBm")
    axis.axhline(5, color="0.5", lw=0.8)
    axis.set_xlabel("available input power, dBm")
    axis.set_ylabel("output power at 46.8 GHz, dBm")
    axis.set_title("AM-AM from the model, parameters from each corner's block runs")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(doc, "compression.png"))


def trim_codes(build, doc):
    figure, (gain, current) = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1]))
    for corner in CORNERS:
        table = read_csv(os.path.join(build, "model-sweeps", corner, "codes.csv"))
        gain.plot(table["code"], table["s21_db"], label=corner)
        current.plot(table["code"], table["iout_ma"], label=corner)
    current.axhline(25, color="0.5", lw=0.8)
    gain.set_xlabel("trim code")
    gain.set_ylabel("S21 at 46.8 GHz, dB")
    current.set_xlabel("trim code")
    current.set_ylabel("output-stage current, mA")
    gain.legend(fontsize=7)
    for axis in (gain, current):
        axis.grid(alpha=0.3)
    figure.suptitle("Trim-code sweep from the model", fontsize=10)
    save(figure, os.path.join(doc, "trim_codes.png"))


def trim(build, doc):
    folder = run_folder(build, "trim", "tt")
    table = rfmeas.read_columns(os.path.join(folder, "trim_wave.txt"), 6)
    time, code, current = table[:, 0] * 1e6, table[:, 1], table[:, 3] * 1e3
    figure, (left, right) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    left.plot(time, code)
    left.set_ylabel("code")
    right.plot(time, current)
    right.axhline(25, color="0.5", lw=0.8)
    right.set_ylabel("output-stage current, mA")
    right.set_xlabel("time, us")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    left.set_title("Trim search from power-down at tt, extracted core and controller")
    save(figure, os.path.join(doc, "trim.png"))


def wakeup(build, doc):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in PLOT_CORNERS:
        time, (enable, current) = rfmeas.read_waves(os.path.join(run_folder(build, "wakeup", corner), "wake.txt"), 2)
        edge = rfmeas.crossing_time(time, enable, 0.5 * float(np.max(enable)))
        axis.plot((time - edge) * 1e9, current * 1e3, label=f"{corner}, transistors")
        table = read_csv(os.path.join(build, "model-sweeps", corner, "wake.csv"))
        axis.plot(table["t_ns"], table["iout_ma"], "--", label=f"{corner}, model")
    axis.set_xlim(-10, 150)
    axis.set_xlabel("time after EN, ns")
    axis.set_ylabel("output-stage current, mA")
    axis.set_title("Wake-up at the production-test code")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(doc, "wakeup.png"))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("build")
    parser.add_argument("doc")
    args = parser.parse_args(argv)
    for plot in (sparams, compression, trim_codes, trim, wakeup):
        plot(args.build, args.doc)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except rfmeas.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
