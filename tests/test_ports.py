import re
import subprocess

import pytest

from conftest import MAGIC, ROOT

# Every option that changes a cell's ports or its bulk connection
OPTIONS = {
    "mos_n_ring": "gx_mos {w 1 l 0.5 nf 2}",
    "mos_n_bare": "gx_mos {w 1 l 0.5 nf 2 ring 0}",
    "mos_p_ring": "gx_mos {type pfet w 1 l 0.5 nf 2}",
    "mos_p_bare": "gx_mos {type pfet w 1 l 0.5 nf 2 ring 0}",
    "pair_n_ring": "gx_diffpair {w 1 l 0.5 nf 4}",
    "pair_n_bare": "gx_diffpair {w 1 l 0.5 nf 4 ring 0}",
    "pair_p_ring": "gx_diffpair {type pfet w 1 l 0.5 nf 4}",
    "pair_p_bare": "gx_diffpair {type pfet w 1 l 0.5 nf 4 ring 0}",
    "pair2_n_ring": "gx_diffpair {w 1 l 0.5 nf 8 rows 2}",
    "pair2_n_bare": "gx_diffpair {w 1 l 0.5 nf 8 rows 2 ring 0}",
    "pair2_p_bare": "gx_diffpair {type pfet w 1 l 0.5 nf 8 rows 2 ring 0}",
    "mirror_n_ring": "gx_mirror {w 1 l 0.5 nf 2 m 1 n 2}",
    "mirror_n_bare": "gx_mirror {w 1 l 0.5 nf 2 m 1 n 2 ring 0}",
    "mirror_n_diode_ring": "gx_mirror {w 1 l 0.5 nf 2 m 1 n 2 diode 1}",
    "mirror_n_diode_bare": "gx_mirror {w 1 l 0.5 nf 2 m 1 n 2 diode 1 ring 0}",
    "mirror_p_ring": "gx_mirror {type pfet w 1 l 0.5 nf 2 m 1 n 2}",
    "mirror_p_bare": "gx_mirror {type pfet w 1 l 0.5 nf 2 m 1 n 2 ring 0}",
    "mirror_p_diode_ring": "gx_mirror {type pfet w 1 l 0.5 nf 2 m 1 n 2 diode 1}",
    "mirror_p_diode_bare": "gx_mirror {type pfet w 1 l 0.5 nf 2 m 1 n 2 diode 1 ring 0}",
    "ptap": "gx_ring_ptap {width 4 height 4}",
    "ptap_device": "gx_ring_ptap {width 4 height 4 device 1}",
    "ntap": "gx_ring_ntap {width 4 height 4}",
    "ntap_device": "gx_ring_ntap {width 4 height 4 device 1 net VDD}",
    "shared_n": "gx_shared_ring {w 1 l 0.5}",
    "shared_p": "gx_shared_ring {type pfet w 1 l 0.5}",
    "tgate": "gx_tgate {}",
    "caparray": "gx_caparray {ratio {1 2} w 5 l 5}",
}

# Build every option, then extract each layout as it stands
SCRIPT = """
source {%(root)s/guarix/magic.tcl}
source {%(root)s/guarix/guarix.tcl}
source {%(design)s}
if {[catch {gx::build $design {%(design)s} {%(out)s} 1} message]} {
    puts stderr "build: $message"
    exit 1
}
cd {%(out)s/mag}
foreach name [dict keys $design] {
    load $name
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o extracted_$name.spice
}
quit -noprompt
"""


def subckt_ports(path, cell):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError(f"{path} has no .subckt {cell}")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ports")
    out = folder / "out"
    design = folder / "design.tcl"
    design.write_text("set design {\n%s\n}\n" % "\n".join(f"    {name} {{{entry}}}" for name, entry in OPTIONS.items()))
    script = folder / "run.tcl"
    script.write_text(SCRIPT % {"root": ROOT, "design": design, "out": out})
    result = subprocess.run(MAGIC + [str(script)], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


@pytest.mark.parametrize("name", sorted(OPTIONS))
def test_layout_ports_match_netlist(built, name):
    netlist = subckt_ports(built / "spice" / f"{name}.spice", name)
    extracted = built / "mag" / f"extracted_{name}.spice"
    assert extracted.exists(), f"Magic wrote no netlist for {name}"
    layout = subckt_ports(extracted, name)
    assert layout == netlist


@pytest.mark.parametrize("name", [name for name in OPTIONS if name.endswith("_bare")])
def test_bare_cell_labels_its_well(built, name):
    text = (built / "mag" / f"{name}.mag").read_text()
    well = "nwell" if "_p_" in name else "pwell"
    assert re.search(rf"^[rf]label {well} .* B$", text, re.MULTILINE), f"{name} has no B label on its {well}"
