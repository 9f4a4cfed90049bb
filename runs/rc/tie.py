#!/usr/bin/env python3
# Tie chosen device terminals of an rc netlist to their pins
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "spice"))
from merge_parallel import spice_number  # noqa: E402

TERMINALS = ("drain", "gate", "source", "body")


def main():
    parser = argparse.ArgumentParser(description="write a copy of an rc-extracted netlist with some MOS terminals on their nets' pins")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--size", required=True, help='the devices, by their size text, e.g. "w=4.5 l=0.5"')
    parser.add_argument("--tie", required=True, help="terminals, with commas: drain, gate, source, body")
    parser.add_argument("--merge", action="store_true", help="write the tied devices that share their nodes and size as one instance with m")
    parser.add_argument("--clamp", type=float, help="write resistors above this many ohm at this value, and parallel resistors as one")
    parser.add_argument("--series", metavar="GATE,BODY", help="ohm from each gate pin to its side's tied gates, and from the body pin to its side's tied bodies")
    args = parser.parse_args()
    tied = [TERMINALS.index(t) for t in args.tie.split(",")]
    series = [float(v) for v in args.series.split(",")] if args.series else None
    sides = set()

    # move each chosen terminal from its piece of the net to the net's own name
    count = 0
    lines = []
    for line in open(args.netlist):
        words = line.split()
        if words and words[0][0] in "Xx" and args.size in line and re.search(r"fet_01v8", line):
            gate = words[2].split("__")[0]
            for index in tied:
                words[1 + index] = words[1 + index].split("__")[0]
                # move the side's terminals onto a node of their own behind the series resistor
                if series and index == 1:
                    words[1 + index] = f"{gate}_cfgate"
                if series and index == 3:
                    words[1 + index] = f"{words[1 + index]}_cf{gate}"
            sides.add((gate, words[4].split("__")[0].split("_cf")[0]))
            line = " ".join(words) + "\n"
            count += 1
        if series and line.lower().startswith(".ends"):
            for gate, body in sorted(sides):
                lines.append(f"Rcfgate_{gate} {gate} {gate}_cfgate {series[0]}\n")
                lines.append(f"Rcfbody_{gate} {body} {body}_cf{gate} {series[1]}\n")
            sides = set()
        lines.append(line)
    # merge the tied devices that now share every node
    if args.merge:
        groups, merged = {}, []
        for line in lines:
            words = line.split()
            if words and words[0][0] in "Xx" and args.size in line and re.search(r"fet_01v8", line):
                key = " ".join(words[1:])
                if key in groups:
                    groups[key][1] += 1
                    continue
                groups[key] = [len(merged), 1]
            merged.append(line)
        for key, (index, number) in groups.items():
            merged[index] = merged[index].rstrip("\n") + f" m={number}\n"
        print(f"tie: {count} devices merged into {len(groups)} instances")
        lines = merged
    # Clamp the mesh's near-opens and join parallel resistors: resistors of 1e10 ohm and more beside
    # milliohm ones leave the matrix badly conditioned, and the transient crawls.
    if args.clamp:
        conductance, first, kept = {}, {}, []
        for line in lines:
            words = line.split()
            if words and words[0][0] in "Rr" and len(words) == 4:
                key = tuple(sorted(words[1:3]))
                conductance[key] = conductance.get(key, 0.0) + 1.0 / min(spice_number(words[3]), args.clamp)
                if key in first:
                    continue
                first[key] = len(kept)
            kept.append(line)
        for key, index in first.items():
            name = kept[index].split()[0]
            kept[index] = f"{name} {key[0]} {key[1]} {1.0 / conductance[key]:.6g}\n"
        print(f"tie: resistors clamped at {args.clamp:g} ohm and joined, {len(first)} left")
        lines = kept
    open(args.out, "w").writelines(lines)
    print(f"tie: {count} devices of {args.size} with {args.tie} on their pins, in {args.out}")
    if series:
        print(f"tie: {series[0]} ohm from each gate pin and {series[1]} ohm from the body pin to each side's bodies")


if __name__ == "__main__":
    main()
