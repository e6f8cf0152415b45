import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC]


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
