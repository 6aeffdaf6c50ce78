import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

parser = argparse.ArgumentParser()
parser.add_argument("--bw0", required=True, help="pga_loop_gain.txt of the loop bench at bw = 0")
parser.add_argument("--bw1", required=True, help="pga_loop_gain.txt of the loop bench at bw = 1")
parser.add_argument("--run", required=True, help="name of the run, for the caption")
parser.add_argument("output")
arguments = parser.parse_args()

figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
for bw, path, color in ((0, arguments.bw0, "tab:blue"), (1, arguments.bw1, "tab:orange")):
    # wrdata writes frequency and value for each vector: f, |loop|, f, phase in degrees
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"pga_loop: cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 20:
        sys.exit(f"pga_loop: {path} is not a wrdata record of magnitude and phase")
    frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 3]
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossing.size == 0:
        sys.exit(f"pga_loop: the loop gain in {path} never falls through 1")
    index = crossing[0]
    fraction = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
    unity = np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index]))
    margin = 180 + np.interp(np.log(unity), np.log(frequency), phase)
    label = f"bw = {bw}, crossover {unity / 1000:.0f} kHz, margin {margin:.1f} deg"
    gain_axis.semilogx(frequency, 20 * np.log10(magnitude), color=color, label=label)
    phase_axis.semilogx(frequency, phase, color=color)

gain_axis.axhline(0, color="grey", linewidth=1)
gain_axis.set_ylabel("loop gain (dB)")
gain_axis.set_title("PGA loop gain into a sampling bank, tt")
gain_axis.legend(fontsize="small")
gain_axis.grid(True, which="both", alpha=0.3)
phase_axis.set_ylabel("phase (deg)")
phase_axis.set_xlabel("frequency (Hz)")
phase_axis.grid(True, which="both", alpha=0.3)
figure.text(0.01, 0.01, arguments.run, fontsize=7, va="bottom")
figure.tight_layout(rect=(0, 0.04, 1, 1))
figure.savefig(arguments.output, dpi=100)
