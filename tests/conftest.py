import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def spice_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def run_magic(script, env):
    result = subprocess.run(MAGIC + [str(script)], cwd=ROOT, env={**os.environ, **env},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout


# Library test cells, drawn once for every test that reads them
@pytest.fixture(scope="session")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("library") / "build"
    code, text = run_magic(ROOT / "guarix" / "build.tcl",
                           {"GX_DESIGN": str(ROOT / "designs" / "guarix.tcl"), "GX_OUT": str(out)})
    assert code == 0, text
    return out / "mag"


def textbook_loop(u):
    """Ideal second-order loop in units of full scale, y = z^-2 u + (1 - z^-1)^2 e."""
    x1 = x2 = 0.0
    y = np.empty(len(u))
    for k, value in enumerate(u):
        y[k] = 1.0 if x2 >= 0 else -1.0
        x2 += x1 - 2 * y[k]
        x1 += value - y[k]
    return y
