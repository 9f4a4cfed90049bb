#!/usr/bin/env python3
# Resistance paths of an rc-extracted block
import argparse
import collections
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "spice"))
from merge_parallel import spice_number  # noqa: E402

TERMINALS = {
    "sky130_fd_pr__pfet_01v8": ("drain", "gate", "source", "body"),
    "sky130_fd_pr__nfet_01v8": ("drain", "gate", "source", "body"),
    "sky130_fd_pr__cap_mim_m3_1": ("top", "bottom"),
    "sky130_fd_pr__cap_mim_m3_2": ("top", "bottom"),
    "sky130_fd_pr__cap_var_hvt": ("gate", "well", "body"),
    "sky130_fd_pr__cap_var_lvt": ("gate", "well", "body"),
    "sky130_fd_pr__res_high_po_0p35": ("end1", "end2", "body"),
}
HIGH_OHM = 1e6


def net_of(node):
    return node.split("__")[0]


def read_subckt(path, cell):
    # join continuation lines of the cell's subcircuit
    lines, inside, ports = [], False, []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.lower().startswith(".subckt") and line.split()[1] == cell:
            inside, ports = True, line.split()[2:]
            continue
        if inside and line.lower().startswith(".ends"):
            break
        if not inside or not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not inside:
        sys.exit(f"error: no subcircuit {cell} in {path}")
    return ports, lines


def parse(lines):
    resistors, devices = [], []
    for line in lines:
        words = line.split()
        if words[0][0] in "Rr":
            resistors.append((words[1], words[2], spice_number(words[3])))
        elif words[0][0] in "Xx":
            model = next((w for w in words if w in TERMINALS), None)
            if model is None:
                continue
            nodes = words[1:words.index(model)]
            params = dict(re.findall(r"(\w+)=([^\s]+)", line))
            size = "w={} l={}".format(params.get("w", "?"), params.get("l", "?"))
            devices.append((words[0], model, size, dict(zip(TERMINALS[model], nodes))))
    return resistors, devices


class Net:
    """One net's resistor mesh, solved with one reference node grounded."""

    def __init__(self, name, resistors):
        self.name = name
        self.nodes = sorted({n for a, b, _ in resistors for n in (a, b)})
        self.index = {n: i for i, n in enumerate(self.nodes)}
        size = len(self.nodes)
        self.laplacian = numpy.zeros((size, size))
        for a, b, r in resistors:
            i, j, g = self.index[a], self.index[b], 1.0 / max(r, 1e-6)
            self.laplacian[i, i] += g
            self.laplacian[j, j] += g
            self.laplacian[i, j] -= g
            self.laplacian[j, i] -= g
        self.cache = {}

    def impedance(self, reference):
        # invert the mesh with the reference grounded
        if reference not in self.cache:
            keep = [i for i in range(len(self.nodes)) if i != self.index[reference]]
            reduced = self.laplacian[numpy.ix_(keep, keep)]
            reduced += numpy.eye(len(keep)) * 1e-15
            inverse = numpy.linalg.inv(reduced)
            self.cache[reference] = (keep, inverse)
        return self.cache[reference]

    def paths(self, reference, targets):
        # return each target's resistance and the group's equal-share figure
        keep, inverse = self.impedance(reference)
        position = {self.nodes[k]: p for p, k in enumerate(keep)}
        picked = [position[t] for t in targets if t in position]
        each = [inverse[position[t], position[t]] if t in position else 0.0 for t in targets]
        share = inverse[numpy.ix_(picked, picked)].sum() / len(targets) ** 2 if picked else 0.0
        return each, share


def main():
    parser = argparse.ArgumentParser(description="resistance from each net's reference to the devices on it")
    parser.add_argument("netlist", help="an rc-extracted netlist (signoff's cells.spice or flat.spice)")
    parser.add_argument("--cell", default=None, help="subcircuit name (default: the first one)")
    parser.add_argument("--ref", action="append", default=[], metavar="NET=NODE",
                        help="reference node of an inner net (default: a MIM plate on it, else its first node)")
    args = parser.parse_args()

    cell = args.cell
    if cell is None:
        for line in open(args.netlist):
            if line.lower().startswith(".subckt"):
                cell = line.split()[1]
                break
    ports, lines = read_subckt(args.netlist, cell)
    resistors, devices = parse(lines)
    print(f"paths: {cell} from {args.netlist}: {len(resistors)} resistors, {len(devices)} devices, ports {' '.join(ports)}")

    # report the resistors that are opens in all but name
    high = [r for r in resistors if r[2] >= HIGH_OHM]
    if high:
        nets = collections.Counter(net_of(a) for a, _, _ in high)
        print(f"paths: {len(high)} resistors of {HIGH_OHM:.0e} ohm or more (largest {max(r[2] for r in high):.3g} ohm), on "
              + ", ".join(f"{n} {c}" for n, c in nets.most_common()))

    # split the mesh by net
    by_net = collections.defaultdict(list)
    for a, b, r in resistors:
        if net_of(a) != net_of(b):
            print(f"paths: warning: resistor between nets {a} {b}")
        by_net[net_of(a)].append((a, b, r))
    meshes = {name: Net(name, rs) for name, rs in by_net.items()}

    # choose each net's reference
    references = {p: p for p in ports}
    for item in args.ref:
        name, node = item.split("=", 1)
        references[name] = node
    for name, mesh in meshes.items():
        if name in references:
            continue
        plates = [node for _, model, _, t in devices if "cap_mim" in model for node in t.values()
                  if net_of(node) == name]
        references[name] = plates[0] if plates else mesh.nodes[0]

    # group the device terminals by net, model, size, terminal and the gate's net
    groups = collections.defaultdict(list)
    for _, model, size, terminals in devices:
        gate = net_of(terminals["gate"]) if "gate" in terminals else ""
        for role, node in terminals.items():
            side = f" (gate {gate})" if gate and role != "gate" else ""
            groups[(net_of(node), model.replace("sky130_fd_pr__", ""), size, role + side)].append(node)

    print("paths: net | reference | devices, terminal | count | ohm min / median / max | equal share | count x share")
    for (name, model, size, role), nodes in sorted(groups.items()):
        mesh = meshes.get(name)
        reference = references.get(name, name)
        if mesh is None or reference not in mesh.index:
            print(f"path: {name} | {reference} | {model} {size} {role} | {len(nodes)} | no mesh")
            continue
        each, share = mesh.paths(reference, nodes)
        each = sorted(each)
        print(f"path: {name} | {reference} | {model} {size} {role} | {len(nodes)} | "
              f"{each[0]:.4g} / {each[len(each) // 2]:.4g} / {each[-1]:.4g} | {share:.4g} | {share * len(nodes):.4g}")

    # Drive the groups that differ only by their gate's net against each other, as the tank's
    # differential current does: the loss over the two groups' current, a side.
    print("paths: net | devices, terminal | gate nets | count a side | differential share a side | count x share")
    pairs = collections.defaultdict(list)
    for (name, model, size, role), nodes in sorted(groups.items()):
        if " (gate " in role:
            pairs[(name, model, size, role.split(" (gate ")[0])].append((role.split(" (gate ")[1].rstrip(")"), nodes))
    for (name, model, size, role), sides in pairs.items():
        mesh = meshes.get(name)
        if len(sides) != 2 or mesh is None or len(sides[0][1]) != len(sides[1][1]):
            continue
        keep, inverse = mesh.impedance(references.get(name, name))
        position = {mesh.nodes[k]: p for p, k in enumerate(keep)}
        drive = numpy.zeros(len(keep))
        for sign, (_, nodes) in zip((1.0, -1.0), sides):
            for node in nodes:
                if node in position:
                    drive[position[node]] += sign / len(nodes)
        share = float(drive @ inverse @ drive) / 2
        count = len(sides[0][1])
        print(f"path diff: {name} | {model} {size} {role} | {sides[0][0]}, {sides[1][0]} | {count} | {share:.4g} | {share * count:.4g}")


if __name__ == "__main__":
    main()
