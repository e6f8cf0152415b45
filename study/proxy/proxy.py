#!/usr/bin/env python3
"""Write the run deck of the dsm2 cost proxy for one corner and one settings set."""

import argparse
import csv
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


# PROXY NETLIST

def expand(source, wiring, ratios):
    """Return the expanded proxy text, the cells it uses and its counts per subcircuit."""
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
            current = None
            out.append(raw)
            continue
        counts = subckts[current]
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


def deck(corner, settings, periods, cells, proxy, sample_at, shorted, seed=1):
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
        ".include proxy_c.spice" if shorted else ".include proxy.spice",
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
        *[f".ic v(xdsm2.{ota}.cmfb)={vdd - CMFB_DROP:g}" for ota in ("xota1", "xota2")],
        f".ic v(out)=0 v(outb)={vdd:g}",
        "",
        ".save v(out) v(xdsm2.x1p) v(xdsm2.x1n) v(xdsm2.x2p) v(xdsm2.x2n) i(vvdd) i(vvcm) i(vibias)",
        f".options {options(settings)}",
        "",
        ".control",
        f"tran {TCLK:.10g} {stop:.10g} {start:.10g} {tmax:.6g}",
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
        "linearize out",
        "wrdata bitstream.txt out",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vdd, temp


# The signoff start-up lines, so the proxy runs as a sndr bench would
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def main(argv=None):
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
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    resistors, capacitors = cell_values(DENSITY_CELLS)
    counted = {name: cell_counts(read_cell(name)) for name in DENSITY_CELLS}
    devices = sum(item["mos"] for item in counted.values())
    per_device = (sum(item["wiring_r"] for item in counted.values()) / devices,
                  sum(item["c"] for item in counted.values()) / devices)
    wiring = Wiring(resistors, capacitors, per_device)

    text, used, subckts = expand(HERE / f"{args.proxy}.sp", wiring, plate_ratios())
    cells = {name: cell_counts(read_cell(name)) for name in used}
    flat = totals("dsm2_proxy", subckts, cells)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "proxy.spice").write_text(text)
    shorted = args.wiring == "c"
    if shorted:
        for name in used:
            (out / f"{name}.spice").write_text(short_wiring.short(read_cell(name).read_text()))
        (out / "proxy_c.spice").write_text(short_wiring.short(text))
    run, vdd, temp = deck(args.corner, read_settings(args.settings), args.periods, used, args.proxy,
                          args.sample_at, shorted, args.seed)
    (out / "run.sp").write_text(run)
    (out / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    simulated = flat["r"]
    if shorted:
        simulated = sum(line.lower().startswith("r") for name in [*used, "proxy_c"]
                        for line in (out / f"{name}.spice").read_text().splitlines())
    summary = {"proxy": args.proxy, "wiring": args.wiring, "sample_at": args.sample_at, "corner": args.corner, "vdd": vdd, "temp": temp, "settings": args.settings, "periods": args.periods, "seed": args.seed,
               "mosfets": flat["mos"], "resistors": flat["r"], "resistors_simulated": simulated, "capacitors": flat["c"], "mim": flat["mim"],
               "target_r_per_mosfet": round(per_device[0], 2), "target_c_per_mosfet": round(per_device[1], 2)}
    (out / "proxy.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(json.dumps(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
