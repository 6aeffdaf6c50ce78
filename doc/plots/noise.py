import argparse
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

parser = argparse.ArgumentParser()
parser.add_argument("--model", required=True, help="output of tclsh model/tables.tcl noise")
parser.add_argument("--model-run", required=True, help="name of the run, for the caption")
parser.add_argument("output")
arguments = parser.parse_args()

# rows of M, bw, model, estimate and difference
table = {}
with open(arguments.model) as handle:
    for line in handle:
        match = re.match(r"^\s*(\d+)\s+([01])\s+([\d.]+)\s+([\d.]+)\s+(-?[\d.]+)", line)
        if match:
            table[(int(match.group(1)), int(match.group(2)))] = (float(match.group(3)), float(match.group(4)))
orders = [1, 2, 4, 8, 16]
missing = [(m, bw) for bw in (0, 1) for m in orders if (m, bw) not in table]
if missing:
    sys.exit(f"noise: {arguments.model} has no row for (M, bw) {missing}")

figure, axis = plt.subplots(figsize=(8, 5))
for bw, color in ((0, "tab:blue"), (1, "tab:orange")):
    axis.plot(orders, [table[(m, bw)][1] for m in orders], "-", color=color,
              label=f"noise integrator estimate, bw = {bw}")
    axis.plot(orders, [table[(m, bw)][0] for m in orders], "o", color=color,
              label=f"model, 1000 frames, bw = {bw}")
axis.axhline(40, color="grey", linestyle="--", linewidth=1, label="limit at M = 8, 40 uV")
axis.axhline(30, color="grey", linestyle=":", linewidth=1, label="stretch at the best M, 30 uV")
axis.set_xscale("log", base=2)
axis.set_xticks(orders)
axis.set_xticklabels([str(m) for m in orders])
axis.set_xlabel("M")
axis.set_ylabel("input-referred noise (uV rms)")
axis.set_title("Input-referred noise against M, 20 kOhm sensor, tt parameters")
axis.set_ylim(0, 65)
axis.grid(True, alpha=0.3)
axis.legend(fontsize="small")
figure.text(0.01, 0.01, f"model and estimate: {arguments.model_run}", fontsize=7, va="bottom")
figure.tight_layout(rect=(0, 0.04, 1, 1))
figure.savefig(arguments.output, dpi=100)
