#!/usr/bin/env python3
"""Write the run deck of one project cell alone, driven and loaded as dsm2 drives it."""

import argparse
import hashlib
import json
import math
import sys
from pathlib import Path

import proxy

TCLK = proxy.TCLK

# Loads of the clock generator's outputs in dsm2
CLKGEN_LOADS = {"PHI1": 250e-15, "PHI1B": 450e-15, "PHI1E": 50e-15, "PHI1EB": 50e-15,
                "PHI2": 100e-15, "PHI2B": 100e-15, "PHI2E": 50e-15, "PHI2EB": 50e-15}

# Comparator drive, the second integrator's output and its swing
SOURCE_R = 9.3e3
SOURCE_C = 0.35e-12
OUTPUT_LOAD = 20e-15
COMPARATOR_EDGE = 0.5e-9
SLOW_PEAK = 0.2              # V differential
SLOW_PERIODS = 64            # periods of the clock a cycle of the slow sine
ALTERNATING = 0.12           # V differential, sign flips every period
STEP_AT = 0.75               # share of the period, in phase 2
STEP_EDGE = 2e-9


def clkgen_bench(ports):
    lines = [f"Vclk CLK 0 pulse({{vdd}} 0 {{tclk/2}} {proxy.CLOCK_EDGE:g} {proxy.CLOCK_EDGE:g} "
             f"{{tclk/2-{proxy.CLOCK_EDGE:g}}} {{tclk}})"]
    lines += [f"Cload{port.lower()} {port} 0 {value:g}" for port, value in CLKGEN_LOADS.items()]
    nets = {port: port for port in ports}
    nets["VSS"] = "0"
    lines.append(" ".join(["Xdut"] + [nets[port] for port in ports] + ["clkgen"]))
    return lines, ["CLK", *CLKGEN_LOADS]


def differential_levels(periods):
    """Input held through each period, changing once a period in phase 2."""
    return [SLOW_PEAK * math.sin(2 * math.pi * (k + 0.5) / SLOW_PERIODS) + ALTERNATING * (-1) ** k
            for k in range(periods + 1)]


def comparator_bench(ports, periods):
    edge = COMPARATOR_EDGE
    lines = [f"Vclk CLK 0 pulse(0 {{vdd}} 0 {edge:g} {edge:g} {{tclk/2-{edge:g}}} {{tclk}})"]
    levels = differential_levels(periods)
    for side, sign in (("p", 1), ("n", -1)):
        points = [f"0 {{vdd/2{sign * levels[0] / 2:+.6g}}}"]
        for k in range(1, len(levels)):
            at = (k - 1 + STEP_AT) * TCLK
            points.append(f"{at:.10g} {{vdd/2{sign * levels[k - 1] / 2:+.6g}}}")
            points.append(f"{at + STEP_EDGE:.10g} {{vdd/2{sign * levels[k] / 2:+.6g}}}")
        lines.append(f"Vin{side} src{side} 0 pwl(")
        lines += [f"+ {point}" for point in points]
        lines.append("+ )")
        lines.append(f"Rin{side} src{side} in{side} {SOURCE_R:g}")
        lines.append(f"Cin{side} in{side} 0 {SOURCE_C:g}")
    lines += [f"Cloadd D 0 {OUTPUT_LOAD:g}", f"Cloaddb DB 0 {OUTPUT_LOAD:g}"]
    nets = {"INP": "inp", "INN": "inn", "CLK": "CLK", "D": "D", "DB": "DB", "VDD": "vdd", "VSS": "0"}
    lines.append(" ".join(["Xdut"] + [nets[port] for port in ports] + ["comparator"]))
    return lines, ["CLK", "inp", "inn", "D", "DB"]


def deck(cell, netlist, corner, settings, periods, checkpoints, save_all):
    lines, vdd, temp = proxy.header(corner)
    ports = proxy.subckt_ports(netlist, cell)
    expected = {"clkgen": ["CLK", *CLKGEN_LOADS, "VDD", "VSS"],
                "comparator": ["INP", "INN", "CLK", "D", "DB", "VDD", "VSS"]}[cell]
    if sorted(ports) != sorted(expected):
        sys.exit(f"cell.py: {cell} in {netlist} has ports {' '.join(ports)}, expected {' '.join(expected)}")
    bench, saved = clkgen_bench(ports) if cell == "clkgen" else comparator_bench(ports, periods)
    stop = periods * TCLK
    tmax = float(settings["tmax_ns"]) * 1e-9
    lines += [
        f".param tclk={TCLK:.10g}",
        f".include ./{cell}.spice",
        "",
        "* BENCH",
        "Vvdd vdd 0 {vdd}",
        *bench,
        "",
        "" if save_all else ".save " + " ".join(f"v({node})" for node in saved) + " i(vvdd)",
        f".options {proxy.options(settings)}",
        "",
        ".control",
        *proxy.control_run(f"tran {TCLK:.10g} {stop:.10g} 0 {tmax:.6g}", checkpoints),
        "rusage all",
        f"meas tran mean_vdd avg i(vvdd) from=0 to={stop:.10g}",
        "let delivered_vdd = -mean_vdd",
        "print delivered_vdd",
        *(["set filetype=binary", "write waves.raw"] if save_all else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vdd, temp


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", choices=("clkgen", "comparator"), required=True)
    parser.add_argument("--netlist", required=True, help="spice file holding the cell and its instance subcircuits")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--settings", default="t10r3a")
    parser.add_argument("--periods", type=int, default=520)
    parser.add_argument("--signoff", default=str(proxy.NETLISTS.parent))
    parser.add_argument("--checkpoints", default="")
    parser.add_argument("--save-all", action="store_true", help="keep every node and write waves.raw")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    proxy.HEADERS = Path(args.signoff).resolve() / "spec/tgate_ron"
    netlist = Path(args.netlist)
    if not netlist.is_file():
        sys.exit(f"cell.py: {netlist} is missing")
    checkpoints = [int(period) for period in args.checkpoints.split(",") if period]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{args.cell}.spice").write_text(netlist.read_text())
    run, vdd, temp = deck(args.cell, netlist, args.corner, proxy.read_settings(args.settings), args.periods,
                          checkpoints, args.save_all)
    (out / "run.sp").write_text(run)
    (out / ".spiceinit").write_text("\n".join(proxy.SPICEINIT) + "\n")
    if checkpoints:
        (out / "checkpoint.sh").write_text(proxy.CHECKPOINT_SCRIPT)
    summary = {"cell": args.cell, "corner": args.corner, "vdd": vdd, "temp": temp, "settings": args.settings,
               "periods": args.periods, "simulated_periods": args.periods, "checkpoints": checkpoints,
               "checkpoint_at": proxy.CHECKPOINT_AT, "variant": f"{args.cell} alone, {netlist}",
               "included": {f"{args.cell}.spice": {"source": str(netlist),
                                                   "sha256": hashlib.sha256(netlist.read_bytes()).hexdigest()}}}
    (out / "proxy.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(json.dumps(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
