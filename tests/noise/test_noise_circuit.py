import math

import numpy as np
import pytest

from conftest import figures, run_cli
from noise import SpectrumError, model_power, read_figures

CASE = "tests/cases/noise/circuit.txt"
FC = 480e3
K_TH = (20e-9) ** 2


@pytest.fixture
def dump(tmp_path, wrdata, sweep):
    density = np.sqrt(model_power(sweep, K_TH, K_TH * 2e3, 1.0, FC))
    return wrdata(tmp_path / "noise_dump.txt", sweep, density)


def test_reads_the_deck_file(root):
    values = read_figures(root / CASE, ("gain", "bank_f", "fc_hz"))
    assert values == {"gain": 4.0, "bank_f": 1e-12, "fc_hz": 480e3}


def test_circuit_file_sets_gain_bank_and_rolloff(root, dump):
    # 5 kT/C of 1 pF at 85 C through a gain of 4 is 39.31 uV
    run = run_cli(root, "--spectrum", dump, "--m", 8, "--circuit", CASE,
                  "--bank-samples", 5, "--temp-c", 85)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    expected = math.sqrt(5 * 1.380649e-23 * 358.15 / 1e-12) / 4 * 1e6
    assert values["ktc_uv"] == pytest.approx(expected, rel=1e-5, abs=0)
    assert values["ktc_uv"] == pytest.approx(39.31, abs=0.01)
    assert values["ktc_gain"] == 4.0
    assert values["ktc_cap0_pf"] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert values["fc_hz"] == FC

    typed = run_cli(root, "--spectrum", dump, "--m", 8, "--fc", FC, "--gain", 4,
                    "--cap", "1e-12:5", "--temp-c", 85)
    assert typed.returncode == 0, typed.stderr
    assert figures(typed.stdout)["noise_uv"] == pytest.approx(values["noise_uv"], rel=1e-6, abs=0)


def test_output_names_what_is_left_out(root, dump):
    run = run_cli(root, "--spectrum", dump, "--m", 8, "--circuit", CASE)
    assert run.returncode == 0, run.stderr
    assert "not asked for, so left out: vzero" in run.stderr
    assert "offset store" in run.stderr and "housekeeping ADC" in run.stderr


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("gain = 4\nfc_hz = 480000\n", "no bank_f"),
    ("", "no gain, bank_f, fc_hz"),
    ("gain = 4\nbank_f = 1.0E-1x\nfc_hz = 480000\n", "line 2 is not name = number"),
    ("gain 4\nbank_f = 1e-12\nfc_hz = 480000\n", "line 1 is not name = number"),
    ("gain = nan\nbank_f = 1e-12\nfc_hz = 480000\n", "line 1 is not name = number"),
    ("gain = 4\ngain = 8\nbank_f = 1e-12\nfc_hz = 480000\n", "gain is given twice"),
])
def test_bad_circuit_file_fails(root, tmp_path, dump, content, message):
    path = tmp_path / "circuit.txt"
    if content is not None:
        path.write_text(content)
    run = run_cli(root, "--spectrum", dump, "--m", 8, "--circuit", path,
                  "--bank-samples", 5, "--temp-c", 27)
    assert run.returncode == 1
    assert run.stdout == ""
    assert str(path) in run.stderr and message in run.stderr
    with pytest.raises(SpectrumError, match=message):
        read_figures(path, ("gain", "bank_f", "fc_hz"))


def test_circuit_file_excludes_typed_values(root, dump):
    for extra in (["--fc", FC], ["--gain", 8]):
        run = run_cli(root, "--spectrum", dump, "--m", 8, "--circuit", CASE, *extra)
        assert run.returncode == 2
        assert "not taken" in run.stderr
    assert run_cli(root, "--spectrum", dump, "--m", 8, "--bank-samples", 5,
                   "--temp-c", 27).returncode == 2
    assert run_cli(root, "--spectrum", dump, "--m", 8, "--circuit", CASE,
                   "--bank-samples", 5).returncode == 2
    assert run_cli(root, "--spectrum", dump, "--m", 8, "--circuit", CASE,
                   "--bank-samples", 0, "--temp-c", 27).returncode == 2


def test_storage_term_adds_in_power(root, dump):
    # 5 kT/C of 1 pF and 4 kT/C of 2 pF at 85 C through a gain of 4
    case = root / "tests/cases/noise/circuit_storage.txt"
    run = run_cli(root, "--spectrum", dump, "--m", 8, "--circuit", case,
                  "--bank-samples", 5, "--storage-samples", 4, "--temp-c", 85)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    kt = 1.380649e-23 * 358.15
    expected = math.sqrt(5 * kt / 1e-12 + 4 * kt / 2e-12) / 4 * 1e6
    assert values["ktc_uv"] == pytest.approx(expected, rel=1e-5, abs=0)
    assert values["ktc_cap1_pf"] == pytest.approx(2.0, rel=1e-6, abs=0)

    # a circuit file without the store fails once the store is asked for
    missing = run_cli(root, "--spectrum", dump, "--m", 8, "--circuit", CASE,
                      "--bank-samples", 5, "--storage-samples", 4, "--temp-c", 85)
    assert missing.returncode == 1
    assert "no storage_f" in missing.stderr
