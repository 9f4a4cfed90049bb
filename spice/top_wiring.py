#!/usr/bin/env python3
"""The top cell's own wiring as a netlist around the leaf cells."""
import argparse
import re
import sys
from collections import defaultdict

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


class WiringError(Exception):
    pass


def lines_of(path):
    """Read a SPICE file with its continuation lines joined."""
    out = []
    with open(path) as fh:
        for raw in fh:
            line = raw.rstrip("\n")
            if line.startswith("+") and out:
                out[-1] += " " + line[1:].strip()
            else:
                out.append(line)
    return out


def farads(text):
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m:
        raise WiringError(f"unreadable capacitance {text!r}")
    return float(m[1]) * UNITS[m[2][:1].lower()]


def subckts(path):
    """Every subcircuit's port list, and the body of each."""
    ports, bodies, name = {}, {}, None
    for line in lines_of(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            ports[name] = words[2:]
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    return ports, bodies


def top_view(path, top, leaves):
    """The top subcircuit's leaf pins (instance, pin) -> node, and its capacitors."""
    ports, bodies = subckts(path)
    if top not in bodies:
        raise WiringError(f"{path}: no subcircuit {top}")
    pins, caps, found = {}, defaultdict(float), {}
    for words in bodies[top]:
        kind = words[0][0].upper()
        if kind == "X":
            cell = words[-1]
            if cell not in leaves:
                raise WiringError(f"{path}: instance {words[0]} of {cell}, which is not a leaf")
            nodes = words[1:-1]
            if len(nodes) != len(ports[cell]):
                raise WiringError(f"{path}: {words[0]} has {len(nodes)} pins, {cell} {len(ports[cell])}")
            for port, node in zip(ports[cell], nodes):
                key = (cell, port)
                if pins.get(key, node) != node:
                    raise WiringError(f"{path}: {cell} pin {port} on two nodes")
                pins[key] = node
            found[cell] = words[0]
        elif kind == "C":
            a, b = sorted(words[1:3])
            caps[(a, b)] += farads(words[3])
        else:
            raise WiringError(f"{path}: unexpected line in {top}: {' '.join(words)}")
    missing = sorted(set(leaves) - set(found))
    if missing:
        raise WiringError(f"{path}: no instance of {', '.join(missing)}")
    return pins, caps


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("wired", help="ext2spice of the top cell with its wiring (hierarchy on)")
    ap.add_argument("bare", help="ext2spice of the same leaves placed alone")
    ap.add_argument("schematic", help="the top cell's schematic (spice/pewlc.spice)")
    ap.add_argument("leaves", nargs="+", help="each leaf's schematic netlist (its port order)")
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("--top", default="pewlc")
    ap.add_argument("--ground", default="VSS", help="the net that the substrate and leaf-internal couplings go to")
    args = ap.parse_args(argv)

    top_ports = subckts(args.schematic)[0].get(args.top)
    if not top_ports:
        raise WiringError(f"{args.schematic}: no subcircuit {args.top}")
    order = {}
    for path in args.leaves:
        for cell, plist in subckts(path)[0].items():
            order[cell] = plist
    wired_pins, wired_caps = top_view(args.wired, args.top, order)
    bare_pins, bare_caps = top_view(args.bare, args.top + "_placed", order)

    # name each wired node: a top label, or the leaf pin that it is
    net_of = {}
    for (cell, port), node in wired_pins.items():
        if port not in order[cell]:
            continue
        if "/" in node and node != "VSUBS":
            raise WiringError(f"the net of {cell} pin {port} has no label in the top cell ({node})")
        net_of[node] = args.ground if node == "VSUBS" else node
    for (cell, port), node in wired_pins.items():
        if port not in order[cell] and node in net_of and node != "VSUBS":
            raise WiringError(f"the top cell's net {node} touches {cell}'s inner node {port}")
    macro = set(net_of.values())
    unknown = [p for p in top_ports if p not in macro]
    if unknown:
        raise WiringError(f"ports with no net in the top cell: {' '.join(unknown)}")

    # the bare placement's nodes, as the wired top names them
    rename = {}
    for key, node in bare_pins.items():
        target = wired_pins.get(key)
        if target is None:
            raise WiringError(f"{key[0]} pin {key[1]} is in the bare placement only")
        if rename.get(node, target) != target:
            raise WiringError(f"bare node {node} joins two wired nodes")
        rename[node] = target

    # the wiring's own capacitance: wired less bare, pair by pair
    delta = defaultdict(float)
    for (a, b), c in wired_caps.items():
        delta[(a, b)] += c
    for (a, b), c in bare_caps.items():
        a, b = sorted((rename.get(a, a), rename.get(b, b)))
        delta[(a, b)] -= c

    def name(node):
        if node in net_of:
            return net_of[node]
        if node == "VSUBS":
            return args.ground
        return None

    couple, ground, inner = defaultdict(float), defaultdict(float), 0.0
    for (a, b), c in delta.items():
        na, nb = name(a), name(b)
        if na and nb:
            if na != nb:
                couple[tuple(sorted((na, nb)))] += c
            elif na != args.ground:
                continue
        elif na or nb:
            ground[na or nb] += c
        else:
            inner += c
    for (na, nb), c in list(couple.items()):
        if args.ground in (na, nb):
            ground[nb if na == args.ground else na] += c
            del couple[(na, nb)]

    with open(args.out, "w") as fh:
        fh.write(f"* {args.top}: the top cell's own wiring around its leaves\n")
        fh.write(f"* generated by spice/top_wiring.py from {args.wired} less {args.bare}\n")
        fh.write(f".subckt {args.top} {' '.join(top_ports)}\n")
        for cell, plist in order.items():
            inst = "x" + cell.split("_", 1)[-1]
            nodes = []
            for port in plist:
                node = wired_pins.get((cell, port))
                if node is None:
                    raise WiringError(f"{cell} pin {port} is not in the top cell's extraction")
                nodes.append(net_of[node])
            fh.write(f"{inst} {' '.join(nodes)} {cell}\n")
        k = 0
        for net, c in sorted(ground.items()):
            k += 1
            fh.write(f"cw{k} {net} {args.ground} {c * 1e15:.4f}f\n")
        for (na, nb), c in sorted(couple.items()):
            k += 1
            fh.write(f"cw{k} {na} {nb} {c * 1e15:.4f}f\n")
        fh.write(f".ends {args.top}\n")

    print(f"wrote {args.out}")
    for net, c in sorted(ground.items()):
        print(f"wiring: net {net} to {args.ground} {c * 1e15:.3f} fF")
    for (na, nb), c in sorted(couple.items()):
        print(f"wiring: net {na} to {nb} {c * 1e15:.3f} fF")
    print(f"wiring: leaf-inner couplings left out {inner * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WiringError as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
