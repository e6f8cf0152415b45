#!/usr/bin/env python3
import sys

import numpy as np


def base(node):
    return node.split("__")[0]


def parse_value(text):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lower = text.lower()
    for suffix in sorted(suffixes, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * suffixes[suffix]
    return float(lower)


def read_netlist(path):
    devices, resistors = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith(("*", ".", "+")):
                continue
            kind = fields[0][0].upper()
            if kind == "X" and len(fields) >= 6 and "=" not in fields[5]:
                devices.append((fields[0], fields[1:5]))
            elif kind == "R":
                if len(fields) < 4:
                    raise ValueError(f"{path}:{number}: resistor without a value: {line.strip()}")
                try:
                    ohms = parse_value(fields[3])
                except ValueError:
                    raise ValueError(f"{path}:{number}: unreadable resistance: {line.strip()}") from None
                if ohms <= 0:
                    raise ValueError(f"{path}:{number}: resistance must be positive: {line.strip()}")
                resistors.append((fields[1], fields[2], ohms))
            elif kind == "C":
                continue
            else:
                raise ValueError(f"{path}:{number}: unknown line: {line.strip()}")
    return devices, resistors


# Every finger with a channel terminal on NET draws CURRENT into it and the port node
# is held at 0 V. Dummies, whose gate is on NET, draw nothing.
def solve(devices, resistors, net, current):
    pieces = {n for a, b, _ in resistors for n in (a, b) if base(n) == net}
    if not resistors:
        raise ValueError(f"net {net} has no resistor, so the netlist was not extracted with resistance")
    if not any("__" in node for node in pieces):
        raise ValueError(f"no resistor node is named {net}__PIECE, the form of signoff's rc extraction, "
                         f"so the pieces of {net} cannot be told apart")
    if net not in pieces:
        raise ValueError(f"port node {net} is not in its own resistor network")
    inner = sorted(pieces - {net})
    index = {node: i for i, node in enumerate(inner)}
    matrix = np.zeros((len(inner), len(inner)))
    for a, b, ohms in resistors:
        if base(a) != net or base(b) != net:
            continue
        for x, y in ((a, b), (b, a)):
            if x in index:
                matrix[index[x], index[x]] += 1 / ohms
                if y in index:
                    matrix[index[x], index[y]] -= 1 / ohms

    groups = {}
    load = np.zeros(len(inner))
    for name, (drain, gate, source, _) in devices:
        if base(gate) == net:
            continue
        ends = [t for t in (drain, source) if base(t) == net]
        others = [t for t in (drain, source) if base(t) != net]
        if len(ends) != 1:
            continue
        end = ends[0]
        if end != net and end not in index:
            raise ValueError(f"{name} meets {net} at {end}, which no resistor reaches")
        groups.setdefault(base(others[0]), []).append((name, end))
        if end in index:
            load[index[end]] += current
    if not groups:
        raise ValueError(f"no finger has a channel terminal on {net}")

    try:
        potentials = np.linalg.solve(matrix, load)
    except np.linalg.LinAlgError:
        raise ValueError(f"the network of {net} is not joined to its port") from None
    if not np.all(np.isfinite(potentials)):
        raise ValueError(f"the network of {net} is not joined to its port")
    return {group: [(name, potentials[index[end]] if end in index else 0.0) for name, end in fingers]
            for group, fingers in groups.items()}


def main(argv):
    if len(argv) != 4:
        print("usage: source_drop.py NETLIST NET CURRENT", file=sys.stderr)
        return 2
    path, net = argv[1], argv[2]
    try:
        current = parse_value(argv[3])
        groups = solve(*read_netlist(path), net, current)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for group in sorted(groups):
        fingers = groups[group]
        listed = " ".join(f"{name}={volts * 1e6:.1f}" for name, volts in fingers)
        mean = sum(volts for _, volts in fingers) / len(fingers)
        print(f"{group}: {len(fingers)} fingers, mean {mean * 1e6:.2f} uV ({listed})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
