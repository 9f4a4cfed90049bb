#!/usr/bin/env python3
# Series resistance of the fixed capacitor from its drawn geometry
import argparse
import math
import os
import re

import numpy

# drawn geometry (layout/pewlc_xcp.tcl and the kit's pfet generator), um
FINGER_W = 4.5          # CF finger width
FINGER_L = 0.5          # CF finger length
POLY_NECK = 0.235       # poly from the channel's edge to its contact, each end
PITCH = 0.79            # finger pitch
FINGERS = 16            # fingers a row
ROWS = 8                # rows a side
ROW_PITCH = 5.68        # row pitch, the height of well a row draws on
TAP_TO_FIRST = 0.965    # outer ring's tap centre to the first finger
SPINE_TO_LAST = 1.865   # gate spine's centre to the last finger
BAR_HEIGHT = 0.77       # m1 gate bar between two rows (two bars and the fill)
SPINE_WIDTH = 0.6       # m1 gate spine
SPINE_BOTTOM, SPINE_TOP = -38.15, 7.17
ROW0_Y = -35.37         # centre of the bottom row
PAD_Y = 2.57            # gate pads above and below a row's centre
STACK_Y = (-32.53, -26.85)  # the spine's only stacks to the m5 trunk
TRUNK_WIDTH = 2.4
TRUNK_TO_PORT = 36.5    # m5 trunk from the stacks to the OUTP label
TAP_CONTACTS_A_ROW = 16  # n-tap contacts on the fed ring side beside one row
FINGER_C_F = 18e-15     # CF finger at the operating point
FREQUENCY = 2.45e9

# Magic's tech file (sky130A.tech, extract style ngspice), ohm and ohm a square
MAGIC = {"rnw": 950, "rp1": 48.2, "rcp1": 152, "rcn": 185, "rcl1": 9.3, "rm1": 0.125, "rm5": 0.029,
         "rcvia": 4.5, "rcvia2": 3.41, "rcvia3": 3.41, "rcvia4": 0.38}


def kit_sheet(corner):
    # read the kit's sheet and contact values
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/rescap",
                        f"res_{corner}__cap_{corner}.spice")
    values = dict(re.findall(r"^\+\s*(\w+)=([-\d.e+]+)", open(path).read(), re.M))
    return {k: float(values[k]) for k in MAGIC}, path


def share(load, series):
    """Power-equivalent resistance of a ladder fed at one end.

    series[k] is the segment before tap k, load[k] the fraction of the current that tap k takes."""
    carried = numpy.cumsum(numpy.asarray(load)[::-1])[::-1]
    return float(numpy.sum(numpy.asarray(series) * carried ** 2))


def gate_finger(s):
    poly = s["rp1"] * FINGER_W / FINGER_L
    end = s["rp1"] * POLY_NECK / FINGER_L + s["rcp1"] + s["rcl1"]
    return poly / 12 + end / 2, poly, end


def gate_row(s):
    # bar from the spine to finger 15, then finger to finger
    series = [s["rm1"] * SPINE_TO_LAST / BAR_HEIGHT] + [s["rm1"] * PITCH / BAR_HEIGHT] * (FINGERS - 1)
    return share([1.0 / FINGERS] * FINGERS, series)


def gate_feed(s):
    # solve the spine: junctions with the bars, two stacks to the trunk
    junctions = [ROW0_Y - PAD_Y] + [ROW0_Y + (k + 0.5) * ROW_PITCH for k in range(ROWS - 1)] + [ROW0_Y + (ROWS - 1) * ROW_PITCH + PAD_Y]
    junctions = [round(y, 3) for y in junctions]
    loads = [0.5] + [1.0] * (ROWS - 1) + [0.5]
    nodes = sorted(set(junctions) | set(STACK_Y))
    size = len(nodes) + 1
    ground = len(nodes)
    laplacian = numpy.zeros((size, size))

    def join(a, b, r):
        g = 1.0 / r
        laplacian[a, a] += g; laplacian[b, b] += g; laplacian[a, b] -= g; laplacian[b, a] -= g

    for i in range(len(nodes) - 1):
        join(i, i + 1, s["rm1"] * (nodes[i + 1] - nodes[i]) / SPINE_WIDTH)
    stack = s["rcvia"] + s["rcvia2"] + s["rcvia3"] + s["rcvia4"]
    for y in STACK_Y:
        join(nodes.index(y), ground, stack)
    current = numpy.zeros(size)
    for y, load in zip(junctions, loads):
        current[nodes.index(y)] += load / ROWS
    voltage = numpy.linalg.solve(laplacian[:-1, :-1], current[:-1])
    trunk = s["rm5"] * TRUNK_TO_PORT / TRUNK_WIDTH / 2
    return float(voltage @ current[:-1]) + trunk, stack


def well_row(s, both_sides=False):
    tap = s["rcn"] / TAP_CONTACTS_A_ROW
    end = s["rnw"] * TAP_TO_FIRST / ROW_PITCH
    step = s["rnw"] * PITCH / ROW_PITCH
    if not both_sides:
        return tap + share([1.0 / FINGERS] * FINGERS, [end] + [step] * (FINGERS - 1))
    half = FINGERS // 2
    return (tap + share([1.0 / half] * half, [end] + [step] * (half - 1))) / 4


def quality(resistance, capacitance):
    return 1.0 / (2 * math.pi * FREQUENCY * capacitance * resistance)


def main():
    parser = argparse.ArgumentParser(description="the fixed capacitor's series resistance from its geometry")
    parser.add_argument("--corner", default="typical", choices=["typical", "high", "low"], help="the kit's rescap corner")
    args = parser.parse_args()
    kit, path = kit_sheet(args.corner)
    xc = 1 / (2 * math.pi * FREQUENCY * FINGER_C_F)
    print(f"geometry: kit values from {path}; Magic's from sky130A.tech; finger {FINGER_C_F * 1e15:.0f} fF, {xc:.0f} ohm at {FREQUENCY / 1e9} GHz")
    print("geometry: figure | kit ohm | kit Q | Magic ohm | Magic Q")
    for label, sheet in (("kit", kit), ("magic", MAGIC)):
        finger, poly, end = gate_finger(sheet)
        row = gate_row(sheet)
        feed, stack = gate_feed(sheet)
        well1 = well_row(sheet)
        well2 = well_row(sheet, both_sides=True)
        side_c = FINGER_C_F * FINGERS * ROWS
        figures = {
            "gate, one finger (poly R/12, the two ends' contacts in parallel)": (finger, FINGER_C_F),
            "gate, one row's bars, power-equivalent": (row, FINGER_C_F * FINGERS),
            "gate, one row: finger and bars": (finger / FINGERS + row, FINGER_C_F * FINGERS),
            "gate, spine, stacks and trunk, whole side": (feed, side_c),
            "gate, whole side": ((finger / FINGERS + row) / ROWS + feed, side_c),
            "well, one row fed from the outer ring side": (well1, FINGER_C_F * FINGERS),
            "well, one row if fed from both ring sides": (well2, FINGER_C_F * FINGERS),
            "well, whole side fed from the outer ring side": (well1 / ROWS, side_c),
            "gate and well, whole side": ((finger / FINGERS + row) / ROWS + feed + well1 / ROWS, side_c),
        }
        if label == "kit":
            table = {k: [v] for k, v in figures.items()}
            extra = (poly, end, stack)
        else:
            for k, v in figures.items():
                table[k].append(v)
    for name, ((rk, ck), (rm, cm)) in table.items():
        print(f"geometry: {name} | {rk:.4g} | {quality(rk, ck):.3g} | {rm:.4g} | {quality(rm, cm):.3g}")
    poly, end, stack = extra
    print(f"geometry: kit values: poly end to end {poly:.1f} ohm, each end's neck, contact and mcon {end:.1f} ohm, one via stack m1 to m5 {stack:.2f} ohm")


if __name__ == "__main__":
    main()
