import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

BENCH = ROOT / "benches" / "ota_ac.sp"
JUDGE = ROOT / "benches" / "ota_judge.tcl"
NETLISTS = [ROOT / "build" / "spice" / name for name in ("ota.param", "bias.spice", "ota.spice")]
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$", re.MULTILINE)
PLANT = 0.005
VDD = 1.8

KIT = "/opt/pdk/sky130A/libs.tech/combined"
TT_HEADER = f"""\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/parameters_cap_nom.spice
.include {KIT}/continuous/models_global.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/continuous/models_bjt.spice
.include {KIT}/continuous/models_diodes.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/continuous/models_capacitors.spice
.include {KIT}/corners/tt.spice
.include {KIT}/corners/tt/specialized_cells.spice
.include {KIT}/rescap/res_typical__cap_typical.spice
.include {KIT}/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param vdd={VDD}
"""
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


# BENCH AT TT WITH A PLANTED OFFSET
def run_bench(folder, vplant):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for path in NETLISTS:
        assert path.exists(), f"{path} is missing: run make blocks"

    body = BENCH.read_text().split("\n", 1)[1]
    body, planted = re.subn(r"^\.param\s+vplant\s*=\s*\S+", f".param vplant = {vplant}", body, flags=re.MULTILINE)
    assert planted == 1, "benches/ota_ac.sp has no single .param vplant line"
    body, probed = re.subn(r"^(print vocm_mv idd_ua)$", r"\1\nprint v(inp) v(inn)", body, flags=re.MULTILINE)
    assert probed == 1, "benches/ota_ac.sp no longer prints vocm_mv idd_ua after its op"

    folder.mkdir()
    includes = "".join(f".include {path}\n" for path in NETLISTS)
    (folder / "deck.sp").write_text(f"* ota_ac at tt, vplant = {vplant}\n{TT_HEADER}{includes}{body}")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Line buffering keeps a message on stderr from landing inside a printed number.
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)),
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    text = (folder / "run.log").read_text()
    assert result.returncode == 0, text
    values = {}
    for name, value in VALUE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return folder, values


def figures(folder):
    result = subprocess.run(["tclsh", str(JUDGE), "figures"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in VALUE.findall(result.stdout)}, result.stderr


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("ota_ac")
    return {vplant: run_bench(base / f"vplant_{vplant}", vplant) for vplant in (0, PLANT)}


def test_planted_offset_keeps_operating_point(runs):
    clean, planted = runs[0][1], runs[PLANT][1]
    for values in (clean, planted):
        for name in ("vocm_mv", "gain_db"):
            assert name in values, f"{name} missing from the log"
    assert abs(planted["vocm_mv"] - 500 * VDD) <= 50, planted
    assert abs(planted["gain_db"] - clean["gain_db"]) <= 1, (clean["gain_db"], planted["gain_db"])


@pytest.mark.parametrize("vplant", [0, PLANT])
def test_judge_reads_every_figure(runs, vplant):
    found, problems = figures(runs[vplant][0])
    assert not problems, problems
    assert "ugf_mhz" in found and "pm_deg" in found, found


def test_planted_source_moves_the_inputs(runs):
    clean, planted = runs[0][1], runs[PLANT][1]
    for name in ("v(inp)", "v(inn)"):
        assert name in clean and name in planted, f"{name} missing from the log"
    assert abs(planted["v(inp)"] - clean["v(inp)"]) > PLANT / 5, (clean["v(inp)"], planted["v(inp)"])


# INPUT CAPACITANCE AGAINST THE SYSTEM STUDY
# The integrator loads of ota_ac come from the system study, which takes the
# OTA's input as cp1 per side. The pair's gate capacitance is read at a
# typical operating point (gate 0.68 V over the tail, drain 0.35 V).
@pytest.mark.xfail(strict=True, reason="listed as miss:ota_input_cap in signoff/pending")
def test_study_input_capacitance_covers_the_pair(tmp_path):
    sizes = (ROOT / "designs" / "ota_sizes.tcl").read_text()
    match = re.search(r"^\s*pair\s+\{w (\S+) l (\S+) nf (\d+)\}", sizes, re.MULTILINE)
    assert match, "designs/ota_sizes.tcl has no pair line"
    width, length, fingers = float(match.group(1)), float(match.group(2)), int(match.group(3))
    deck = tmp_path / "gate.sp"
    deck.write_text(f"""* gate capacitance of one side of the input pair
{TT_HEADER}
Vg g 0 0.68
Vd d 0 0.35
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 L={length} W={width * fingers:.4f} nf={fingers}
.control
op
print @m.xm1.msky130_fd_pr__nfet_01v8[cgg]
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.search(r"\[cgg\]\s*=\s*(\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    gate = float(found.group(1))
    assert gate > 1e-14, f"no gate capacitance read: {gate}"

    sys.path.insert(0, str(ROOT / "study"))
    import dsm2_model
    assumed = dsm2_model.DESIGN["cp1"]
    assert gate <= assumed, f"the pair's gate holds {gate * 1e15:.1f} fF a side against cp1 = {assumed * 1e15:.1f} fF"
