#!/usr/bin/env python3
import cmath
import math
import re
import sys

CS1 = 216e-15
CI1 = 3.456e-12
CLOAD_I1P2 = 0.2e-12            # CMFB and wiring of the system study, phase 2
CLOAD_I2P2 = 0.647e-12
TABLE_LOADS = {"i1p1": 0.776e-12, "i1p2": 0.531e-12, "i2p1": 0.354e-12, "i2p2": 0.647e-12}

FET_FIGURES = ("gm", "gmbs", "gds", "vds", "id", "cdd", "css", "cds", "csd", "cdg", "cgdo", "cgso", "capbd", "capbs")
WATCHED = {"OUTP", "OUTN", "sp_b", "sn_b", "sp_t", "sn_t", "x1", "x2"}
INPUTS = {"INP", "INN"}

# In phase 2 the closed CMFB switches tie SP_B to OUTP and SN_B to OUTN, and
# SP_T and SN_T to CMC, which carries no differential signal.
OUTPUT_P = {"OUTP", "sp_b"}
OUTPUT_N = {"OUTN", "sn_b"}


def fail(message):
    sys.stderr.write(f"analyse.py: {message}\n")
    sys.exit(1)


def net(piece):
    return piece.split("__")[0]


# NETLIST
def read_ota(path):
    devices, wires = [], []
    inside = False
    for line in open(path):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "ota"
            continue
        if not inside:
            continue
        if fields[0].lower() == ".ends":
            break
        kind = fields[0][0].upper()
        if kind == "C":
            wires.append((net(fields[1]), net(fields[2]), float(fields[3])))
        elif kind == "X":
            terminals = [f for f in fields[1:] if "=" not in f]
            model = terminals.pop()
            name = fields[0].lower()
            if model.endswith("cap_mim_m3_1"):
                devices.append({"name": name, "kind": "mim", "nets": [net(t) for t in terminals]})
            elif "fet_01v8" in model:
                d, g, s, b = (net(t) for t in terminals)
                kind = "pfet" if "pfet" in model else "nfet"
                devices.append({"name": name, "kind": kind, "d": d, "g": g, "s": s})
    if not devices:
        fail(f"no ota subcircuit in {path}")
    return devices, wires


def probe_name(device, figure):
    if device["kind"] == "mim":
        return f"@c.xota.{device['name']}.c1[capacitance]"
    return f"@m.xota.{device['name']}.msky130_fd_pr__{device['kind']}_01v8[{figure}]"


def watched(device):
    if device["kind"] == "mim":
        return any(n in OUTPUT_P | OUTPUT_N | {"sp_t", "sn_t"} for n in device["nets"])
    return device["d"] in WATCHED or device["s"] in WATCHED or device["g"] in INPUTS


def probes(cells):
    devices, _ = read_ota(cells)
    for device in devices:
        if not watched(device):
            continue
        figures = ("capacitance",) if device["kind"] == "mim" else FET_FIGURES
        for figure in figures:
            print(f"print {probe_name(device, figure)}")


# LOGS AND DATA
def read_log(path):
    values = {}
    for line in open(path):
        match = re.match(r"^\s*(@?[\w.\[\]]+)\s*=\s*(\S+)", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def figure(values, name):
    if name.lower() not in values:
        fail(f"{name} is missing from the log")
    return values[name.lower()]


def read_columns(path, complex_pairs):
    # wrdata writes the scale ahead of every vector
    rows = []
    for line in open(path):
        fields = [float(f) for f in line.split()]
        if not fields:
            continue
        data = fields[1::2]
        if complex_pairs:
            data = [complex(data[k], data[k + 1]) for k in range(0, len(data), 2)]
        rows.append((fields[0], data))
    return rows


# CAPACITANCE OF A NODE
def device_figure(values, device, name):
    return figure(values, probe_name(device, name))


def terminal_capacitance(values, device, terminal):
    # Junction and overlap parts follow the netlist's terminals, the intrinsic
    # part follows the electrical drain, which ngspice swaps when vds < 0.
    normal = device_figure(values, device, "vds") >= 0
    if terminal == "d":
        junction = device_figure(values, device, "capbd") + device_figure(values, device, "cgdo")
        intrinsic = device_figure(values, device, "cdd" if normal else "css")
    else:
        junction = device_figure(values, device, "capbs") + device_figure(values, device, "cgso")
        intrinsic = device_figure(values, device, "css" if normal else "cdd")
    return junction + intrinsic


def merged_capacitance(values, device):
    total = 0.0
    for name in ("cdd", "cds", "csd", "css", "cgdo", "cgso", "capbd", "capbs"):
        total += device_figure(values, device, name)
    return total


def role(device):
    gate = device["g"]
    if gate in INPUTS:
        return "input pair"
    if gate in ("VCASN", "VCASP"):
        return "NMOS cascodes" if device["kind"] == "nfet" else "PMOS cascodes"
    if gate.startswith("P"):
        return "CMFB switches"
    return "other devices"


def node_capacitance(group, opposite, devices, wires, values):
    parts = {}

    def add(part, value):
        parts[part] = parts.get(part, 0.0) + value

    for a, b, value in wires:
        if (a in group) == (b in group):
            continue
        other = b if a in group else a
        if other in opposite:
            add("wiring to the other side, twice", 2 * value)
        else:
            add("wiring to other nets", value)
    for device in devices:
        if device["kind"] == "mim":
            a, b = device["nets"]
            if (a in group) != (b in group):
                add("CMFB capacitors", device_figure(values, device, "capacitance"))
            continue
        inside = [t for t in ("d", "s") if device[t] in group]
        if len(inside) == 2:
            add(role(device), merged_capacitance(values, device))
        elif inside:
            add(role(device), terminal_capacitance(values, device, inside[0]))
    return parts


def side_devices(devices, gate=None, terminal_net=None):
    found = []
    for device in devices:
        if device["kind"] == "mim":
            continue
        if gate and device["g"] != gate:
            continue
        if terminal_net and terminal_net not in (device["d"], device["s"]):
            continue
        found.append(device)
    return found


def total(values, devices, name):
    return sum(device_figure(values, device, name) for device in devices)


def bench_table(bench_figures):
    bench = read_log(bench_figures)
    print("0. BENCH ON THE EXTRACTED NETLISTS [X1]")
    print()
    print(f"signoff sim on benches/ota_ac.sp at tt: gain {figure(bench, 'gain_db'):.2f} dB, "
          f"vocm {figure(bench, 'vocm_mv'):.2f} mV, idd {figure(bench, 'idd_ua'):.3f} uA")
    print("load   cload pF   ugf MHz   phase deg   pm deg")
    for load in ("i1p1", "i1p2", "i2p1", "i2p2"):
        phase = figure(bench, f"phase_{load}_deg")
        print(f"{load:<6s} {1e12 * TABLE_LOADS[load]:8.3f} {figure(bench, f'ugf_{load}_hz') / 1e6:9.3f} "
              f"{phase:11.2f} {180 + phase:8.2f}")
    print()


def ugf(cells, log, bench_figures):
    devices, wires = read_ota(cells)
    values = read_log(log)
    bench = read_log(bench_figures)
    bench_ugf = figure(bench, "ugf_i2p2_hz")
    bench_phase = figure(bench, "phase_i2p2_deg")
    own_ugf = figure(values, "ugf_i2p2_hz")

    # side A: INP, drives OUTN through x1; side B: INN, drives OUTP through x2
    sides = {"A": ("INP", "x1", OUTPUT_N, OUTPUT_P, "OUTN"), "B": ("INN", "x2", OUTPUT_P, OUTPUT_N, "OUTP")}
    rows = {}
    for side, (gate, inner, output, other, output_name) in sides.items():
        pair = side_devices(devices, gate=gate)
        cascodes = side_devices(devices, gate="VCASN", terminal_net=inner)
        gm = total(values, pair, "gm")
        current = total(values, pair, "id")
        parts = node_capacitance(output, other, devices, wires, values)
        parts = {"cload": CLOAD_I2P2, **parts}
        inner_parts = node_capacitance({inner}, {"x2" if inner == "x1" else "x1"}, devices, wires, values)
        cascode_g = total(values, cascodes, "gm") + total(values, cascodes, "gmbs") + total(values, cascodes, "gds")
        pair_gds = total(values, pair, "gds")
        rows[side] = {
            "gate": gate, "inner": inner, "output": output_name, "fingers": len(pair),
            "gm": gm, "id": current, "parts": parts, "c_out": sum(parts.values()),
            "c_inner": sum(inner_parts.values()), "cascode_g": cascode_g, "pair_gds": pair_gds,
            "cascodes": len(cascodes),
        }

    print("1. UGF AGAINST GM OVER THE LOAD [X1, X2]")
    print()
    print("Operating point of the extracted ota and bias on benches/ota_ac.sp as it stands")
    print("(i2p2: cload 0.647 pF, CMFB switches in phase 2), run X2.")
    print(f"vocm {figure(values, 'vocm_mv'):.2f} mV, idd {figure(values, 'idd_ua'):.3f} uA")
    print()
    print("side  gate  drives  fingers   gm uS   id uA  gm/id 1/V")
    for side, row in rows.items():
        print(f"{side:<5s} {row['gate']:<5s} {row['output']:<7s} {row['fingers']:7d} {1e6 * row['gm']:7.2f} "
              f"{1e6 * row['id']:7.3f} {row['gm'] / row['id']:10.2f}")
    print()
    print("Capacitance at each output against AC ground in fF. Wiring is every extracted")
    print("capacitor on a piece of the output or of the CMFB node that the closed switch")
    print("ties to it (SP_B, SN_B), taken twice where its other end is on the other")
    print("output. Devices count cdd or css, the overlap and the junction of the terminal")
    print("on the output, and all of a closed switch.")
    to_inputs = sum(value for a, b, value in wires if {a, b} & (OUTPUT_P | OUTPUT_N) and {a, b} & INPUTS)
    print(f"Extracted capacitance from the outputs to INP and INN: {1e15 * to_inputs:.3f} fF")
    names = []
    for row in rows.values():
        for name in row["parts"]:
            if name not in names:
                names.append(name)
    print(f"{'part':<34s} {'OUTN':>8s} {'OUTP':>8s}")
    for name in names:
        print(f"{name:<34s} {1e15 * rows['A']['parts'].get(name, 0):8.2f} {1e15 * rows['B']['parts'].get(name, 0):8.2f}")
    print(f"{'total':<34s} {1e15 * rows['A']['c_out']:8.2f} {1e15 * rows['B']['c_out']:8.2f}")
    print()

    per_side = {side: row["gm"] / (2 * math.pi * row["c_out"]) for side, row in rows.items()}
    hand = (per_side["A"] + per_side["B"]) / 2
    print("Hand ugf = gm / (2 pi C_out) for each side, and their mean for the differential gain.")
    print(f"side A {per_side['A'] / 1e6:.3f} MHz, side B {per_side['B'] / 1e6:.3f} MHz, mean {hand / 1e6:.3f} MHz")
    print(f"bench ugf_i2p2 (X1) {bench_ugf / 1e6:.3f} MHz, phase {bench_phase:.2f} deg; "
          f"the same bench in X2 {own_ugf / 1e6:.3f} MHz")
    print(f"hand against bench {100 * (hand / bench_ugf - 1):+.2f} %")
    for load, value in TABLE_LOADS.items():
        if load == "i2p2":
            continue
        wrong = sum(row["gm"] / (2 * math.pi * (row["c_out"] - CLOAD_I2P2 + value)) for row in rows.values()) / 2
        print(f"  with the {load} load ({1e12 * value:.3f} pF) the hand figure would read "
              f"{wrong / 1e6:.2f} MHz, {100 * (wrong / bench_ugf - 1):+.1f} %")
    print()

    print("Remaining difference, each part at the bench's ugf:")
    print("- alpha: the cascode passes the pair's current less what the pair's gds and the")
    print("  source node's capacitance Cx take, g3 / (g3 + gds1 + j w Cx) with g3 = gm + gmbs + gds")
    print("- the pair's drain transcapacitance cdg adds j w cdg to gm, a right-half-plane zero")
    print("  at gm / (2 pi |cdg|), the gate-drain part of the model")
    print("- the closed CMFB switches (xs3 and xs4 or xs7 and xs8, R from their gds) lie in")
    print("  series with Cs of the CMFB, so less of it is seen and some turns into loss")
    print("- the excess phase that these leave is taken as one far pole, which lowers |A| by its cosine")
    w = 2 * math.pi * bench_ugf
    print(f"{'figure':<44s} {'side A':>10s} {'side B':>10s}")
    table = {}
    for side, row in rows.items():
        gate, inner, output, _, output_name = sides[side]
        bottom, top = ("sn_b", "sn_t") if output_name == "OUTN" else ("sp_b", "sp_t")
        pair = side_devices(devices, gate=gate)
        alpha = row["cascode_g"] / (row["cascode_g"] + row["pair_gds"] + 1j * w * row["c_inner"])
        transfer = sum(device_figure(values, d, "gm") + 1j * w * device_figure(values, d, "cdg") for d in pair) / row["gm"]
        closed = [d for d in devices if d["kind"] != "mim" and {d["d"], d["s"]} in ({output_name, bottom}, {top, "CMC"})]
        resistance = 0.0
        for ends in ({output_name, bottom}, {top, "CMC"}):
            resistance += 1 / sum(device_figure(values, d, "gds") for d in closed if {d["d"], d["s"]} == ends)
        cmfb_cs = sum(device_figure(values, d, "capacitance") for d in devices
                      if d["kind"] == "mim" and set(d["nets"]) == {bottom, top})
        x = w * resistance * cmfb_cs
        lost = cmfb_cs * x ** 2 / (1 + x ** 2)
        conductance = w ** 2 * resistance * cmfb_cs ** 2 / (1 + x ** 2)
        c_seen = row["c_out"] - lost
        lead = math.degrees(math.atan(conductance / (w * c_seen)))
        lag = -math.degrees(cmath.phase(alpha)) - math.degrees(cmath.phase(transfer)) - lead
        rest = -(bench_phase + 90) - lag
        corrected = row["gm"] * abs(transfer) * abs(alpha) / (2 * math.pi * c_seen)
        far = corrected * math.cos(math.radians(rest)) if rest > 0 else corrected
        table[side] = [
            ("Cx, fF", 1e15 * row["c_inner"], ".1f"),
            ("g3, uS", 1e6 * row["cascode_g"], ".1f"),
            ("cascode pole g3 / (2 pi Cx), MHz", row["cascode_g"] / (2 * math.pi * row["c_inner"]) / 1e6, ".0f"),
            ("|alpha|", abs(alpha), ".4f"),
            ("  phase, deg", math.degrees(cmath.phase(alpha)), ".2f"),
            ("sum of cdg, fF", 1e15 * sum(device_figure(values, d, "cdg") for d in pair), ".1f"),
            ("|1 + j w cdg / gm|", abs(transfer), ".4f"),
            ("  phase, deg", math.degrees(cmath.phase(transfer)), ".2f"),
            ("CMFB switches in series, kohm", resistance / 1e3, ".2f"),
            ("CMFB Cs no longer seen, fF", 1e15 * lost, ".2f"),
            ("  phase lead of its loss, deg", lead, ".2f"),
            ("excess phase left for far poles, deg", rest, ".2f"),
            ("hand with the three parts, MHz", corrected / 1e6, ".3f"),
            ("  and with the far pole, MHz", far / 1e6, ".3f"),
        ]
        row["corrected"], row["far"] = corrected, far
    for k in range(len(table["A"])):
        name, a, form = table["A"][k]
        b = table["B"][k][1]
        print(f"{name:<44s} {format(a, form):>10s} {format(b, form):>10s}")
    corrected = (rows["A"]["corrected"] + rows["B"]["corrected"]) / 2
    far = (rows["A"]["far"] + rows["B"]["far"]) / 2
    print(f"mean of the sides: {corrected / 1e6:.3f} MHz ({100 * (corrected / bench_ugf - 1):+.2f} %), "
          f"with the far pole {far / 1e6:.3f} MHz ({100 * (far / bench_ugf - 1):+.2f} %) against the bench")
    print()
    return rows


# LOOP GAIN
def crossing(rows, index):
    for (f0, d0), (f1, d1) in zip(rows, rows[1:]):
        m0, m1 = abs(d0[index]), abs(d1[index])
        if m0 >= 1 > m1:
            k = math.log(m0) / (math.log(m0) - math.log(m1))
            return math.exp(math.log(f0) + k * (math.log(f1) - math.log(f0)))
    fail("the loop gain never crosses 1")


def at(rows, f):
    for (f0, d0), (f1, d1) in zip(rows, rows[1:]):
        if f0 <= f <= f1:
            k = (math.log(f) - math.log(f0)) / (math.log(f1) - math.log(f0))
            return [a + k * (b - a) for a, b in zip(d0, d1)]
    fail(f"no point at {f} Hz")


def loop(folder, bench_figures, ota_rows):
    values = read_log(f"{folder}/run.log")
    bench = read_log(bench_figures)
    rows = read_columns(f"{folder}/loop.txt", True)
    drive = read_columns(f"{folder}/drive.txt", True)

    # T, Tv, Ti, Yin
    fc = crossing(rows, 0)
    t_c = at(rows, fc)
    phase_c = math.degrees(cmath.phase(t_c[0]))
    if phase_c > 0:
        phase_c -= 360
    pm = 180 + phase_c
    fv = crossing(rows, 1)
    phase_v = math.degrees(cmath.phase(at(rows, fv)[1]))
    cin = t_c[3].imag / (2 * math.pi * fc)
    beta = CI1 / (CI1 + CS1 + cin)
    load = CLOAD_I1P2 + (1 - beta) * CI1

    print("2. PHASE MARGIN AGAINST THE STEP RESPONSE [X3, X4, X5]")
    print()
    print("First integrator in phase 2 around the extracted ota and bias: per side Cs1 216 fF")
    print("from a driven node to the summing node, Ci1 3.456 pF to the opposite output and")
    print("0.2 pF on each output, DC loops of benches/ota_ac.sp.")
    print()
    print(f"op (X3): vocm {figure(values, 'vocm_mv'):.3f} mV, output difference {figure(values, 'vod_uv'):.1f} uV, "
          f"summing nodes {figure(values, 'vsum_mv'):.3f} mV against VCMI {figure(values, 'vcmi_mv'):.3f} mV")
    print()
    print("Loop gain by voltage and current injection at the OTA inputs (X3),")
    print("T = (Tv Ti - 1) / (Tv + Ti + 2):")
    print(f"crossover {fc / 1e6:.3f} MHz, phase {phase_c:.2f} deg, pm {pm:.2f} deg")
    print(f"voltage injection alone: crossover {fv / 1e6:.3f} MHz, phase {phase_v:.2f} deg (the summing node")
    print("is no low impedance against the OTA's gates, so Tv alone is far off)")
    t_low = abs(rows[0][1][0])
    print(f"|T| at {rows[0][0]:.0f} Hz: {t_low:.0f} ({20 * math.log10(t_low):.1f} dB)")
    print(f"OTA input capacitance at the crossover {1e15 * cin:.1f} fF, so beta = Ci1 / (Ci1 + Cs1 + Cin) = {beta:.4f}")
    print(f"and the OTA sees CL + (1 - beta) Ci1 = {1e12 * load:.4f} pF (doc/ota.md's i1p2 row: 0.531 pF with 0.15 pF of input)")
    own = {side: row["c_out"] - CLOAD_I2P2 for side, row in ota_rows.items()}
    predicted = beta * sum(row["gm"] / (2 * math.pi * (own[side] + load)) for side, row in ota_rows.items()) / 2
    print(f"beta gm / (2 pi (C_out - cload + CL + (1 - beta) Ci1)) from X2 = {predicted / 1e6:.3f} MHz, "
          f"{100 * (predicted / fc - 1):+.2f} % against the crossover")
    print()
    print("ota_ac's pm against the loop's (X1, X3). The bench reads the OTA's phase at its own ugf, the")
    print("loop crosses at beta times the ugf on a heavier load, where the excess phase is smaller. The")
    print("last column scales the bench's excess phase past -90 deg to the loop's crossover.")
    print("load    ugf MHz   pm deg   scaled to the crossover, pm deg")
    for name in ("i1p2", "i2p2"):
        ugf_load = figure(bench, f"ugf_{name}_hz")
        excess = -(figure(bench, f"phase_{name}_deg") + 90)
        print(f"{name:<6s} {ugf_load / 1e6:8.3f} {90 - excess:8.2f} {90 - excess * fc / ugf_load:12.2f}")
    print(f"loop   {fc / 1e6:8.3f} {pm:8.2f}")
    print()

    # The summing node's response to the drive is k / (1 + T)
    reference = None
    worst_mag, worst_deg = 0.0, 0.0
    for (f, d), (_, l) in zip(drive, rows):
        product = d[0] * (1 + l[0])
        if reference is None and f >= 1e6:
            reference = product
        if reference is not None and f <= 3 * fc:
            ratio = product / reference
            worst_mag = max(worst_mag, abs(abs(ratio) - 1))
            worst_deg = max(worst_deg, abs(math.degrees(cmath.phase(ratio))))
    print("The summing node's response to the drive (X3, third run) times 1 + T is constant within")
    print(f"{100 * worst_mag:.2f} % and {worst_deg:.2f} deg from 1 MHz to 3 times the crossover, so the summing")
    print("node's step response is that of 1 / (1 + T), and its undershoot is the overshoot of")
    c_load = CLOAD_I1P2 + sum(own.values()) / 2
    k_hand = CS1 * (c_load + CI1) / (c_load * (CI1 + CS1 + cin) + CI1 * (CS1 + cin))
    print(f"T / (1 + T). k = {abs(reference):.4f} against Cs1 (CL + Ci1) / (CL Ctot + Ci1 (Cs1 + Cin)) = {k_hand:.4f},")
    print(f"with CL = 0.2 pF and the OTA's own {1e15 * sum(own.values()) / 2:.1f} fF.")
    print()
    return {"fc": fc, "pm": pm}


# STEP RESPONSE
def two_pole_pm(zeta):
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def zeta_from_pm(pm):
    low, high = 1e-3, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if two_pole_pm(middle) < pm else (low, middle)
    return low


def slow_pole_ratio(n):
    # slow closed-loop pole over the crossover of wu / (s (1 + s / p2)), p2 = n wc
    wu = math.sqrt(1 + 1 / n ** 2)
    return n / 2 * (1 - math.sqrt(1 - 4 * wu / n))


def zeta_from_overshoot(overshoot):
    log = math.log(overshoot)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)


def read_step(path):
    rows = read_columns(path, False)
    return [r[0] for r in rows], [r[1][0] for r in rows], [r[1][1] for r in rows]


def mean_over(times, values, begin, end):
    picked = [v for t, v in zip(times, values) if begin <= t <= end]
    return sum(picked) / len(picked)


def step_figures(folder, start, edge, swing, stop):
    times, vout, vsum = read_step(f"{folder}/step.txt")
    before = [k for k, t in enumerate(times) if t <= start]
    out0, sum0 = vout[before[-1]], vsum[before[-1]]
    vout = [v - out0 for v in vout]
    vsum = [v - sum0 for v in vsum]
    drift = max(abs(v) for v in vout[: before[-1] + 1])
    out_end = mean_over(times, vout, stop - 5e-9, stop)
    sum_end = mean_over(times, vsum, stop - 5e-9, stop)
    tail = [v for t, v in zip(times, vsum) if t >= stop - 20e-9]
    noise = max(tail) - min(tail)

    after = [k for k, t in enumerate(times) if t >= start + 2 * edge]
    # Charge settles through the extracted wiring in the first tens of ps, so
    # the error is taken from its plateau, the highest point of the next ns.
    window = [k for k in after if times[k] <= start + 1e-9]
    peak = max(window, key=lambda k: vsum[k])
    e0 = vsum[peak] - sum_end
    lowest = min(after, key=lambda k: vsum[k])
    undershoot = max(0.0, (sum_end - vsum[lowest]) / e0)
    jump = min(vout[k] for k in window)
    final_out = out_end
    crossed = [k for k in after if vout[k] >= final_out]
    overshoot_out = max(0.0, (max(vout[k] for k in crossed) - final_out) / final_out) if crossed else 0.0

    # single-pole fit of the tail of the error, 30 % to 0.3 %
    points = [(times[k] - start, math.log((vsum[k] - sum_end) / e0)) for k in after
              if k > peak and 3e-3 <= (vsum[k] - sum_end) / e0 <= 0.3]
    n = len(points)
    mean_t = sum(p[0] for p in points) / n
    mean_y = sum(p[1] for p in points) / n
    slope = sum((p[0] - mean_t) * (p[1] - mean_y) for p in points) / sum((p[0] - mean_t) ** 2 for p in points)
    residual = max(abs(p[1] - (mean_y + slope * (p[0] - mean_t))) for p in points)
    return {
        "drift": drift, "out_end": out_end, "sum_end": sum_end, "noise": noise, "e0": e0,
        "e0_at": times[peak] - start, "undershoot": undershoot, "undershoot_at": times[lowest] - start,
        "jump": jump, "overshoot_out": overshoot_out, "tau": -1 / slope,
        "fit_residual": residual, "fit_points": n,
    }


def step(folder, check, loop_figures, start, edge, swing, stop):
    fig = step_figures(folder, start, edge, swing, stop)
    other = step_figures(check, start, edge, swing, stop)
    ideal = CS1 / CI1 * swing

    print(f"Differential step of {1e3 * swing:g} mV at the driven nodes, {1e12 * edge:g} ps edges, at {1e9 * start:g} ns, "
          f"run to {1e9 * stop:g} ns (X4: 10 ps")
    print("steps at most, X5: 5 ps). reltol 1e-6, vntol 1e-10. Times from the start of the edge.")
    print()
    print(f"{'figure':<52s} {'X4':>12s} {'X5':>12s}")

    def line(name, key, scale, form):
        print(f"{name:<52s} {format(scale * fig[key], form):>12s} {format(scale * other[key], form):>12s}")

    line("largest output move before the step, uV", "drift", 1e6, ".4f")
    line("output, settled, uV", "out_end", 1e6, ".3f")
    line("output against Cs1/Ci1 x step", "out_end", 1 / ideal, ".5f")
    line("output's first jump (feedthrough through Ci1), uV", "jump", 1e6, ".1f")
    line("output overshoot, share of the settled step", "overshoot_out", 1, ".2e")
    line("summing node's plateau e0, uV", "e0", 1e6, ".2f")
    line("  reached at, ns", "e0_at", 1e9, ".3f")
    line("summing node, settled, uV", "sum_end", 1e6, ".4f")
    line("summing node's undershoot, share of e0", "undershoot", 1, ".2e")
    line("  lowest point at, ns", "undershoot_at", 1e9, ".2f")
    line("summing node's spread over the last 20 ns, uV", "noise", 1e6, ".4f")
    line("tau of the error between 30 % and 0.3 %, ns", "tau", 1e9, ".4f")
    line("  worst misfit in ln(error)", "fit_residual", 1, ".4f")
    print()

    fc = loop_figures["fc"]
    print(f"1 / (2 pi tau) = {1 / (2 * math.pi * fig['tau']) / 1e6:.3f} MHz against the loop gain's crossover "
          f"{fc / 1e6:.3f} MHz (X3)")
    floor = max(fig["noise"] / fig["e0"], abs(fig["undershoot"] - other["undershoot"]), 1e-5)
    if fig["undershoot"] > 3 * floor:
        zeta = zeta_from_overshoot(fig["undershoot"])
        pm_step = two_pole_pm(zeta)
        print(f"overshoot {fig['undershoot']:.3e}: zeta {zeta:.4f}, two-pole pm {pm_step:.2f} deg")
    else:
        bound = zeta_from_overshoot(3 * floor)
        print(f"The undershoot ({fig['undershoot']:.1e}) lies within 3 times the numerical floor ({floor:.1e}),")
        print(f"so the overshoot is below {3 * floor:.1e}: zeta above {bound:.3f} and a two-pole pm above "
              f"{two_pole_pm(bound):.2f} deg. zeta = 1 gives {two_pole_pm(1.0):.2f} deg.")

    zeta = zeta_from_pm(loop_figures["pm"])
    print(f"The two-pole loop with X3's pm of {loop_figures['pm']:.2f} deg has zeta {zeta:.3f}, so it shows no overshoot either.")

    # A two-pole loop with the crossover of X3 and the slow pole of the step
    ratio = 1 / (2 * math.pi * fc * fig["tau"])
    if ratio <= 1:
        print(f"The step's slow pole lies {ratio:.4f} times the crossover, which no two-pole loop gives.")
    else:
        low, high = 4.0 * math.sqrt(1 + 1 / 16) + 1e-9, 1e4
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if slow_pole_ratio(middle) > ratio else (low, middle)
        pm_tau = 90 - math.degrees(math.atan(1 / low))
        print(f"The step's slow pole lies {ratio:.4f} times above X3's crossover. A two-pole loop with that")
        print(f"crossover and that slow pole has its second pole at {low:.2f} times the crossover, "
              f"{low * fc / 1e6:.0f} MHz, and pm {pm_tau:.2f} deg.")
    print()


def main():
    if len(sys.argv) < 2:
        fail("usage: analyse.py probes CELLS | leaks LOG | results CELLS X1_LOG X2 X3 X4 X5")
    if sys.argv[1] == "probes":
        probes(sys.argv[2])
    elif sys.argv[1] == "leaks":
        values = read_log(sys.argv[2])
        print(" ".join(f"{name}={figure(values, name):.10e}" for name in ("leak_cmc", "leak_sump", "leak_sumn")))
    elif sys.argv[1] == "results":
        cells, x1, x2, x3, x4, x5 = sys.argv[2:8]
        bench_table(x1)
        rows = ugf(cells, f"{x2}/run.log", x1)
        figures = loop(x3, x1, rows)
        step(x4, x5, figures, start=5e-9, edge=20e-12, swing=5e-3, stop=80e-9)
    else:
        fail(f"no command {sys.argv[1]}")


if __name__ == "__main__":
    main()
