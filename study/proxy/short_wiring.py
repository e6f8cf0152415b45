#!/usr/bin/env python3
"""Copy an extracted netlist with every wiring resistor shorted, as a "c" extraction would give."""

import re
import sys
from pathlib import Path

WIRING = re.compile(r"^R[wp]\d", re.IGNORECASE)


def node_fields(fields):
    """Indices of the node fields of an element line."""
    kind = fields[0][0].lower()
    if kind in "crlvib":
        return [1, 2]
    if kind in "se":
        return [1, 2, 3, 4]
    if kind == "a":
        return []
    if kind == "x":
        params = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
        return list(range(1, params - 1))
    raise ValueError(f"unexpected element {fields[0]}")


def short_block(ports, lines):
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    # Keep a port, or a name without the extractor's __ suffix, as the merged node's name
    fixed = set(ports) | {"0"}
    for fields in lines:
        if WIRING.match(fields[0]):
            a, b = find(fields[1]), find(fields[2])
            if a == b:
                continue
            if b in fixed or ("__" in a and "__" not in b):
                a, b = b, a
            if b in fixed:
                raise ValueError(f"wiring resistor {fields[0]} joins ports {a} and {b}")
            parent[b] = a

    out = []
    for fields in lines:
        if WIRING.match(fields[0]):
            continue
        fields = list(fields)
        indices = node_fields(fields)
        for index in indices:
            fields[index] = find(fields[index])
        if fields[0][0].lower() == "c" and fields[1] == fields[2]:
            continue
        out.append(" ".join(fields))
    return out


def short(text):
    out = []
    ports = None
    block = []
    for line in text.splitlines():
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            ports, block = fields[2:], []
            out.append(line)
        elif head == ".ends":
            out.extend(short_block(ports, block))
            out.append(line)
            ports = None
        elif ports is not None and fields and not head.startswith(("*", "+", ".")):
            block.append(fields)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: short_wiring.py EXTRACTED.spice OUT.spice")
    Path(sys.argv[2]).write_text(short(Path(sys.argv[1]).read_text()))
