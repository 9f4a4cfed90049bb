#!/usr/bin/env python3
# Drawn resistance on the merged netlists
import argparse
import re
import sys


def is_fet(words, kind):
    return len(words) > 5 and words[0][0] in "Xx" and words[5] == f"sky130_fd_pr__{kind}_01v8"


def trunk(lines, ports, ohm):
    # Put each tank port behind the trunk's resistance: every device of the leaf then sees the
    # coil terminal through it, as it would at the end of its own trunk in the top cell.
    inner = {port: f"{port}_trunk" for port in ports}
    out = []
    for line in lines:
        words = line.split()
        if words and not line.lower().startswith((".subckt", ".ends", "*", "+")):
            words = [inner.get(word, word) for word in words]
            line = " ".join(words) + "\n"
        if line.lower().startswith(".ends"):
            out += [f"Rtrunk_{port} {port} {inner[port]} {ohm:.6g}\n" for port in ports]
        out.append(line)
    return out


def xcp(lines, gate, well):
    # The fixed capacitance: pfets whose drain, source and body are VSS and whose gate is a tank
    # node. Each side's gates sit behind the gate's resistance and its well behind the well's.
    out, sides = [], []
    for line in lines:
        words = line.split()
        if is_fet(words, "pfet") and words[1] == words[3] == words[4] == "VSS" and words[2] in ("OUTP", "OUTN"):
            side = words[2]
            words[2], words[4] = f"{side}_cfgate", f"VSS_cf{side}"
            sides.append(side)
            line = " ".join(words) + "\n"
        if line.lower().startswith(".ends"):
            for side in sides:
                out.append(f"Rcfgate_{side} {side} {side}_cfgate {gate:.6g}\n")
                out.append(f"Rcfwell_{side} VSS VSS_cf{side} {well:.6g}\n")
        out.append(line)
    if sorted(sides) != ["OUTN", "OUTP"]:
        sys.exit(f"standin: found the fixed capacitance on {sorted(sides)}, not on OUTP and OUTN once each")
    return out


def pair(lines, sheet, contact):
    # The pair's gates: each finger's poly is contacted at one end (the generator alternates the
    # contacts at these lengths), so it counts a third of its squares, its neck to the contact
    # pad and one poly contact; the fingers of a device are in parallel.
    out, found = [], []
    for line in lines:
        words = line.split()
        kind = "pfet" if is_fet(words, "pfet") else "nfet" if is_fet(words, "nfet") else None
        if kind and {words[1], words[3]} & {"OUTP", "OUTN"} and words[2] not in ("OUTP_cfgate", "OUTN_cfgate"):
            size = dict(word.split("=") for word in words[6:] if "=" in word)
            w, l, fingers = float(size["w"]), float(size["l"]), int(size.get("m", 1))
            neck = 0.32 if kind == "pfet" else 0.275
            finger = sheet * (w / l / 3 + neck / l) + contact
            gate = words[2]
            words[2] = f"{gate}_g{words[0]}"
            out.append(f"Rgate_{words[0]} {gate} {words[2]} {finger / fingers:.6g}\n")
            found.append(words[0])
            line = " ".join(words) + "\n"
        out.append(line)
    if len(found) != 4:
        sys.exit(f"standin: found {len(found)} pair devices on OUTP and OUTN, not 4")
    return out


def bank(lines, unit):
    # The switches: an nfet between a bit's plates ak and kk. A bit of n units takes a unit's
    # series resistance over n, half on each side of its switch.
    out, bits = [], set()
    for line in lines:
        words = line.split()
        if is_fet(words, "nfet"):
            ends = sorted(words[1:4:2])
            match = [re.fullmatch(r"([ak])(\d)", end) for end in ends]
            if all(match) and [m.group(1) for m in match] == ["a", "k"] and match[0].group(2) == match[1].group(2):
                bit = int(match[0].group(2))
                words[1], words[3] = f"{words[1]}_sw", f"{words[3]}_sw"
                bits.add(bit)
                line = " ".join(words) + "\n"
        if line.lower().startswith(".ends"):
            for bit in sorted(bits):
                units = 2 ** bit
                for end in (f"a{bit}", f"k{bit}"):
                    out.append(f"Rsw_{end} {end} {end}_sw {unit / (2 * units):.6g}\n")
        out.append(line)
    if sorted(bits) != [0, 1, 2, 3]:
        sys.exit(f"standin: found switches for bits {sorted(bits)}, not 0 to 3")
    return out


def main():
    parser = argparse.ArgumentParser(description="write a merged netlist with its drawn series resistances")
    parser.add_argument("block", choices=("xcp", "bank"))
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--trunk", type=float, required=True, help="ohm from each tank port to the leaf")
    parser.add_argument("--cf", metavar="GATE,WELL", help="ohm in front of a side's fixed-capacitance gates and wells (xcp)")
    parser.add_argument("--gate", metavar="SHEET,CONTACT", help="poly ohm a square and ohm a poly contact for the pair's gates (xcp)")
    parser.add_argument("--unit", type=float, help="series ohm of one bank unit, its channel left out (bank)")
    args = parser.parse_args()
    lines = open(args.netlist).readlines()
    if not any(line.lower().startswith(".ends") for line in lines):
        sys.exit(f"standin: {args.netlist} holds no subcircuit")
    if args.block == "xcp":
        if not args.cf:
            sys.exit("standin: xcp needs --cf GATE,WELL")
        gate, well = (float(value) for value in args.cf.split(","))
        lines = xcp(lines, gate, well)
        if args.gate:
            sheet, contact = (float(value) for value in args.gate.split(","))
            lines = pair(lines, sheet, contact)
    else:
        if args.unit is None:
            sys.exit("standin: bank needs --unit")
        lines = bank(lines, args.unit)
    lines = trunk(lines, ("OUTP", "OUTN"), args.trunk)
    with open(args.out, "w") as handle:
        handle.writelines(lines)
    print(f"{args.out}: {args.block} with its drawn series resistances")


if __name__ == "__main__":
    main()
