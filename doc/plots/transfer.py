import argparse
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_model(path):
    points = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\d+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*$", line)
            if match:
                points.append((float(match.group(1)), float(match.group(2))))
    if len(points) < 3:
        sys.exit(f"transfer: {path} holds no transfer record of model/tables.tcl")
    return np.array(points).T


# the linearity bench measures one reading rk after each rise of ready, at 0, 5, 10, 15 and 20 kohm
def read_bench(path):
    readings = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^rk\s*=\s*(\S+)", line)
            if match:
                readings.append(float(match.group(1)) * 1000)
    if len(readings) != 5:
        sys.exit(f"transfer: {path} holds {len(readings)} readings of the linearity bench, 5 are needed")
    return np.arange(5) * 5000.0, np.array(readings)


def deviation(ohm, reading_mv):
    slope, offset = np.polyfit(ohm, reading_mv, 1)
    return (reading_mv - slope * ohm - offset) / 500.0 * 100


parser = argparse.ArgumentParser()
parser.add_argument("--model", required=True, help="output of tclsh model/tables.tcl transfer")
parser.add_argument("--model-run", required=True, help="name of the run, for the caption")
parser.add_argument("--bench", help="run.log of the linearity bench at tt")
parser.add_argument("--bench-run", help="name of the bench's run, for the caption")
parser.add_argument("output")
arguments = parser.parse_args()
if bool(arguments.bench) != bool(arguments.bench_run):
    sys.exit("transfer: --bench and --bench-run go together")

model_ohm, model_mv = read_model(arguments.model)
figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                     gridspec_kw={"height_ratios": [3, 2]})
top.plot(model_ohm / 1000, model_mv, "-", color="tab:blue", label="model, 1 kOhm steps")
bottom.plot(model_ohm / 1000, deviation(model_ohm, model_mv), "-", color="tab:blue", label="model")
caption = f"model: {arguments.model_run}"

if arguments.bench:
    bench_ohm, bench_mv = read_bench(arguments.bench)
    top.plot(bench_ohm / 1000, bench_mv, "o", color="tab:red", label="transistors, schematic, fixed code")
    bottom.plot(bench_ohm / 1000, deviation(bench_ohm, bench_mv), "o-", color="tab:red",
                label="transistors, schematic, fixed code")
    caption += f"\ntransistors: linearity bench at tt, {arguments.bench_run}"

top.set_ylabel("vout - vzero (mV)")
top.set_title("Reading against sensor resistance, M = 8, bw = 1")
top.legend(loc="upper left")
top.grid(True, alpha=0.3)
bottom.axhline(0.5, color="grey", linestyle="--", linewidth=1)
bottom.axhline(-0.5, color="grey", linestyle="--", linewidth=1, label="limit, 0.5 % FS")
bottom.set_ylabel("deviation (% FS)")
bottom.set_xlabel("sensor (kOhm)")
bottom.set_ylim(-0.6, 0.6)
bottom.legend(loc="lower left", fontsize="small", ncol=3)
bottom.grid(True, alpha=0.3)
figure.text(0.01, 0.01, caption, fontsize=7, va="bottom")
figure.tight_layout(rect=(0, 0.07, 1, 1))
figure.savefig(arguments.output, dpi=100)
