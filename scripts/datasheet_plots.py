"""Plots of the datasheet, made from the run folders of a signoff run or of signoff sim.

Every PNG in doc/ other than the layout pictures is written by this script (make datasheet-plots).
"""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, read_params, read_wrdata, word  # noqa: E402
from model_bench import parse_figures, parse_filter  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SIZE = (5.0, 3.2)


def figure_of(folder, name):
    with open(os.path.join(folder, "command.log")) as handle:
        return parse_figures(handle.read(), [name])[name]


def response(folder, code):
    """Frequency and complex response from the filter run's AC file of one code."""
    path = os.path.join(folder, f"response_{code}")
    rows = np.loadtxt(path, skiprows=1)
    if rows.ndim != 2 or rows.shape[1] != 3:
        raise MeasureError(f"{path}: expected frequency, real and imaginary columns")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def cutoffs(folder):
    with open(os.path.join(folder, "filter.log")) as handle:
        return parse_filter(handle.read())["fc_mhz"]


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def plot_response(model, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = os.path.join(model, corner)
        code = int(figure_of(folder, "code_transistor"))
        freq, value = response(folder, code)
        gain = 20 * np.log10(np.abs(value) / np.abs(value[0]))
        axis.semilogx(freq / 1e6, gain, color=COLOURS[corner], label=f"{corner}, code {code}")
    axis.axhline(-3.0103, color="grey", linewidth=0.6)
    axis.axvspan(9.6, 10.4, color="grey", alpha=0.15)
    axis.set_xticks([2, 5, 10, 20, 40])
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain against 1.25 MHz (dB)")
    axis.set_ylim(-25, 2)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    save(fig, os.path.join(out, "response.png"))


def plot_cutoff_code(model, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        fc = cutoffs(os.path.join(model, corner))
        axis.plot(range(len(fc)), fc, ".-", color=COLOURS[corner], label=corner)
    axis.axhspan(9.6, 10.4, color="grey", alpha=0.15)
    axis.set_xlabel("code")
    axis.set_ylabel("-3 dB cut-off (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    save(fig, os.path.join(out, "cutoff_code.png"))


def plot_tuning(model, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = os.path.join(model, corner, "tune")
        waves = read_wrdata(os.path.join(folder, "tune.dat"))
        params = read_params(os.path.join(folder, "tune.par"))
        time = column(waves, "time")
        tref = 8.0 / params["fclk"]
        ticks = np.arange(params["t_rst"], params["t_tune_end"], 1.0 / params["fclk"])
        bits = [column(waves, f"code{bit}") for bit in range(5)]
        codes = word(time, bits, ticks, params["vdd"] / 2.0)
        axis.step((ticks - params["t_rst"]) / tref, codes, where="post", color=COLOURS[corner], label=corner)
    axis.axvline(28, color="grey", linewidth=0.6)
    axis.set_xlabel("reference cycles after reset")
    axis.set_ylabel("code")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    save(fig, os.path.join(out, "tuning_code.png"))


def read_sweep(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return np.array([float(row["start_mhz"]) for row in rows]), np.array([float(row["fc_mhz"]) for row in rows])


def plot_sweep(model, sweeps, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for order, corner in enumerate(CORNERS):
        path = os.path.join(sweeps, corner, "sweep.csv") if sweeps else os.path.join(model, corner, "sweep.csv")
        start, fc = read_sweep(path)
        axis.plot(start, fc, ".", markersize=2, color=COLOURS[corner], label=corner, zorder=3 - order)
    axis.axhspan(9.7, 10.3, color="grey", alpha=0.15)
    axis.axhspan(9.6, 10.4, color="grey", alpha=0.1)
    axis.set_xlabel("cut-off at code 16 before tuning (MHz)")
    axis.set_ylabel("cut-off after tuning (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    save(fig, os.path.join(out, "sweep.png"))


def plot_deadzone(values, out):
    lead, lag = [], []
    with open(values) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "dead_zone_lead":
                lead.append(float(row["value"]))
            elif row["row"] == "dead_zone_lag":
                lag.append(float(row["value"]))
    if not lead or not lag:
        raise MeasureError(f"{values} holds no dead-zone rows")
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(range(len(lead)), sorted(lead), ".", label="filter leading")
    axis.plot(range(len(lag)), sorted(lag), ".", label="filter lagging")
    axis.axhspan(0.65, 1.2, color="grey", alpha=0.15)
    axis.set_xlabel("sample, sorted (slow, -20 C and 85 C)")
    axis.set_ylabel("D (ns)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    save(fig, os.path.join(out, "deadzone.png"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", required=True, help="folder of the model bench's runs, one folder a corner")
    parser.add_argument("--values", required=True, help="values.csv of a run that holds the dead-zone rows")
    parser.add_argument("--sweeps", help="folder of the long sweeps, one folder a corner")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    plot_response(args.model, args.out)
    plot_cutoff_code(args.model, args.out)
    plot_tuning(args.model, args.out)
    plot_sweep(args.model, args.sweeps, args.out)
    plot_deadzone(args.values, args.out)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
