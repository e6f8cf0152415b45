import subprocess

import pytest

from conftest import ROOT

# The OTA studies carry their own measurement self tests: step and damping
# figures on synthetic responses, the line fit, the swing range and the log
# reader refusing a non-number.
SELF_TESTS = [
    ["study/ota_transient/waveform.tcl", "test"],
    ["study/ota_op/ota_op.tcl", "selftest"],
]


@pytest.mark.parametrize("command", SELF_TESTS, ids=lambda command: command[0])
def test_study_self_test(command):
    run = subprocess.run(["tclsh", *command], cwd=ROOT, capture_output=True, text=True, timeout=120,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
