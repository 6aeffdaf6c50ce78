"""Tests of the channel model: its noise generator, its reading and its parameter file."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "model_tests"
CASES = ROOT / "tests" / "cases" / "model"
TYPICAL = CASES / "tt.params"

# the generator is sampled at 5 kHz for 13 s and read from 1 Hz to 1 kHz.
# A factor of 2 in level is 3 dB and an error of 0.2 in E tilts the
# spectrum by 0.6 dB over the three decades, against the tolerances below.
STEP = 2e-4
SAMPLES = 65536
ROLL_OFF = 1000.0
LEVEL_TOLERANCE_DB = 1.0
EXPONENT_TOLERANCE = 0.07


def _image():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "tb_flicker.vvp"
    sources = [ROOT / "model" / "milcor_noise.sv", ROOT / "tests" / "model" / "tb_flicker.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_flicker"]
                   + [str(source) for source in sources], check=True)
    return image


@pytest.fixture(scope="module")
def flicker_image():
    return _image()


def _generate(image, k_th, k_1f, exponent, seed, name):
    out = BUILD / f"{name}.txt"
    subprocess.run(["vvp", "-n", str(image), f"+kth={k_th}", f"+k1f={k_1f}", f"+e={exponent}",
                    f"+fc={ROLL_OFF}", f"+dt={STEP}", f"+samples={SAMPLES}", f"+seed={seed}",
                    f"+out={out}"], check=True, capture_output=True)
    return np.loadtxt(out)


def _target(frequency, k_th, k_1f, exponent):
    """One-sided density of the sampled sequence, aliases included."""
    rate = 1.0 / STEP
    total = np.zeros_like(frequency)
    for image in range(-400, 401):
        shifted = np.abs(frequency + image * rate)
        total += (k_th + k_1f / shifted ** exponent) / (1.0 + (shifted / ROLL_OFF) ** 2)
    return total


def _deviation(samples, k_th, k_1f, exponent):
    """Level in dB and slope in decades of f against the target, from 1 Hz to 1 kHz."""
    frequency, density = welch(samples, fs=1.0 / STEP, nperseg=8192)
    keep = (frequency >= 1.0) & (frequency <= 1000.0)
    frequency, density = frequency[keep], density[keep]
    target = _target(frequency, k_th, k_1f, exponent)
    edges = np.geomspace(1.0, 1000.0, 13)
    centres, ratios = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if inside.any():
            centres.append(math.sqrt(low * high))
            ratios.append(10 * math.log10(density[inside].sum() / target[inside].sum()))
    slope, level = np.polyfit(np.log10(centres) - 1.5, ratios, 1)
    return level, slope / 10.0


@pytest.mark.parametrize("exponent", [0.8, 1.0, 1.3])
def test_flicker_level_and_slope(flicker_image, exponent):
    samples = _generate(flicker_image, 0.0, 1e-12, exponent, 11, f"flicker_{exponent}")
    level_db, exponent_error = _deviation(samples, 0.0, 1e-12, exponent)
    assert abs(level_db) < LEVEL_TOLERANCE_DB, f"level off by {level_db:.2f} dB"
    assert abs(exponent_error) < EXPONENT_TOLERANCE, f"E off by {exponent_error:.3f}"


def test_deviation_catches_wrong_level_and_exponent(flicker_image):
    samples = _generate(flicker_image, 0.0, 1e-12, 1.0, 12, "flicker_check")
    level_db, _ = _deviation(samples, 0.0, 2e-12, 1.0)
    assert abs(level_db) > LEVEL_TOLERANCE_DB
    _, exponent_error = _deviation(samples, 0.0, 1e-12 * 10 ** 0.3, 1.2)
    assert abs(exponent_error) > EXPONENT_TOLERANCE


def test_white_level_through_roll_off(flicker_image):
    samples = _generate(flicker_image, 1e-14, 0.0, 1.0, 13, "white")
    level_db, exponent_error = _deviation(samples, 1e-14, 0.0, 1.0)
    assert abs(level_db) < LEVEL_TOLERANCE_DB
    assert abs(exponent_error) < EXPONENT_TOLERANCE
    # variance of the sampled first-order process is K_TH pi fC / 2
    expected = 1e-14 * math.pi * ROLL_OFF / 2
    assert abs(np.var(samples) / expected - 1) < 0.1


def _run_model(*arguments):
    return subprocess.run(["tclsh", str(ROOT / "model" / "run.tcl")] + list(arguments),
                          cwd=ROOT, capture_output=True, text=True)


def _figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


# The calibration trims the excitation to the largest code that reads below
# 500 mV and adds the half step, which leaves the gain within half a step of
# nominal, 0.29 % of the current at code 0. The PGA's settling residue adds
# 0.02 %.
@pytest.mark.parametrize("ohm", [0, 10000, 20000])
def test_reading_on_ideal_line(ohm):
    result = _run_model("--params", str(TYPICAL), "--rsense", str(ohm), "--m", "8", "--bw", "1",
                        "--noise", "0")
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    ideal = 25.0 * ohm / 1000.0
    assert figures["ready"] == 1
    assert abs(figures["reading_mv"] - ideal) <= 0.003 * ideal + 0.05, figures


@pytest.mark.parametrize("name, message", [
    ("garbled.params", "is not a number"),
    ("incomplete.params", "lacks"),
    ("unknown.params", "unknown name"),
    ("repeated.params", "second time"),
    ("extra_field.params", "is not 'name value'"),
    ("negative.params", "out of range"),
])
def test_bad_params_fail(name, message):
    result = _run_model("--params", str(CASES / name), "--rsense", "10000", "--m", "8",
                        "--bw", "1")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_params_file_fails():
    result = _run_model("--params", str(CASES / "no_such.params"), "--rsense", "10000",
                        "--m", "8", "--bw", "1")
    assert result.returncode != 0
