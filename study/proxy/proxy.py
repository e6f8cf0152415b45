#!/usr/bin/env python3
"""Write the run deck of the dsm2 cost proxy for one corner and one settings set."""

import argparse
import csv
import hashlib
import json
import math
import random
import re
import sys
from pathlib import Path

import short_wiring

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
NETLISTS = ROOT / "build/signoff/guarix/netlists"
HEADERS = ROOT / "build/signoff/guarix/spec/tgate_ron"

FS = 2.048e6
TCLK = 1 / FS
SETTLE = 64
SAMPLES = 4096
SIGNAL_BIN = 3
IBIAS = 10e-6
CLOCK_EDGE = 1e-9
CMFB_DROP = 1.25           # V below VDD, the load gate at tt
BOLTZMANN = 1.380649e-23

# Sampling capacitors of each proxy netlist, for the kT/C sources
PROXIES = {
    "dsm2_proxy": (216e-15, 432e-15),         # the capacitors of doc/system.md
    "dsm2_proxy_half": (1e-12, 0.25e-12),     # the first proxy, integrator gains of 0.5
}

# The cells whose wiring density the plain devices copy
DENSITY_CELLS = ("lib_tgate", "lib_diffpair2", "lib_mirror")
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_AREA_CAP = 2e-15       # F/um2, with the 0.15 um plate growth of the model
MIM_GROWTH = 0.15
CHECKPOINT_AT = 0.3        # share of the period, away from the clock edges and the noise step


# EXTRACTED CELLS

def read_cell(name):
    path = NETLISTS / f"{name}.spice"
    if not path.is_file():
        sys.exit(f"proxy.py: {path} is missing, run 'make lib' and the pex step of signoff first")
    return path


def cell_counts(path):
    mos = wiring_r = other_r = caps = mims = 0
    nodes = set()
    ports = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            ports = fields[2:]
        elif head.startswith("x") and any(model in fields for model in MOS_MODELS):
            mos += 1
        elif head.startswith("x") and MIM_MODEL in fields:
            mims += 1
        elif head.startswith("rw"):
            wiring_r += 1
            nodes.update(fields[1:3])
        elif head.startswith("r"):
            other_r += 1
        elif head.startswith("c"):
            caps += 1
    return {"mos": mos, "wiring_r": wiring_r, "other_r": other_r, "c": caps, "mim": mims,
            "nodes": len(nodes - set(ports))}


def cell_values(names):
    resistors, capacitors = [], []
    for name in names:
        for line in read_cell(name).read_text().splitlines():
            fields = line.split()
            if fields and fields[0].startswith("Rw"):
                resistors.append(float(fields[3]))
            elif fields and fields[0].startswith("Cw"):
                capacitors.append(float(fields[3]))
    return sorted(resistors), sorted(capacitors)


def plate_ratios():
    """Parasitic of each MIM plate to the substrate, as a share of the capacitor, from lib_caparray."""
    text = read_cell("lib_caparray").read_text()
    units = sum(1 for line in text.splitlines() if re.match(r"X\d+ TOP2 BOT2 ", line))
    width = float(re.search(r"TOP2 BOT2 \S+ l=(\S+) w=(\S+)", text).group(2))
    nominal = units * MIM_AREA_CAP * (width + MIM_GROWTH) ** 2
    found = dict(re.findall(r"^Cw\d+ B (BOT2|TOP2) (\S+)", text, re.M))
    return float(found["TOP2"]) / nominal, float(found["BOT2"]) / nominal


# PLAIN DEVICE WIRING

class Wiring:
    def __init__(self, resistors, capacitors, per_device, seed=1):
        self.random = random.Random(seed)
        self.low = resistors[: len(resistors) // 2]
        self.all = resistors
        self.capacitors = capacitors
        self.r_per_device, self.c_per_device = per_device
        self.r_due = 0.0
        self.c_due = 0.0
        self.index = 0

    def resistor(self, pool):
        return self.random.choice(pool)

    def expand(self, fields, nets, lines):
        """Give one plain MOSFET its own terminal nodes, resistor mesh and coupling capacitors."""
        name, drain, gate, source, body, model = fields[:6]
        params = dict(item.split("=", 1) for item in fields[6:])
        width = float(params["w"])
        params.setdefault("ad", f"{0.14 * width:.4g}")
        params.setdefault("as", f"{0.14 * width:.4g}")
        params.setdefault("pd", f"{2 * (width + 0.14):.4g}")
        params.setdefault("ps", f"{2 * (width + 0.14):.4g}")

        tag = name.lower()
        terminals = {}
        added = []
        for role, net in (("d", drain), ("g", gate), ("s", source)):
            node = f"{net}__{tag}_{role}"
            group = [node]
            added.append((net, node, self.resistor(self.low)))
            if role != "g":
                middle = f"{net}__{tag}_{role}m"
                group.append(middle)
                added.append((net, middle, self.resistor(self.low)))
                added.append((middle, node, self.resistor(self.low)))
            terminals[role] = (net, group)

        # mesh links to earlier devices on the same net
        self.r_due += self.r_per_device - len(added)
        roles = ["d", "s", "g"]
        turn = 0
        tries = 0
        while self.r_due >= 1 and tries < 12:
            net, group = terminals[roles[turn % 3]]
            turn += 1
            tries += 1
            earlier = nets.get(net, [])
            if not earlier:
                continue
            added.append((self.random.choice(group), self.random.choice(earlier), self.resistor(self.all)))
            self.r_due -= 1
        for net, group in terminals.values():
            nets.setdefault(net, []).extend(group)

        lines.append(" ".join([name, terminals["d"][1][0], terminals["g"][1][0], terminals["s"][1][0], body, model]
                              + [f"{key}={value}" for key, value in params.items()]))
        for a, b, value in added:
            self.index += 1
            lines.append(f"Rp{self.index} {a} {b} {value:.6g}")

        # coupling capacitors between the device nets
        pairs = [(gate, drain), (gate, source), (drain, body), (source, body), (drain, source)]
        self.c_due += self.c_per_device
        capacitors = 0
        for a, b in pairs:
            if self.c_due < 1:
                break
            if a == b:
                continue
            self.index += 1
            lines.append(f"Cp{self.index} {a} {b} {self.random.choice(self.capacitors):.6g}")
            self.c_due -= 1
            capacitors += 1
        return len(added), capacitors


# VARIANTS
# Device names of the parts of dsm2_proxy.sp, the same in dsm2_proxy_half.sp
PARTS = {
    "clock": r"X(ck[np]|[np][12][ab]|i[12][a-e][np])",
    "comparator": r"X(cm[tab]|c[npr][ab]|crf[ab]|s[ab][pqno])",
    "dac": r"X(rp[np]|rn[np])",
    "switches": r"X(sw\d[np]|t[12][cs][pn]|s2i[pn][np]|r2[cr][pn][np])",
}
PHASES = ("phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "phi2e", "phi2eb")
STAND_INS = ("switches", "otas", "comparator", "flipflop", "dac")
TGATE_RON = 232.0            # ohm, tgate_ron of lib_tgate at tt
SWITCH_RON_UM = 22.3e3       # ohm um of one NMOS, so two NMOS-PMOS pairs of lib_tgate's widths give TGATE_RON
IDEAL_DELAY = 0.5e-9         # ideal phases start this long after the CLK edge, off its breakpoints
IDEAL_GAP = 2e-9
HOLD_RON = 10e3
HOLD_C = 100e-15
HOLD_SLOPE = 20              # 1/V, the hold conductance turns on over about 0.2 V of phi1


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [port for port in fields[2:] if "=" not in port]
    sys.exit(f"proxy.py: {path} holds no subcircuit {name}")


def instance(name, path, cell, nets):
    """Instance line of a project cell, its ports taken by name from the netlist."""
    ports = subckt_ports(path, cell)
    if sorted(ports) != sorted(nets):
        sys.exit(f"proxy.py: {cell} in {path} has ports {' '.join(ports)}, expected {' '.join(sorted(nets))}")
    return " ".join([name] + [nets[port] for port in ports] + [cell])


class Variant:
    """Parts of the proxy replaced by the project's cells, ideal clocks or stand-ins."""

    def __init__(self, vdd=1.8, clkgen=None, comparator=None, ideal_clocks=False, stand_ins=(), ideal_edge=CLOCK_EDGE,
                 comparator_clock="phi1"):
        self.vdd = vdd
        self.comparator_clock = comparator_clock
        self.ideal_edge = ideal_edge
        self.clkgen = clkgen
        self.comparator = comparator
        self.ideal_clocks = ideal_clocks
        self.stand_ins = set(stand_ins)
        self.models = {}
        if clkgen and ideal_clocks:
            sys.exit("proxy.py: --clkgen and --ideal-clocks both replace the clock generator")
        if (bool(comparator) + len(self.stand_ins & {"comparator", "flipflop"})) > 1:
            sys.exit("proxy.py: only one of --comparator and the comparator stand-ins can replace the comparator")

    def label(self):
        words = []
        if self.clkgen:
            words.append(f"clkgen {self.clkgen}")
        if self.ideal_clocks:
            words.append("ideal clocks" + (f" with {self.ideal_edge * 1e9:g} ns edges" if self.ideal_edge != CLOCK_EDGE else ""))
        if self.comparator:
            words.append(f"comparator {self.comparator}"
                         + (f" on {self.comparator_clock}" if self.comparator_clock != "phi1" else ""))
        words += [f"{part} stand-in" for part in sorted(self.stand_ins)]
        return ", ".join(words) or "proxy"

    def dropped_parts(self):
        parts = set()
        if self.clkgen or self.ideal_clocks:
            parts.add("clock")
        if self.comparator or self.stand_ins & {"comparator", "flipflop"}:
            parts.add("comparator")
        parts |= self.stand_ins & {"dac"}
        return parts

    def drops(self, subckt, fields):
        return subckt == "dsm2_proxy" and any(re.fullmatch(PARTS[part], fields[0]) for part in self.dropped_parts())

    def switch_model(self, ron):
        model = f"sw_{ron:.0f}"
        self.models[model] = f".model {model} sw vt={self.vdd / 2:g} vh=0 ron={ron:.0f} roff=1e12"
        return model

    def rewrite(self, subckt, fields):
        name = fields[0]
        if "otas" in self.stand_ins and fields[-1] == "dsm2_ota":
            return fields[:-1] + ["dsm2_ota_linear"]
        if "switches" not in self.stand_ins:
            return fields
        if fields[-1] == "lib_tgate":
            a, z, enable = fields[1:4]
            return ["S" + name[1:], a, z, enable, "VSS", self.switch_model(TGATE_RON)]
        if re.fullmatch(PARTS["switches"], name):
            drain, gate, source, body, model = fields[1:6]
            width = float(dict(item.split("=", 1) for item in fields[6:])["w"])
            if model == "sky130_fd_pr__nfet_01v8":
                return ["S" + name[1:], drain, source, gate, "VSS", self.switch_model(SWITCH_RON_UM / width)]
            return ["S" + name[1:], drain, source, "VDD", gate, self.switch_model(2 * SWITCH_RON_UM / width)]
        return fields

    def extra(self, subckt):
        if subckt != "dsm2_proxy":
            return []
        lines = []
        if self.ideal_clocks:
            lines += ideal_phases(self.vdd, self.ideal_edge)
        if self.clkgen:
            nets = {"CLK": "CLK", "VDD": "VDD", "VSS": "VSS", **{phase.upper(): phase for phase in PHASES}}
            lines.append(instance("Xclkgen", self.clkgen, "clkgen", nets))
        if self.comparator:
            nets = {"INP": "x2p", "INN": "x2n", "CLK": self.comparator_clock, "D": "OUT", "DB": "OUTB", "VDD": "VDD", "VSS": "VSS"}
            lines.append(instance("Xcomparator", self.comparator, "comparator", nets))
        if "comparator" in self.stand_ins:
            # The hold is a smooth conductance because a sw switch there stopped ngspice with
            # "Timestep too small", and the sign is an XSPICE bridge because a steep tanh of x2
            # crawled at picosecond steps.
            gate = f"(0.5+0.5*tanh({HOLD_SLOPE:g}*(v(phi1)-{self.vdd / 2:g})))"
            self.models["adc_sign"] = ".model adc_sign adc_bridge(in_low=0 in_high=0)"
            self.models["inverter_decision"] = ".model inverter_decision d_inverter"
            self.models["dac_decision"] = (f".model dac_decision dac_bridge(out_low=0 out_high={self.vdd:g} "
                                           f"t_rise={CLOCK_EDGE:g} t_fall={CLOCK_EDGE:g})")
            lines += [f"Bhold VSS held I={1 / HOLD_RON:g}*{gate}*(v(x2p)-v(x2n)-v(held))",
                      f"Chold held VSS {HOLD_C:g}",
                      "Asign [held] [held_d] adc_sign",
                      "Ainvert held_d heldb_d inverter_decision",
                      "Adrive [held_d heldb_d] [OUT OUTB] dac_decision"]
        if "flipflop" in self.stand_ins:
            # The same decision by an XSPICE flip-flop on the rising edge of phi1
            self.models["adc_sign"] = ".model adc_sign adc_bridge(in_low=0 in_high=0)"
            self.models["adc_clock"] = f".model adc_clock adc_bridge(in_low={self.vdd / 2:g} in_high={self.vdd / 2:g})"
            self.models["dff_decision"] = ".model dff_decision d_dff"
            self.models["dac_decision"] = (f".model dac_decision dac_bridge(out_low=0 out_high={self.vdd:g} "
                                           f"t_rise={CLOCK_EDGE:g} t_fall={CLOCK_EDGE:g})")
            lines += ["Edecision decision VSS x2p x2n 1",
                      "Asign [decision] [decision_d] adc_sign",
                      "Aclock [phi1] [phi1_d] adc_clock",
                      "Adecide decision_d phi1_d NULL NULL out_d outb_d dff_decision",
                      "Adrive [out_d outb_d] [OUT OUTB] dac_decision"]
        if "dac" in self.stand_ins:
            lines += ["Erefp refp VSS OUT VSS 1", "Erefn refn VSS OUTB VSS 1"]
        return lines

    def includes(self):
        files = {}
        if self.clkgen:
            files["clkgen.spice"] = Path(self.clkgen)
        if self.comparator:
            files["comparator.spice"] = Path(self.comparator)
        if "otas" in self.stand_ins:
            files["stand_ins.spice"] = HERE / "stand_ins.sp"
        return files


def ideal_phases(vdd, edge=CLOCK_EDGE):
    """Eight pulse sources, early phases falling IDEAL_GAP ahead of the late ones."""
    rise = IDEAL_DELAY + 2 * IDEAL_GAP + edge
    lines = []
    for phase in PHASES:
        start = rise if phase.startswith("phi1") else TCLK / 2 + rise
        width = TCLK / 2 - 2 * IDEAL_GAP - 2 * edge + (0 if "e" in phase else IDEAL_GAP)
        low, high = (vdd, 0) if phase.endswith("b") else (0, vdd)
        lines.append(f"V{phase} {phase} VSS pulse({low:g} {high:g} {start:.10g} {edge:g} {edge:g} {width:.10g} {TCLK:.10g})")
    return lines


def flat_counts(path, top):
    """MOSFETs and parasitics of one subcircuit of a project netlist, every instance expanded."""
    blocks = {}
    current = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            current = blocks.setdefault(fields[1], {"mos": 0, "r": 0, "c": 0, "mim": 0, "instances": []})
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            names = [field for field in fields if "=" not in field]
            if any(model in fields for model in MOS_MODELS):
                current["mos"] += 1
            elif MIM_MODEL in fields:
                current["mim"] += 1
            else:
                current["instances"].append(names[-1])
        elif current is not None and head[0] in "rc":
            current["r" if head[0] == "r" else "c"] += 1

    def total(name):
        sums = {key: blocks[name][key] for key in ("mos", "r", "c", "mim")}
        for child in blocks[name]["instances"]:
            for key, value in total(child).items():
                sums[key] += value
        return sums
    return total(top)


# PROXY NETLIST

def expand(source, wiring, ratios, variant=None):
    """Return the expanded proxy text, the cells it uses and its counts per subcircuit."""
    variant = variant or Variant()
    out = []
    cells = set()
    subckts = {}
    current = None
    nets = {}
    mim_index = 0
    for raw in source.read_text().splitlines():
        fields = raw.split()
        if not fields or raw.startswith("*"):
            out.append(raw)
            continue
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1]
            subckts[current] = {"mos": 0, "r": 0, "c": 0, "mim": 0, "instances": []}
            nets = {}
            out.append(raw)
            continue
        if head == ".ends":
            for line in variant.extra(current):
                out.append(line)
                counts = subckts[current]
                words = line.split()
                if words[0].lower().startswith("x"):
                    counts["instances"].append(words[-1])
            current = None
            out.append(raw)
            continue
        counts = subckts[current]
        if variant.drops(current, fields):
            # The wiring of a dropped device is still drawn, so every other device keeps its values
            if head.startswith("x") and fields[5:6] and fields[5] in MOS_MODELS:
                wiring.expand(fields, nets, [])
            continue
        fields = variant.rewrite(current, fields)
        raw = " ".join(fields) if fields != raw.split() else raw
        head = fields[0].lower()
        if head.startswith("x") and fields[5:6] and fields[5] in MOS_MODELS:
            resistors, capacitors = wiring.expand(fields, nets, out)
            counts["r"] += resistors
            counts["c"] += capacitors
            counts["mos"] += 1
            continue
        if head.startswith("x") and fields[3:4] == [MIM_MODEL]:
            out.append(raw)
            params = dict(item.split("=", 1) for item in fields[4:])
            area = (float(params["w"]) + MIM_GROWTH) * (float(params["l"]) + MIM_GROWTH)
            value = MIM_AREA_CAP * area
            for plate, ratio in zip(fields[1:3], ratios):
                mim_index += 1
                out.append(f"Cm{mim_index} {plate} VSS {ratio * value:.6g}")
                counts["c"] += 1
            counts["mim"] += 1
            continue
        if head.startswith("x"):
            model = fields[-1]
            if model.startswith("lib_"):
                cells.add(model)
            counts["instances"].append(model)
        out.append(raw)
    return "\n".join(out) + "\n", cells, subckts


def totals(top, subckts, cells):
    """Flat counts of one subcircuit, every instance expanded."""
    if top in cells:
        found = cells[top]
        if "r" in found:
            return found
        return {"mos": found["mos"], "r": found["wiring_r"] + found["other_r"], "c": found["c"], "mim": found["mim"]}
    counts = subckts[top]
    sums = {key: counts[key] for key in ("mos", "r", "c", "mim")}
    for child in counts["instances"]:
        for key, value in totals(child, subckts, cells).items():
            sums[key] += value
    return sums


# RUN DECK

def header(corner, seed=1):
    path = HEADERS / corner / "run.sp"
    if not path.is_file():
        sys.exit(f"proxy.py: no signoff header for corner {corner} at {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.strip() == ".include cells.spice":
            break
        lines.append(re.sub(r"^\.option seed=\d+", f".option seed={seed}", line))
    vdd = float(re.search(r"^\.param vdd=(\S+)", "\n".join(lines), re.M).group(1))
    temp = float(re.search(r"^\.temp (\S+)", "\n".join(lines), re.M).group(1))
    return lines, vdd, temp


def read_settings(name):
    with open(HERE / "settings.tsv") as handle:
        for row in csv.DictReader(handle, delimiter="\t"):
            if row["name"] == name:
                return row
    sys.exit(f"proxy.py: no settings named {name} in settings.tsv")


def options(settings):
    words = [f"reltol={settings['reltol']}", f"abstol={settings['abstol']}", f"vntol={settings['vntol']}",
             f"chgtol={settings['chgtol']}", f"trtol={settings['trtol']}", f"method={settings['method']}",
             f"maxord={settings['maxord']}", settings["solver"], "rshunt=1e12"]
    # rshunt gives the operating point search a path to ground from every node. Without it
    # gmin stepping fails on the wiring meshes and the transient start can hang for minutes.
    if settings["interp"] == "1":
        words.append("interp")
    return " ".join(words)


def deck(corner, settings, periods, cells, proxy, sample_at, shorted, seed=1, variant=None, checkpoints=(),
         loop_check=False, waves=False):
    variant = variant or Variant()
    lines, vdd, temp = header(corner, seed)
    kelvin = temp + 273.15
    cs1, cs2 = PROXIES[proxy]
    sigma1 = math.sqrt(BOLTZMANN * kelvin / cs1)
    sigma2 = math.sqrt(BOLTZMANN * kelvin / cs2)
    start = sample_at * TCLK
    stop = (periods - 1 + sample_at) * TCLK
    measured = min(SAMPLES, periods - 1)
    since = stop - measured * TCLK
    tmax = float(settings["tmax_ns"]) * 1e-9
    fin = SIGNAL_BIN * FS / SAMPLES

    lines += [
        f".param tclk={TCLK:.10g}",
        f".param sigma1={sigma1:.6g} sigma2={sigma2:.6g}",
        *[f".include ./{name}.spice" if shorted else f".include {read_cell(name)}" for name in sorted(cells)],
        *[f".include ./{name}" for name in variant.includes()],
        ".include proxy_c.spice" if shorted else ".include proxy.spice",
        *sorted(variant.models.values()),
        "",
        "* BENCH",
        "Vvdd vdd 0 {vdd}",
        "Vvss vss 0 0",
        "Vvcm vcm 0 {vdd/2}",
        "Vibias ibias ibias_sink 0",
        f"Iibias ibias_sink 0 {IBIAS:g}",
        f"Vclk clk 0 pulse({{vdd}} 0 {{tclk/2}} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {{tclk/2-{CLOCK_EDGE:g}}} {{tclk}})",
        f"Vinp inp 0 sin({{vdd/2}} {{vdd/4}} {fin:.10g})",
        f"Vinn inn 0 sin({{vdd/2}} {{-vdd/4}} {fin:.10g})",
        "Xdsm2 vdd vss vcm ibias clk inp inn out outb dsm2_proxy",
        "",
        "* START",
        "* The summing nodes and the CMFB gates have no DC path, so gmin alone would pull them to",
        "* ground. They are held for the operating point only, and the latch is started low.",
        *[f".ic v(xdsm2.{node})={vdd / 2:g}" for node in ("sum1p", "sum1n", "sum2p", "sum2n")],
        *[f".ic v(xdsm2.{ota}.cmfb)={vdd - CMFB_DROP:g}" for ota in ("xota1", "xota2")
          if "otas" not in variant.stand_ins],
        f".ic v(out)=0 v(outb)={vdd:g}",
        "",
        ".save v(out) v(xdsm2.x1p) v(xdsm2.x1n) v(xdsm2.x2p) v(xdsm2.x2n) i(vvdd) i(vvcm) i(vibias)",
        f".options {options(settings)}",
        "",
        ".control",
        *control_run(f"tran {TCLK:.10g} {stop:.10g} {start:.10g} {tmax:.6g}", checkpoints),
        "rusage all",
        f"meas tran mean_vdd avg i(vvdd) from={since:.10g} to={stop:.10g}",
        f"meas tran mean_vcm avg i(vvcm) from={since:.10g} to={stop:.10g}",
        f"meas tran mean_ibias avg i(vibias) from={since:.10g} to={stop:.10g}",
        "let delivered_vdd = -mean_vdd",
        "let delivered_vcm = -mean_vcm",
        "let delivered_ibias = -mean_ibias",
        "print delivered_vdd",
        "print delivered_vcm",
        "print delivered_ibias",
        "let points = length(time)",
        "print points",
        *(loop_figures(start + 20 * TCLK, stop) if loop_check else []),
        *(["set filetype=binary", "write waves.raw"] if waves else []),
        "linearize out",
        "wrdata bitstream.txt out",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vdd, temp


def control_run(command, checkpoints):
    """The analysis, stopped at each checkpoint (periods) to log the CPU time and the counts so far."""
    if not checkpoints:
        return [command]
    lines = [f"stop when time = {(period + CHECKPOINT_AT) * TCLK:.10g}" for period in checkpoints]
    lines.append(command)
    for period in checkpoints:
        lines += [f"echo checkpoint {period}", "rusage traniter tranpoints accept rejected",
                  f"shell sh checkpoint.sh {period}", "resume"]
    lines += ["echo checkpoint end", "shell sh checkpoint.sh end"]
    return lines


def loop_figures(since, stop):
    """Differential swing and common-mode range of both integrators after the first periods."""
    lines = []
    for stage in ("x1", "x2"):
        p, n = f"v(xdsm2.{stage}p)", f"v(xdsm2.{stage}n)"
        lines += [f"let {stage}_diff = {p} - {n}", f"let {stage}_cm = ({p} + {n}) / 2"]
        for vector in (f"{stage}_diff", f"{stage}_cm"):
            for kind in ("min", "max"):
                lines.append(f"meas tran {vector}_{kind} {kind} {vector} from={since:.10g} to={stop:.10g}")
    return lines


# The script logs the CPU time of ngspice, its grandparent through the shell of `shell`
CHECKPOINT_SCRIPT = """p=$PPID
while [ "$p" -gt 1 ] && [ "$(cat /proc/$p/comm)" != ngspice ]; do p=$(cut -d' ' -f4 /proc/$p/stat); done
echo "$1 $(cut -d' ' -f14,15 /proc/$p/stat)" >> checkpoints.txt
"""


# The signoff start-up lines, so the proxy runs as a sndr bench would
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def main(argv=None):
    global NETLISTS, HEADERS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--settings", default="ref")
    parser.add_argument("--periods", type=int, default=SETTLE + SAMPLES)
    parser.add_argument("--seed", type=int, default=1, help="seed of the kT/C sources")
    parser.add_argument("--proxy", choices=sorted(PROXIES), default="dsm2_proxy")
    parser.add_argument("--sample-at", type=float, default=0.45,
                        help="share of the period at which OUT is read, before the next decision")
    parser.add_argument("--wiring", choices=("rc", "c"), default="c",
                        help="c shorts every wiring resistor, as a c extraction would give")
    parser.add_argument("--signoff", default=str(NETLISTS.parent),
                        help="signoff output holding netlists/ and the tgate_ron decks whose header the run takes")
    parser.add_argument("--clkgen", help="netlist holding the project's clkgen, which replaces the clock generator")
    parser.add_argument("--comparator", help="netlist holding the project's comparator, which replaces the "
                        "StrongARM latch and the SR latch")
    parser.add_argument("--comparator-clock", default="phi1", choices=PHASES,
                        help="the phase on the project's comparator's CLK, evaluating while it is high")
    parser.add_argument("--ideal-clocks", action="store_true", help="eight pulse sources instead of the clock generator")
    parser.add_argument("--ideal-edge", type=float, default=CLOCK_EDGE, help="rise and fall time of the ideal phases, s")
    parser.add_argument("--stand-in", action="append", default=[], choices=STAND_INS,
                        help="replace a part by a stand-in of its behaviour, repeatable")
    parser.add_argument("--checkpoints", default="",
                        help="periods, comma separated, at which the CPU time and the counts so far are logged")
    parser.add_argument("--loop-check", action="store_true",
                        help="log the swing and common mode of both integrators")
    parser.add_argument("--save-waves", action="store_true", help="write the saved vectors to waves.raw")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    NETLISTS = Path(args.signoff).resolve() / "netlists"
    HEADERS = Path(args.signoff).resolve() / "spec/tgate_ron"
    for option in ("clkgen", "comparator"):
        if getattr(args, option) and not Path(getattr(args, option)).is_file():
            sys.exit(f"proxy.py: {getattr(args, option)} is missing")
    checkpoints = [int(period) for period in args.checkpoints.split(",") if period]
    if any(not 0 < period < args.periods - 1 for period in checkpoints):
        sys.exit("proxy.py: every checkpoint must lie inside the run")
    variant = Variant(header(args.corner)[1], args.clkgen, args.comparator, args.ideal_clocks, args.stand_in,
                      args.ideal_edge, args.comparator_clock)

    resistors, capacitors = cell_values(DENSITY_CELLS)
    counted = {name: cell_counts(read_cell(name)) for name in DENSITY_CELLS}
    devices = sum(item["mos"] for item in counted.values())
    per_device = (sum(item["wiring_r"] for item in counted.values()) / devices,
                  sum(item["c"] for item in counted.values()) / devices)
    wiring = Wiring(resistors, capacitors, per_device)

    text, used, subckts = expand(HERE / f"{args.proxy}.sp", wiring, plate_ratios(), variant)
    cells = {name: cell_counts(read_cell(name)) for name in used}
    cells["dsm2_ota_linear"] = {"mos": 0, "r": 0, "c": 0, "mim": 0}
    for name in ("clkgen", "comparator"):
        if getattr(args, name):
            cells[name] = flat_counts(getattr(args, name), name)
    flat = totals("dsm2_proxy", subckts, cells)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    included = {}
    for name, source in variant.includes().items():
        (out / name).write_text(source.read_text())
        included[name] = {"source": str(source), "sha256": hashlib.sha256(source.read_bytes()).hexdigest()}
    defined = [line.split()[1] for name in included for line in (out / name).read_text().splitlines()
               if line.lower().startswith(".subckt")]
    if len(defined) != len(set(defined)):
        sys.exit(f"proxy.py: the included netlists define a subcircuit twice: {sorted(defined)}")
    if checkpoints:
        (out / "checkpoint.sh").write_text(CHECKPOINT_SCRIPT)
    (out / "proxy.spice").write_text(text)
    shorted = args.wiring == "c"
    if shorted:
        for name in used:
            (out / f"{name}.spice").write_text(short_wiring.short(read_cell(name).read_text()))
        (out / "proxy_c.spice").write_text(short_wiring.short(text))
    run, vdd, temp = deck(args.corner, read_settings(args.settings), args.periods, used, args.proxy,
                          args.sample_at, shorted, args.seed, variant, checkpoints, args.loop_check,
                          args.save_waves)
    (out / "run.sp").write_text(run)
    (out / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    simulated = flat["r"]
    if shorted:
        simulated = sum(line.lower().startswith("r") for name in [*used, "proxy_c"]
                        for line in (out / f"{name}.spice").read_text().splitlines())
    summary = {"proxy": args.proxy, "wiring": args.wiring, "sample_at": args.sample_at, "corner": args.corner, "vdd": vdd, "temp": temp, "settings": args.settings, "periods": args.periods, "seed": args.seed,
               "mosfets": flat["mos"], "resistors": flat["r"], "resistors_simulated": simulated, "capacitors": flat["c"], "mim": flat["mim"],
               "target_r_per_mosfet": round(per_device[0], 2), "target_c_per_mosfet": round(per_device[1], 2)}
    if variant.dropped_parts() or variant.stand_ins or checkpoints:
        summary.update({"variant": variant.label(), "included": included, "checkpoints": checkpoints,
                        "checkpoint_at": CHECKPOINT_AT, "simulated_periods": args.periods - 1 + args.sample_at})
    (out / "proxy.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(json.dumps(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
