import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))


def run_cli(root, *arguments):
    return subprocess.run([sys.executable, "-m", "noise", *map(str, arguments)],
                          cwd=root, capture_output=True, text=True, check=False)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        result[name] = float(value)
    return result


def write_wrdata(path, frequency, density):
    lines = [f" {f:.8e}  {d:.8e} " for f, d in zip(frequency, density)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def wrdata():
    return write_wrdata


@pytest.fixture
def sweep():
    return np.geomspace(1.0, 100e6, 161)
