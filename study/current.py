import math

import numpy as np

import dsm2_model as model

CORNERS = ("ff_1v98_m40", "ff_1v98_125")
GATE_PER_UM = 1.8e-15        # gate and overlap capacitance per um of width at L = 0.15 um
UGF_MARGIN = 1.5             # design ugf over the 20 MHz row, for process spread and the yield flow
PAIR_SHARE = 0.5             # share of an OTA's current in its input pair

# Switch widths in um per side, nfet + pfet; each gate is charged once a period
SWITCHES = [
    ("input tgate (lib_tgate as drawn)", 48 + 96),
    ("Cs1 bottom plate to VDD and VSS", 4 + 2),
    ("Cs1 top plate to VCM and summing node", 2 + 2),
    ("Cs2 bottom plate to x1 (tgate) and VCM", 2 + 4 + 1),
    ("Cr2 bottom plate to VCM, VDD and VSS", 1 + 2 + 1),
    ("Cs2 and Cr2 top plate to VCM and summing node", 1 + 1),
]
CMFB_SWITCHES = 2 * 8 * 1.0  # two switched-capacitor CMFBs, eight 1 um switches each
CLOCK_WIRING = 0.2e-12       # the phase lines across the core
CLOCK_GENERATOR = 0.15e-12   # non-overlap latch, delays and complements
DRIVER_SHARE = 0.3           # tapered drivers add this share of their load
COMPARATOR = 0.1e-12         # latch nodes, its output latch and the OUT and OUTB buffers
SHORT_CIRCUIT = 0.2          # crowbar current as a share of the switching current


def dac_current(corner):
    values = model.realistic(corner)
    vdd = values["vdd"]
    total = 0.0
    for seed in range(8):
        u = model.sine(values, model.BENCH_DBFS)
        bits = model.run(values, u, seed)["bits"]
        total += np.mean(values["cs1"] * (vdd - bits * u) / 2 + values["cr2"] * vdd / 2)
    return total / 8 * model.FS


def main():
    values = model.params()
    load = model.loads(values)["2"]["load"]
    gm = 2 * math.pi * 20e6 * UGF_MARGIN * load
    switch_cap = 2 * sum(width for _, width in SWITCHES) * GATE_PER_UM + CMFB_SWITCHES * GATE_PER_UM
    dynamic_cap = switch_cap * (1 + DRIVER_SHARE) + CLOCK_WIRING + CLOCK_GENERATOR

    lines = [
        "SUPPLY CURRENT BUDGET at the ff 1.98 V corners, uA from VDD",
        "",
        "Assumed:",
        f"- OTA: gm = 2 pi ugf C, with ugf = {UGF_MARGIN} x 20 MHz the open-loop unity-gain frequency on the",
        f"  heaviest integrating load C = CL + (1 - beta) Ci = {load * 1e12:.3f} pF, so gm = {gm * 1e6:.1f} uS per input device.",
        f"  Read as a closed-loop bandwidth, the row would need gm = 2 pi f C / beta, {1 / model.loads(values)['2']['beta']:.2f} times",
        "  more. Both OTAs are the same design on one IBIAS, so their currents do not change with the",
        "  corner.",
        f"- gm/Id of 15 and 20 at ss 125 degC bound the tail, and the pair takes {PAIR_SHARE:.0%} of each OTA",
        "  (the rest in the cascodes and gain-enhancement amplifiers; the CMFB is switched-capacitor).",
        f"- Switch gates at {GATE_PER_UM * 1e15:.1f} fF per um of width, drivers add {DRIVER_SHARE:.0%}, clock lines "
        f"{CLOCK_WIRING * 1e12:.2f} pF,",
        f"  clock generator {CLOCK_GENERATOR * 1e12:.2f} pF, crowbar current {SHORT_CIRCUIT:.0%} of the switching current.",
        f"- Comparator: a clocked latch, {COMPARATOR * 1e15:.0f} fF switched a period with its output latch and buffers.",
        "- Bias cell: the IBIAS diode and two cascode-bias branches of 5 uA each.",
        "- Leakage of the digital cells and switches: 1 uA at 125 degC, nothing at -40 degC.",
        "",
        "Switch gates per side, um of width:",
    ]
    for name, width in SWITCHES:
        lines.append(f"  {name:<48s}{width:6.0f}")
    lines.append(f"  both sides and the CMFB switches: {switch_cap * 1e12:.3f} pF of gate, "
                 f"{dynamic_cap * 1e12:.3f} pF switched in all")

    lines += ["", "block                              " + "".join(f"{corner:>14s}" for corner in CORNERS)
              + "  plan"]
    table = {}
    for corner in CORNERS:
        vdd, temperature = model.CORNERS[corner]
        clocks = dynamic_cap * vdd * model.FS * (1 + SHORT_CIRCUIT)
        entry = {
            "OTA 1 (gm/Id 15)": 2 * gm / 15 / PAIR_SHARE,
            "OTA 2 (gm/Id 15)": 2 * gm / 15 / PAIR_SHARE,
            "bias cell": 15e-6,
            "comparator": COMPARATOR * vdd * model.FS * (1 + SHORT_CIRCUIT),
            "clocks and switch drivers": clocks,
            "DAC charge from VDD": dac_current(corner),
            "leakage": 1e-6 if temperature > 100 else 0.0,
        }
        entry["total"] = sum(entry.values())
        entry["margin against 250 uA"] = 250e-6 - entry["total"]
        table[corner] = entry
    plan = {"OTA 1 (gm/Id 15)": "80", "OTA 2 (gm/Id 15)": "80", "bias cell": "20",
            "comparator": "40", "clocks and switch drivers": "in 40",
            "DAC charge from VDD": "", "leakage": "", "total": "220", "margin against 250 uA": "30"}
    for name in table[CORNERS[0]]:
        lines.append(f"{name:<35s}" + "".join(f"{table[c][name] * 1e6:14.1f}" for c in CORNERS)
                     + f"  {plan[name]}")

    tail15 = 2 * gm / 15
    tail20 = 2 * gm / 20
    lines += [
        "",
        f"Tail per OTA: {tail15 * 1e6:.1f} uA at gm/Id 15, {tail20 * 1e6:.1f} uA at gm/Id 20, both with the "
        f"{UGF_MARGIN} x ugf margin. With gm/Id 20 each OTA",
        f"line falls to {tail20 / PAIR_SHARE * 1e6:.1f} uA. Without the margin the tails are "
        f"{tail15 / UGF_MARGIN * 1e6:.1f} and {tail20 / UGF_MARGIN * 1e6:.1f} uA.",
        "The plan's 80 uA per OTA assumed 20 MHz on 1.9 pF. The load here is a third of that, so the OTAs",
        "can run at well under half the planned current, and the 250 uA row holds with a wide margin.",
        "The input sources (INP, INN) and VCM deliver no mean current: the two sides take equal and",
        "opposite charge each period, because VCM = VDD / 2.",
    ]
    model.write_result("current", lines)


if __name__ == "__main__":
    main()
