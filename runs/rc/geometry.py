#!/usr/bin/env python3
# Series resistance and Q of the fixed capacitance from its drawn geometry
import argparse
import collections
import math
import os
import re

import numpy

import klayout.db as db

FREQUENCY = 2.45e9
FINGER_F = 5.255e-15    # one CF finger (W 1.85 L 0.35) at the operating point: cf_group's ideal row at tt, 0.9 V, over its 22 fingers
CORNERS = (("tt", "typical"), ("ss_cold", "high"), ("ff_hot", "low"))

# GDS layers of the kit
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "mcon": (67, 44),
          "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "via3": (70, 44),
          "via4": (71, 44), "m5": (72, 20)}

# Magic's tech file (sky130A.tech, extract style ngspice, typical), ohm and ohm a square
MAGIC = {"rnw": 950, "rp1": 48.2, "rcp1": 152, "rcn": 185, "rcp": 585, "rcl1": 9.3, "rm1": 0.125,
         "rm2": 0.125, "rm5": 0.029, "rcvia": 4.5, "rcvia2": 3.41, "rcvia3": 3.41, "rcvia4": 0.38}


def kit_sheet(corner):
    # read the kit's sheet and contact values
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/rescap",
                        f"res_{corner}__cap_{corner}.spice")
    values = dict(re.findall(r"^\+\s*(\w+)=([-\d.e+]+)", open(path).read(), re.M))
    return {k: float(values[k]) for k in MAGIC}


class Drawing:
    """The fixed capacitance's dimensions, read from the generated GDS."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        self.path = path
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        self.read_column()
        self.read_array()

    def region(self, name, cell=None, box=None):
        index = self.layout.find_layer(*LAYERS[name])
        region = db.Region((cell or self.top).begin_shapes_rec(index))
        if box is not None:
            region &= db.Region(db.DBox(*box).to_itype(self.dbu))
        return region.merged()

    def boxes(self, region):
        return sorted((b.left * self.dbu, b.bottom * self.dbu, b.right * self.dbu, b.top * self.dbu)
                      for b in (p.bbox() for p in region.each()))

    def read_column(self):
        # choose the pfet cell that is placed most often: one CF column
        placed = collections.Counter(i.cell_index for i in self.top.each_inst()
                                     if "pfet_01v8" in self.layout.cell(i.cell_index).name)
        index = placed.most_common(1)[0][0]
        cell = self.layout.cell(index)
        self.column_x = sorted(i.dcplx_trans.disp.x for i in self.top.each_inst()
                               if i.cell_index == index and i.dcplx_trans.disp.x < 0)
        self.columns = len(self.column_x)

        # measure the channels, source and drain, taps and contacts
        diff, poly, tap = self.region("diff", cell), self.region("poly", cell), self.region("tap", cell)
        licon, mcon = self.region("licon", cell), self.region("mcon", cell)
        channels = self.boxes(diff & poly)
        self.rows = len(channels)
        x1, y1, x2, y2 = channels[len(channels) // 2]
        self.w, self.l = y2 - y1, x2 - x1
        self.row_pitch = channels[1][1] - channels[0][1]
        pieces = self.boxes((diff - poly).interacting(db.Region(db.DBox(x1 - 1, y1, x2 + 1, y2).to_itype(self.dbu))))
        self.sd_width = pieces[0][2] - pieces[0][0]
        self.sd_contacts = len(licon.interacting(db.Region(db.DBox(*pieces[0]).to_itype(self.dbu))))
        self.sd_mcons = len(mcon & db.Region(db.DBox(*pieces[0]).to_itype(self.dbu)))
        band = db.Region(db.DBox(-1e3, y1, 1e3, y2).to_itype(self.dbu))
        sides = self.boxes(tap & band)
        inner = min(sides, key=lambda b: abs(b[0] + b[2]))
        near = min(pieces, key=lambda b: abs(b[0] + b[2] - inner[0] - inner[2]))
        self.tap_gap = min(abs(inner[0] - near[2]), abs(near[0] - inner[2]))
        strip = db.Region(db.DBox(inner[0], -1e3, inner[2], 1e3).to_itype(self.dbu))
        self.tap_contacts = len(licon & tap & strip) / self.rows

        # gate contacts and the poly neck from the channel's edge to the contact
        pads = self.boxes(licon & poly - diff)
        above = [b for b in pads if b[1] >= y2 and b[1] < y2 + self.row_pitch / 2]
        self.gate_ends = len(pads) / self.rows
        self.neck = min(b[1] for b in above) - y2

    def read_array(self):
        # the OUTP trunk: the m5 at the OUTP label
        label = next(s.text for s in self.top.shapes(self.layout.find_layer(72, 5)).each() if s.is_text() and s.text.string == "OUTP")
        self.port_x, self.port_y = label.x * self.dbu, label.y * self.dbu
        trunk = self.boxes(self.region("m5", box=(self.port_x - 5, self.port_y - 0.1, self.port_x + 5, self.port_y + 0.1)))[0]
        self.trunk_width = trunk[2] - trunk[0]
        cx = self.column_x
        x_low, x_high = min(cx) - 2, max(cx) + 2

        # drops from the trunk: via4 over the array, with their via2, via3 and m2 plate
        drops = self.boxes(self.region("via4", box=(trunk[0], -1e4, trunk[2], 1e4)))
        self.array_y = (self.column_y - self.rows * self.row_pitch / 2 - 1, self.column_y + self.rows * self.row_pitch / 2 + 1)
        drops = [b for b in drops if self.array_y[0] < b[1] < self.array_y[1]]
        self.drop_y = sorted(((b[1] + b[3]) / 2 for b in drops), reverse=True)
        self.drop_x = (drops[0][0] + drops[0][2]) / 2
        y = self.drop_y[len(self.drop_y) // 2]
        near = (self.drop_x - 1, y - 1, self.drop_x + 1, y + 1)
        self.stack = {name: len(self.region(name, box=near)) for name in ("via2", "via3", "via4")}
        plate = [b for b in self.boxes(self.region("m2", box=(x_low, y - 0.05, x_high, y + 0.05)))
                 if b[0] <= self.drop_x <= b[2]][0]
        band = self.boxes(self.region("m2", box=(self.drop_x - 0.05, y - 2, self.drop_x + 0.05, y + 2)))
        self.plate_height = next(b[3] - b[1] for b in band if b[1] <= y <= b[3])
        self.plate_span = (plate[0], plate[2])
        self.pad_vias = len(self.region("via1", box=(plate[0], y - 0.5, plate[2], y + 0.5))) / self.columns

        # VSS strap over a row's centre
        row_y = self.column_y + (self.rows // 2 - (self.rows - 1) / 2) * self.row_pitch
        band = self.boxes(self.region("m2", box=(0.5 * (cx[-1] + cx[-2]) - 0.05, row_y - 2, 0.5 * (cx[-1] + cx[-2]) + 0.05, row_y + 2)))
        self.strap_height = next(b[3] - b[1] for b in band if b[1] <= row_y <= b[3])
        self.strap_vias = len(self.region("via1", box=(cx[-2] + 0.6, row_y - 0.6, cx[-1] - 0.6, row_y + 0.6)))
        self.sd_vias = len(self.region("via1", box=(cx[-1] + 0.2, row_y - 0.6, cx[-1] + 0.6, row_y + 0.6)))

    @property
    def column_y(self):
        index = collections.Counter(i.cell_index for i in self.top.each_inst()
                                    if "pfet_01v8" in self.layout.cell(i.cell_index).name).most_common(1)[0][0]
        return next(i.dcplx_trans.disp.y for i in self.top.each_inst() if i.cell_index == index)

    def describe(self):
        return [f"columns {self.columns} x rows {self.rows} a side, finger W {self.w:.3f} L {self.l:.3f}, "
                f"row pitch {self.row_pitch:.3f}, column pitch {self.column_x[1] - self.column_x[0]:.3f}",
                f"tap edge to p+ edge {self.tap_gap:.3f}, p+ width {self.sd_width:.3f}, tap contacts a row a ring side {self.tap_contacts:.2f}",
                f"gate contacts a finger {self.gate_ends:.0f}, poly neck {self.neck:.3f}, source/drain contacts a stripe {self.sd_contacts} (mcon {self.sd_mcons})",
                f"m2 gate plate {self.plate_height:.3f} high from x {self.plate_span[0]:.2f} to {self.plate_span[1]:.2f}, "
                f"{self.pad_vias:.0f} via1 a column a plate, {len(self.drop_y)} drops at x {self.drop_x:.3f} "
                f"(via2 {self.stack['via2']}, via3 {self.stack['via3']}, via4 {self.stack['via4']} each)",
                f"m5 trunk {self.trunk_width:.2f} wide from the OUTP label at y {self.port_y:.2f} to drops at y {self.drop_y[0]:.2f} to {self.drop_y[-1]:.2f}",
                f"VSS strap (m2) {self.strap_height:.2f} high, {self.strap_vias} via1 a ring side a row, {self.sd_vias} a source or drain stripe"]


def ladder(series, load):
    """Power-equivalent resistance of a line fed at one end: series[k] lies before tap k."""
    carried = numpy.cumsum(numpy.asarray(load, float)[::-1])[::-1]
    return float(numpy.sum(numpy.asarray(series) * carried ** 2))


def finger(d, s):
    # gate: poly from both end contacts (R/12), each end's neck, contact and mcon, the column's via1
    poly = s["rp1"] * d.w / d.l
    end = s["rp1"] * d.neck / d.l + s["rcp1"] + s["rcl1"]
    gate = poly / 12 + end / d.gate_ends + s["rcvia"] / d.pad_vias
    # well: taps on both sides, across the gap and under the p+ to the channel, then spread under it
    access = s["rnw"] * (d.tap_gap + d.sd_width) / d.w
    tap = s["rcn"] / (d.tap_contacts / 2) + s["rcvia"] / (d.strap_vias / 2)
    channel = s["rnw"] * d.l / d.w / 12
    well = (access + tap) / 2 + channel
    # source and drain: two stripes of contacts, each carrying the overlap charge
    sd = (s["rcp"] / d.sd_contacts + s["rcl1"] / d.sd_mcons + s["rcvia"] / d.sd_vias) / 2
    return {"poly": poly, "end": end, "gate": gate, "access": access, "tap": tap, "channel": channel, "well": well, "sd": sd}


def side(d, s):
    # plate: each column's finger current onto the m2 plate, which the trunk's stack feeds
    per_meter = s["rm2"] / d.plate_height
    outer = sorted((x for x in d.column_x if x < d.drop_x), reverse=True)
    inner = sorted(x for x in d.column_x if x >= d.drop_x)
    plate = 0.0
    for branch in (outer, inner):
        if branch:
            steps = numpy.abs(numpy.diff([d.drop_x] + branch))
            plate += ladder(per_meter * steps, [1.0 / d.columns] * len(branch))
    stack = s["rcvia2"] / d.stack["via2"] + s["rcvia3"] / d.stack["via3"] + s["rcvia4"] / d.stack["via4"]
    # trunk: from the port down past every drop, the end plates feeding half a row
    loads = numpy.array([0.5] + [1.0] * (d.rows - 1) + [0.5]) / d.rows
    steps = numpy.abs(numpy.diff([d.port_y] + d.drop_y))
    trunk = ladder(s["rm5"] / d.trunk_width * steps, loads)
    trunk_common = s["rm5"] / d.trunk_width * steps[0]
    feed = (plate + stack) * float(numpy.sum(loads ** 2)) + trunk
    # VSS strap: each row's differential current turns back at the axis
    strap_steps = numpy.abs(numpy.diff([0.0] + sorted(d.column_x, reverse=True)))
    strap = ladder(s["rm2"] / d.strap_height * strap_steps, [1.0 / d.columns] * d.columns) / d.rows
    return {"plate": plate, "stack": stack, "trunk": trunk, "trunk_common": trunk_common, "feed": feed, "strap": strap}


def write_params(d, path):
    # write the drawn dimensions as squares and counts for benches/cf_group.sp
    unit = {k: 1.0 for k in MAGIC}
    f = finger(d, dict(unit, rnw=1.0, rp1=0.0, rcp1=0.0, rcl1=0.0, rcn=0.0, rcvia=0.0))
    s = side(d, dict(unit, rm2=1.0, rm5=0.0))
    trunk = side(d, dict(unit, rm2=0.0, rm5=1.0))["trunk"]
    values = {"cf_cols": d.columns, "cf_rows": d.rows, "cf_w": d.w, "cf_l": d.l, "cf_neck": d.neck, "cf_sd_width": d.sd_width,
              "cf_gate_ends": d.gate_ends, "cf_pad_vias": d.pad_vias, "cf_access_sq": f["access"],
              "cf_tap_contacts": d.tap_contacts, "cf_strap_vias": d.strap_vias, "cf_channel_sq": f["channel"],
              "cf_sd_contacts": d.sd_contacts, "cf_sd_mcons": d.sd_mcons, "cf_sd_vias": d.sd_vias,
              "cf_via2": d.stack["via2"], "cf_via3": d.stack["via3"], "cf_via4": d.stack["via4"],
              "cf_plate_sq": (s["plate"] - 0.0), "cf_strap_sq": s["strap"] * d.rows, "cf_trunk_sq": trunk * d.rows}
    with open(path, "w") as out:
        out.write(f"* drawn dimensions of the fixed capacitance, from {d.path} (runs/rc/geometry.py)\n")
        for name, value in values.items():
            out.write(f".param {name} = {value:.6g}\n")
    print(f"geometry: dimensions for benches/cf_group.sp in {path}")


def quality(resistance, capacitance):
    return 1.0 / (2 * math.pi * FREQUENCY * capacitance * resistance)


def main():
    parser = argparse.ArgumentParser(description="the fixed capacitance's series resistance and Q from its drawn geometry")
    parser.add_argument("--gds", default="build/layout/pewlc_xcp.gds")
    parser.add_argument("--params", help="write the dimensions as .param lines to this file")
    parser.add_argument("--series", choices=["typical", "high", "low", "magic"],
                        help="print only the gate and the well series resistance a side, ohm, as GATE,WELL")
    parser.add_argument("--finger-ff", type=float, default=FINGER_F * 1e15, help="one finger's capacitance, fF")
    args = parser.parse_args()
    drawing = Drawing(args.gds)
    if args.series:
        sheet = MAGIC if args.series == "magic" else kit_sheet(args.series)
        f, s = finger(drawing, sheet), side(drawing, sheet)
        count = drawing.columns * drawing.rows
        print(f"{f['gate'] / count + s['feed']:.4f},{f['well'] / count + s['strap']:.4f}")
        return
    finger_f = args.finger_ff * 1e-15
    if args.params:
        write_params(drawing, args.params)
    count = drawing.columns * drawing.rows
    side_f = finger_f * count
    print(f"geometry: read from {args.gds}")
    for line in drawing.describe():
        print(f"geometry: {line}")
    print(f"geometry: finger {finger_f * 1e15:.2f} fF ({1 / (2 * math.pi * FREQUENCY * finger_f):.0f} ohm at {FREQUENCY / 1e9} GHz), "
          f"{count} fingers a side, {side_f * 1e12:.3f} pF")

    # gather each set of values
    sets = [(f"kit {name}", kit_sheet(corner)) for name, corner in CORNERS] + [("magic", MAGIC)]
    rows = collections.OrderedDict()
    for label, sheet in sets:
        f, s = finger(drawing, sheet), side(drawing, sheet)
        gate_side = f["gate"] / count + s["feed"]
        well_side = f["well"] / count + s["strap"]
        figures = [
            ("finger: gate poly end to end, R/12 of it", f["poly"] / 12, None),
            ("finger: one end's neck, poly contact and mcon", f["end"], None),
            ("finger: gate", f["gate"], finger_f),
            ("finger: well access a side (tap to channel, under the p+)", f["access"], None),
            ("finger: tap contacts and ring via a side, shared", f["tap"], None),
            ("finger: well under the channel, R/12", f["channel"], None),
            ("finger: well", f["well"], finger_f),
            ("finger: gate and well", f["gate"] + f["well"], finger_f),
            ("finger: source and drain contacts (overlap charge only)", f["sd"], None),
            ("side: m2 plates' share, one plate's current", s["plate"], None),
            ("side: one drop's stack m2 to m5", s["stack"], None),
            ("side: m5 trunk, port to the drops", s["trunk"], side_f),
            ("side: m5 trunk, port to the first drop alone", s["trunk_common"], None),
            ("side: gate feed (plates, stacks, trunk)", s["feed"], side_f),
            ("side: VSS straps, turning back at the axis", s["strap"], side_f),
            ("side: gate, fingers and feed", gate_side, side_f),
            ("side: well, fingers and straps", well_side, side_f),
            ("side: gate and well", gate_side + well_side, side_f),
            ("side: gate and well without the trunk", gate_side + well_side - s["trunk"], side_f),
        ]
        for name, ohm, capacitance in figures:
            rows.setdefault(name, []).append((ohm, capacitance))

    # print one table
    print("geometry: figure | " + " | ".join(f"{label} ohm, Q" for label, _ in sets))
    for name, values in rows.items():
        cells = [f"{ohm:.4g}, {quality(ohm, c):.3g}" if c else f"{ohm:.4g}" for ohm, c in values]
        print(f"geometry: {name} | " + " | ".join(cells))


if __name__ == "__main__":
    main()
