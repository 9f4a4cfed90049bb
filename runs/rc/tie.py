#!/usr/bin/env python3
# Tie chosen device terminals of an rc netlist to their pins
import argparse
import re

TERMINALS = ("drain", "gate", "source", "body")


def main():
    parser = argparse.ArgumentParser(description="write a copy of an rc-extracted netlist with some MOS terminals on their nets' pins")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--size", required=True, help='the devices, by their size text, e.g. "w=4.5 l=0.5"')
    parser.add_argument("--tie", required=True, help="terminals, with commas: drain, gate, source, body")
    args = parser.parse_args()
    tied = [TERMINALS.index(t) for t in args.tie.split(",")]

    # move each chosen terminal from its piece of the net to the net's own name
    count = 0
    lines = []
    for line in open(args.netlist):
        words = line.split()
        if words and words[0][0] in "Xx" and args.size in line and re.search(r"fet_01v8", line):
            for index in tied:
                words[1 + index] = words[1 + index].split("__")[0]
            line = " ".join(words) + "\n"
            count += 1
        lines.append(line)
    open(args.out, "w").writelines(lines)
    print(f"tie: {count} devices of {args.size} with {args.tie} on their pins, in {args.out}")


if __name__ == "__main__":
    main()
