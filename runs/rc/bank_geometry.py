#!/usr/bin/env python3
# Series resistance and Q of the band bank from its drawn geometry
import argparse
import collections
import math
import os
import re
import sys

# Keep numpy's BLAS on one thread: by default it takes every core for the strip solves, and a
# run beside the rc simulations then took minutes instead of seconds.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy  # noqa: E402

import klayout.db as db  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "..", "spice"))

FREQUENCY = 2.45e9
CORNERS = (("tt", "typical", "nom"), ("ss_cold", "high", "high"), ("ff_hot", "low", "low"))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")

# GDS layers of the kit
LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
          "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44),
          "m5label": (72, 5)}

# Magic's extraction values by their names in sky130A.tech (style ngspice, typical variant)
MAGIC_NAMES = {"rdn": "(*ndiff,nsd)/active", "rl1": "(allli)/locali", "rm1": "(allm1)/metal1",
               "rm2": "(allm2)/metal2", "rm3": "(allm3)/metal3", "rm4": "(allm4)/metal4",
               "rm5": "(allm5)/metal5", "rcn": "ndc,nsc", "rcl1": "mcon", "rcvia": "m2c",
               "rcvia2": "m3c", "rcvia3": "via3", "rcmim": "mimcc", "rcvia4": "via4"}


def kit_sheet(corner):
    # read the kit's sheet and contact values; the kit gives the MIM top contact no value of its own
    path = os.path.join(PDK, "libs.tech/combined/rescap", f"res_{corner}__cap_{corner}.spice")
    values = {k: float(v) for k, v in re.findall(r"^\+\s*(\w+)=([-\d.e+]+)", open(path).read(), re.M)}
    sheet = {k: values[k] for k in MAGIC_NAMES if k in values}
    sheet["rcmim"] = sheet["rcvia3"]
    return sheet


def magic_sheet():
    # read the typical resist and contact lines of Magic's extract style ngspice (milliohm)
    text = open(os.path.join(PDK, "libs.tech/magic/sky130A.tech")).read()
    block = text[text.index("style ngspice"):]
    block = block[re.search(r"^variants \(\),\(orig\),\(si\)\s*$", block, re.M).start():]
    block = block[:block.index("variants", 10)]
    found = {}
    for _, names, value in re.findall(r"^\s*(resist|contact)\s+(\S+)\s+(\d+)", block, re.M):
        found[names] = float(value) / 1000
    return {key: found[name] for key, name in MAGIC_NAMES.items()}


def mim_capacitance(side, cap):
    # Read the kit's MIM capacitance of one unit at the corner's cap setting. Each value is written
    # as {nominal+corner_factor*shift}, and the kit's sky130.lib.spice sets corner_factor to 1.
    text = open(os.path.join(PDK, f"libs.tech/combined/continuous/parameters_cap_{cap}.spice")).read()

    def value(name):
        base, slope = re.search(rf"\.param {name} = \{{([-\d.e+]+)\+corner_factor\*([-\d.e+]+)\}}", text).groups()
        return float(base) + float(slope)
    grown = side + value("sw_cap_mim_dw") * 1e6
    return value("sw_cap_mim_ca") * grown * grown


def boxes(region, dbu):
    return [(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu) for b in (p.bbox() for p in region.each())]


class Grid:
    """One metal shape on a square grid: the power-equivalent resistance from a source to a sink pattern."""

    def __init__(self, polygon, pitch, dbu):
        self.pitch = pitch
        box = polygon.bbox()
        self.x0, self.y0 = box.left * dbu, box.bottom * dbu
        nx = int(math.ceil(box.width() * dbu / pitch))
        ny = int(math.ceil(box.height() * dbu / pitch))
        mask = numpy.zeros((ny, nx), bool)
        xc = self.x0 + (numpy.arange(nx) + 0.5) * pitch
        yc = self.y0 + (numpy.arange(ny) + 0.5) * pitch
        for piece in polygon.decompose_trapezoids():
            b = piece.bbox()
            cols = (xc >= b.left * dbu) & (xc <= b.right * dbu)
            rows = (yc >= b.bottom * dbu) & (yc <= b.top * dbu)
            mask[numpy.ix_(rows, cols)] = True
        self.mask, self.xc, self.yc = mask, xc, yc
        self.index = -numpy.ones(mask.shape, int)
        self.index[mask] = numpy.arange(mask.sum())
        self.count = int(mask.sum())
        pairs = []
        for a, b in ((self.index[:, :-1], self.index[:, 1:]), (self.index[:-1, :], self.index[1:, :])):
            keep = (a >= 0) & (b >= 0)
            pairs.append(numpy.stack([a[keep], b[keep]]))
        self.pairs = numpy.concatenate(pairs, axis=1)
        self.degree = numpy.bincount(self.pairs.ravel(), minlength=self.count).astype(float)

    def cells(self, box):
        # the grid cells whose centres lie in a box, else the nearest one
        x1, y1, x2, y2 = box
        cols = numpy.nonzero((self.xc >= x1) & (self.xc <= x2))[0]
        rows = numpy.nonzero((self.yc >= y1) & (self.yc <= y2))[0]
        picked = self.index[numpy.ix_(rows, cols)].ravel()
        picked = picked[picked >= 0]
        if len(picked):
            return picked
        inside = numpy.argwhere(self.mask)
        centre = numpy.array([(y1 + y2) / 2 - self.y0, (x1 + x2) / 2 - self.x0]) / self.pitch - 0.5
        nearest = inside[numpy.argmin(((inside - centre) ** 2).sum(axis=1))]
        return numpy.array([self.index[tuple(nearest)]])

    def spread(self, weighted_boxes):
        # a current pattern: each box's share spread evenly over its cells
        current = numpy.zeros(self.count)
        for box, share in weighted_boxes:
            picked = self.cells(box)
            numpy.add.at(current, picked, share / len(picked))
        return current

    def resistance(self, sources, sinks):
        """Power-equivalent resistance at one ohm a square, for a unit current from sources to sinks."""
        drive = self.spread(sources) - self.spread(sinks)
        a, b = self.pairs

        def apply(v):
            return self.degree * v - numpy.bincount(a, v[b], self.count) - numpy.bincount(b, v[a], self.count)

        # conjugate gradients on the floating sheet (the drive sums to zero)
        v = numpy.zeros(self.count)
        r = drive.copy()
        z = r / self.degree
        p = z.copy()
        rz = r @ z
        for _ in range(20 * self.count):
            q = apply(p)
            step = rz / (p @ q)
            v += step * p
            r -= step * q
            if math.sqrt(r @ r) < 1e-10 * math.sqrt(drive @ drive):
                break
            z = r / self.degree
            rz, previous = r @ z, rz
            p = z + (rz / previous) * p
        return float(drive @ v)


class Bank:
    """The band bank's switches, bars, plates and output plates, read from the generated GDS."""

    def __init__(self, path):
        self.path = path
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        self.flat = {name: db.Region(self.top.begin_shapes_rec(self.layout.find_layer(*spec)))
                     for name, spec in LAYERS.items() if name != "m5label"}
        self.merged = {name: region.merged() for name, region in self.flat.items()}
        self.read_ports()
        self.read_switches()
        self.read_plates()

    def box_region(self, box):
        return db.Region(db.DBox(*box).to_itype(self.dbu))

    def read_ports(self):
        # OUTP and OUTN labels on m5
        self.ports = {}
        for shape in self.top.shapes(self.layout.find_layer(*LAYERS["m5label"])).each():
            if shape.is_text():
                self.ports[shape.text.string] = (shape.text.x * self.dbu, shape.text.y * self.dbu)

    def read_switches(self):
        # every nfet placed with more than one finger is a switch
        self.switches = []
        for inst in self.top.each_inst():
            if "nfet_01v8" not in self.layout.cell(inst.cell_index).name:
                continue
            outline = self.layout.cell(inst.cell_index).dbbox().transformed(inst.dcplx_trans)
            area = db.Region(outline.to_itype(self.dbu))
            channels = sorted(boxes(self.merged["diff"] & self.merged["poly"] & area, self.dbu))
            if len(channels) < 2:
                continue
            self.switches.append(self.read_switch(inst, area, channels))
        self.switches.sort(key=lambda s: s["y"])

    def read_switch(self, inst, area, channels):
        dbu = self.dbu
        diff = self.merged["diff"] & area
        pieces = sorted(boxes((diff - self.merged["poly"]) & area, dbu))
        width = channels[0][3] - channels[0][1]
        strips = []
        for piece in pieces:
            x1, y1, x2, y2 = piece
            fed = sum(1 for c in channels if abs(c[2] - x1) < 1e-3 or abs(c[0] - x2) < 1e-3)
            licons = boxes(self.flat["licon"] & self.box_region(piece), dbu)
            column = (min(b[0] for b in licons), y1 - 1, max(b[2] for b in licons), y2 + 1)
            li = max(boxes(self.merged["li"] & self.box_region(column), dbu), key=lambda b: b[3] - b[1])
            band = (li[0] - 0.1, y1 - 0.6, li[2] + 0.1, y2 + 0.6)
            mcons = boxes(self.flat["mcon"] & self.box_region(li), dbu)
            m1 = max(boxes(self.merged["m1"] & self.box_region(band), dbu), key=lambda b: b[3] - b[1])
            vias = [b for b in boxes(self.flat["via1"] & self.box_region(m1), dbu)]
            gap = min(abs(b[0] - c[2]) if c[2] <= b[0] else abs(c[0] - b[2]) for b in licons for c in channels
                      if c[2] <= b[0] + 1e-3 or c[0] >= b[2] - 1e-3)
            strips.append({"box": piece, "fed": fed, "licons": licons, "li": li, "mcons": mcons, "m1": m1,
                           "via1": vias, "gap": gap})
        # each strip's bar: the m2 shape that its via1 cuts land on
        for strip in strips:
            cuts = db.Region()
            for b in strip["via1"]:
                cuts.insert(db.DBox(*b).to_itype(dbu))
            bar = list((self.merged["m2"].interacting(cuts)).each())
            strip["bar"] = bar[0]
        return {"y": inst.dcplx_trans.disp.y, "x": inst.dcplx_trans.disp.x, "w": width,
                "l": channels[0][2] - channels[0][0], "nf": len(channels), "strips": strips,
                "pitch": channels[1][0] - channels[0][0]}

    def read_plates(self):
        # group the bars by the bottom plate that their via2 cuts reach, and the plate's units
        dbu = self.dbu
        capm = self.flat["capm"]
        plates = collections.OrderedDict()
        for switch in self.switches:
            bars = collections.OrderedDict()
            for strip in switch["strips"]:
                bars.setdefault(strip["bar"].to_s(), (strip["bar"], []))[1].append(strip)
            switch["bars"] = []
            for key, (bar, strips) in bars.items():
                cuts = self.flat["via2"] & db.Region(bar)
                plate = [p for p in self.merged["m3"].interacting(cuts).each()
                         if not (db.Region(p) & capm).is_empty()][0]
                cuts = cuts & db.Region(plate)
                units = boxes(capm & db.Region(plate), dbu)
                side = "OUTP" if numpy.mean([b[0] for b in units]) * self.ports["OUTP"][0] > 0 else "OUTN"
                entry = plates.setdefault(plate.to_s(), {"polygon": plate, "units": units, "side": side, "feeds": []})
                feed = {"switch": switch, "bar": bar, "strips": strips, "via2": boxes(cuts, dbu)}
                entry["feeds"].append(feed)
                switch["bars"].append(feed)
        # the unit's own stack: via3 on the capm, via4 onto the output plate
        for plate in plates.values():
            plate["units_via3"] = [len(self.flat["via3"] & self.box_region(u)) for u in plate["units"]]
            plate["units_via4"] = [boxes(self.flat["via4"] & self.box_region((u[0] - 0.5, u[1] - 0.5, u[2] + 0.5, u[3] + 0.5)), dbu)
                                   for u in plate["units"]]
            plate["bit"] = int(round(math.log2(len(plate["units"]))))
        self.plates = list(plates.values())
        self.bits = sorted({p["bit"] for p in self.plates})

    def plate(self, bit, side):
        return next(p for p in self.plates if p["bit"] == bit and p["side"] == side)

    def describe(self):
        lines = []
        for s in self.switches:
            middle = s["strips"][len(s["strips"]) // 2]
            lines.append(f"switch at y {s['y']:.3f}: {s['nf']} fingers W {s['w']:.3f} L {s['l']:.3f} at a pitch of {s['pitch']:.3f}, "
                         f"diffusion strips {middle['box'][2] - middle['box'][0]:.3f} wide (ends {s['strips'][0]['box'][2] - s['strips'][0]['box'][0]:.3f}), "
                         f"{len(middle['licons'])} contacts a strip {middle['gap']:.3f} from the channel, li {middle['li'][2] - middle['li'][0]:.3f} by {middle['li'][3] - middle['li'][1]:.3f}, "
                         f"{len(middle['mcons'])} mcon and {len(middle['via1'])} via1 on m1 {middle['m1'][2] - middle['m1'][0]:.3f} by {middle['m1'][3] - middle['m1'][1]:.3f}")
        for p in self.plates:
            for f in p["feeds"]:
                b = f["bar"].bbox()
                lines.append(f"bit {p['bit']} {p['side']}: bar from y {f['switch']['y']:.3f}, m2 {b.width() * self.dbu:.2f} by {b.height() * self.dbu:.2f} "
                             f"({f['bar'].num_points()} corners), {len(f['strips'])} strips, {len(f['via2'])} via2 into the plate")
            pb = p["polygon"].bbox()
            lines.append(f"bit {p['bit']} {p['side']}: m3 plate {pb.width() * self.dbu:.2f} by {pb.height() * self.dbu:.2f} with {len(p['units'])} units "
                         f"(capm {p['units'][0][2] - p['units'][0][0]:.2f} square), {p['units_via3'][0]} via3 and {len(p['units_via4'][0])} via4 a unit")
        return lines


class Paths:
    """The drawn bank's resistance at one ohm a square, and the strips at a given set of values."""

    def __init__(self, bank, pitch_bar=0.05, pitch_plate=0.1, pitch_top=0.2):
        self.bank = bank
        self.bars = {}
        self.plates = {}
        self.tops = {}
        dbu = bank.dbu
        for plate in bank.plates:
            key = (plate["bit"], plate["side"])
            # each bar: via1 cuts of its strips to its via2 cuts
            for feed in plate["feeds"]:
                grid = Grid(feed["bar"], pitch_bar, dbu)
                fingers = sum(s["fed"] for s in feed["strips"])
                sources = [(b, s["fed"] / fingers / len(s["via1"])) for s in feed["strips"] for b in s["via1"]]
                sinks = [(b, 1.0 / len(feed["via2"])) for b in feed["via2"]]
                feed["bar_squares"] = grid.resistance(sources, sinks)
            # the plate: via2 cuts to the capm areas
            grid = Grid(plate["polygon"], pitch_plate, dbu)
            total = sum(s["fed"] for f in plate["feeds"] for s in f["strips"])
            sources = []
            for feed in plate["feeds"]:
                share = sum(s["fed"] for s in feed["strips"]) / total
                sources += [(b, share / len(feed["via2"])) for b in feed["via2"]]
            sinks = [(u, 1.0 / len(plate["units"])) for u in plate["units"]]
            plate["plate_squares"] = grid.resistance(sources, sinks)
        # the output plates: each bit's via4 cuts to its port
        for side in ("OUTP", "OUTN"):
            x, y = bank.ports[side]
            polygon = next(bank.merged["m5"].interacting(bank.box_region((x - 0.01, y - 0.01, x + 0.01, y + 0.01))).each())
            grid = Grid(polygon, pitch_top, dbu)
            port = (x - 0.5, y - 0.5, x + 0.5, y + 0.5)
            every = [p for p in bank.plates if p["side"] == side]
            count = sum(len(p["units"]) for p in every)
            for plate in every:
                cuts = [b for unit in plate["units_via4"] for b in unit]
                plate["top_squares"] = grid.resistance([(b, 1.0 / len(cuts)) for b in cuts], [(port, 1.0)])
            cuts = [(b, 1.0 / count / len(unit)) for p in every for unit in p["units_via4"] for b in unit]
            self.tops[side] = grid.resistance(cuts, [(port, 1.0)])
        self.cache = {}

    def strip(self, strip, sheet, width):
        """A strip's power-equivalent resistance for a unit current from its channel edges to its via1 cuts."""
        key = (round(strip["box"][2] - strip["box"][0], 3), strip["fed"], tuple(round(b[1] - strip["box"][1], 3) for b in strip["licons"]),
               tuple(round(b[1] - strip["box"][1], 3) for b in strip["mcons"]), tuple(round(b[1] - strip["box"][1], 3) for b in strip["via1"]),
               tuple(round(v - strip["box"][1], 3) for v in (strip["li"][1], strip["li"][3], strip["m1"][1], strip["m1"][3])),
               tuple(sorted(sheet.items())))
        if key in self.cache:
            return self.cache[key]
        step = 0.01
        x1, y1, x2, y2 = strip["box"]
        low = min(y1, strip["li"][1], strip["m1"][1])
        high = max(y2, strip["li"][3], strip["m1"][3])
        ys = low + (numpy.arange(int(round((high - low) / step))) + 0.5) * step
        layers = {"diff": (y1, y2, x2 - x1, sheet["rdn"]),
                  "li": (strip["li"][1], strip["li"][3], strip["li"][2] - strip["li"][0], sheet["rl1"]),
                  "m1": (strip["m1"][1], strip["m1"][3], strip["m1"][2] - strip["m1"][0], sheet["rm1"])}
        nodes, count = {}, 0
        for name, (a, b, _, _) in layers.items():
            inside = numpy.nonzero((ys >= a) & (ys <= b))[0]
            nodes[name] = dict(zip(inside, range(count, count + len(inside))))
            count += len(inside)
        matrix = numpy.zeros((count, count))

        def link(i, j, g):
            matrix[i, i] += g
            matrix[j, j] += g
            matrix[i, j] -= g
            matrix[j, i] -= g

        # run along each layer, then the contacts between them
        for name, (_, _, w, rs) in layers.items():
            for k, i in nodes[name].items():
                if k + 1 in nodes[name]:
                    link(i, nodes[name][k + 1], w / (rs * step))
        for lower, upper, cuts, rc in (("diff", "li", strip["licons"], sheet["rcn"]), ("li", "m1", strip["mcons"], sheet["rcl1"])):
            for b in cuts:
                under = [k for k in nodes[lower] if b[1] <= ys[k] <= b[3] and k in nodes[upper]]
                for k in under:
                    link(nodes[lower][k], nodes[upper][k], 1.0 / (rc * len(under)))
        for b in strip["via1"]:
            under = [k for k in nodes["m1"] if b[1] <= ys[k] <= b[3]]
            for k in under:
                matrix[nodes["m1"][k], nodes["m1"][k]] += 1.0 / (sheet["rcvia"] * len(under))

        # drive a unit current into the diffusion along the channel's width
        drive = numpy.zeros(count)
        fed = [i for k, i in nodes["diff"].items() if y1 <= ys[k] <= y2]
        drive[fed] = 1.0 / len(fed)
        ohm = float(drive @ numpy.linalg.solve(matrix, drive))
        # the diffusion from each channel edge to the contact column
        ohm += sheet["rdn"] * strip["gap"] / width / strip["fed"]
        self.cache[key] = ohm
        return ohm

    def side(self, bit, side, sheet):
        """One bit's series resistance on one side, by part, for a unit current through the bit."""
        plate = self.bank.plate(bit, side)
        total = sum(s["fed"] for f in plate["feeds"] for s in f["strips"])
        parts = collections.OrderedDict((k, 0.0) for k in ("strips", "bars", "via2", "plate", "capm contacts", "via4", "output plate"))
        for feed in plate["feeds"]:
            switch = feed["switch"]
            share = sum(s["fed"] for s in feed["strips"]) / total
            for strip in feed["strips"]:
                current = strip["fed"] / total
                parts["strips"] += self.strip(strip, sheet, switch["w"]) * current ** 2
            parts["bars"] += sheet["rm2"] * feed["bar_squares"] * share ** 2
            parts["via2"] += sheet["rcvia2"] / len(feed["via2"]) * share ** 2
        units = len(plate["units"])
        parts["plate"] = sheet["rm3"] * plate["plate_squares"]
        parts["capm contacts"] = sum(sheet["rcmim"] / n for n in plate["units_via3"]) / units ** 2
        parts["via4"] = sum(sheet["rcvia4"] / len(c) for c in plate["units_via4"]) / units ** 2
        parts["output plate"] = sheet["rm5"] * plate["top_squares"]
        return parts


def mesh(netlist, bank):
    """The rc netlist's equal-share resistance of each bit's switch terminals and output plates."""
    from paths import read_subckt, parse, Net, net_of
    ports, lines = read_subckt(netlist, "pewlc_bank")
    resistors, devices = parse(lines)
    by_net = collections.defaultdict(list)
    for a, b, r in resistors:
        by_net[net_of(a)].append((a, b, r))
    meshes = {name: Net(name, rs) for name, rs in by_net.items()}
    widths = [s["w"] for s in bank.switches]
    figures = {}
    for bit in bank.bits:
        for side, prefix in (("OUTP", "a"), ("OUTN", "k")):
            net = f"{prefix}{bit}"
            switch = [node for _, model, size, t in devices if model.endswith("nfet_01v8")
                      and min(abs(float(size.split()[0][2:]) - x) for x in widths) < 0.01 for node in (t["drain"], t["source"]) if net_of(node) == net]
            plates = [t for _, model, _, t in devices if "cap_mim" in model and net_of(t["bottom"]) == net]
            mesh_net = meshes.get(net)
            share = 0.0
            if mesh_net is not None and switch:
                reference = plates[0]["bottom"]
                share = mesh_net.paths(reference, switch)[1]
            tops = [t["top"] for t in plates]
            top_share = meshes[side].paths(side, tops)[1] if side in meshes and tops else 0.0
            figures[(bit, side)] = (share, top_share, len(switch))
    return figures


def bench_figures(folder, corner):
    # the bank_c bench's own figures at one corner
    path = os.path.join(folder, "spec", "bank_c", corner, "run.log")
    if not os.path.exists(path):
        return None
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-\d.e+]+)", open(path).read(), re.M)}


def run_figures(folder, bench, corner):
    # the figures that one signoff sim run printed
    path = os.path.join(folder, "spec", bench, corner, "run.log")
    if not folder or not os.path.exists(path):
        return None
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-\d.e+]+)", open(path).read(), re.M)}


def tank_sum(bank, paths, args):
    """The tank's parallel loss at bands 15 and 0, piece by piece, beside the AC bench."""
    import geometry
    drawing = geometry.Drawing(args.xcp_gds)
    fingers = drawing.columns * drawing.rows
    side_f = geometry.FINGER_F * fingers
    side_capm = bank.plates[0]["units"][0][2] - bank.plates[0]["units"][0][0]
    print("bank_geometry: tank | corner band | f GHz c / rc | coil mS | fixed C, geometry mS | bank wiring, geometry mS | "
          "bank channel and c netlist mS | geometry added (fixed C + bank wiring) mS | stand-in less c mS | rc less c mS | "
          "g_core mS c / stand-in / rc | g_tank mS c / stand-in / rc")
    for corner, values, cap in CORNERS:
        sheet = kit_sheet(values)
        c_run = run_figures(args.tank[0], "tank_ac", corner)
        rc_run = run_figures(args.tank[1], "tank_ac", corner)
        standin = run_figures(args.tank_standin.format(values=values, corner=corner), "tank_ac", corner) if args.tank_standin else None
        bench = bench_figures(args.bench_c, corner)
        if not c_run:
            print(f"bank_geometry: tank | {corner} | no tank_ac run on c")
            continue
        f_side = geometry.finger(drawing, geometry.kit_sheet(values))
        g_side = geometry.side(drawing, geometry.kit_sheet(values))
        cf_series = (f_side["gate"] + f_side["well"]) / fingers + g_side["feed"] + g_side["strap"]
        branch = mim_capacitance(side_capm, cap) / 2
        for band in ("b15", "b0"):
            f = c_run[f"f_{band}_ghz"] * 1e9
            w = 2 * math.pi * f
            coil = c_run[f"g_coil_{band}_ms"]
            fixed = (w * side_f) ** 2 * cf_series / 2 * 1e3
            wiring = channel = 0.0
            if band == "b15":
                wiring = sum(w * w * (branch * len(bank.plate(b, "OUTP")["units"])) ** 2
                             * sum(sum(paths.side(b, x, sheet).values()) for x in ("OUTP", "OUTN")) for b in bank.bits) * 1e3
                if bench:
                    channel = 2 * math.pi * FREQUENCY * bench["c15_ff"] * 1e-15 / bench["q_code15"] * (f / FREQUENCY) ** 2 * 1e3
            elif bench:
                channel = bench["g_off_us"] * 1e-3

            def pick(run, name, scale=1.0):
                return f"{run[name] * scale:.3f}" if run and name in run else "-"
            core = [pick(r, f"g_core_{band}_ms") for r in (c_run, standin, rc_run)]
            tank = [pick(r, f"g_tank_{band}_ms") for r in (c_run, standin, rc_run)]
            standin_less = f"{standin[f'g_core_{band}_ms'] - c_run[f'g_core_{band}_ms']:.3f}" if standin else "-"
            rc_less = f"{rc_run[f'g_core_{band}_ms'] - c_run[f'g_core_{band}_ms']:.3f}" if rc_run else "-"
            print(f"bank_geometry: tank | {corner} {band} | {c_run[f'f_{band}_ghz']:.4f} / {pick(rc_run, f'f_{band}_ghz')} | {coil:.3f} | "
                  f"{fixed:.3f} | {wiring:.3f} | {channel:.3f} | {fixed + wiring:.3f} | {standin_less} | {rc_less} | "
                  f"{' / '.join(core)} | {' / '.join(tank)}")


def main():
    parser = argparse.ArgumentParser(description="the band bank's series resistance and Q from its drawn geometry")
    parser.add_argument("--gds", default="build/layout/pewlc_bank.gds")
    parser.add_argument("--series", choices=["typical", "high", "low", "magic"],
                        help="print only a unit's series resistance, ohm, its channel left out (spice/standin.py --unit)")
    parser.add_argument("--series-bits", choices=["typical", "high", "low", "magic"],
                        help="print only each bit's series resistance, ohm, as lines BIT UNITS A K")
    parser.add_argument("--bench-c", default="build/rc/bank_c", help="signoff sim folder of bank_c with \"c\" (for the channel and C)")
    parser.add_argument("--bench-rc", default="build/rc/bank_rc", help="signoff sim folder of bank_c with \"rc\"")
    parser.add_argument("--tank", nargs=2, metavar=("C", "RC"), help="signoff sim folders of tank_ac on \"c\" and \"rc\": add up the tank's loss")
    parser.add_argument("--tank-standin", help="signoff sim folders of tank_ac on the \"c\" netlists with the drawn resistance, "
                        "with {values} and {corner} in the path")
    parser.add_argument("--xcp-gds", default="build/layout/pewlc_xcp.gds", help="the pair's GDS, for the fixed capacitance (runs/rc/geometry.py)")
    parser.add_argument("--mesh", help="the bank's rc netlist (cells.spice), for its equal-share figures beside the geometry's")
    args = parser.parse_args()

    bank = Bank(args.gds)
    quiet = args.series or args.series_bits
    print(f"bank_geometry: read from {args.gds}", file=sys.stderr if quiet else sys.stdout)
    paths = Paths(bank)

    # A unit's resistance that gives the bank at code 15 the drawn loss when each bit of n units
    # holds it over n: the sum of n squared times the bit's resistance, over the units.
    if quiet:
        values = args.series or args.series_bits
        sheet = magic_sheet() if values == "magic" else kit_sheet(values)
        weighted = units = 0.0
        for bit in bank.bits:
            n = len(bank.plate(bit, "OUTP")["units"])
            a, k = (sum(paths.side(bit, side, sheet).values()) for side in ("OUTP", "OUTN"))
            weighted += n * n * (a + k)
            units += n
            if args.series_bits:
                print(f"{bit} {n} {a:.4f} {k:.4f}")
        if args.series:
            print(f"{weighted / units:.4f}")
        return

    if args.tank:
        tank_sum(bank, paths, args)
        return
    for line in bank.describe():
        print(f"bank_geometry: {line}")

    # gather each set of values
    sets = [(f"kit {name}", kit_sheet(corner), name, cap) for name, corner, cap in CORNERS] + [("magic", magic_sheet(), "tt", "nom")]
    print("bank_geometry: per bit and side, ohm for the bit's current (A on OUTP, K on OUTN); per unit is that times the bit's units")
    totals = {}
    for label, sheet, corner, cap in sets:
        for bit in bank.bits:
            units = len(bank.plate(bit, "OUTP")["units"])
            both = 0.0
            for side in ("OUTP", "OUTN"):
                parts = paths.side(bit, side, sheet)
                ohm = sum(parts.values())
                both += ohm
                print(f"bank_geometry: {label} | bit {bit} {side} | " + ", ".join(f"{k} {v:.3f}" for k, v in parts.items())
                      + f" | total {ohm:.3f} ohm, a unit {ohm * units:.2f}")
            totals[(label, bit)] = both
            print(f"bank_geometry: {label} | bit {bit} ({units} units) | series {both:.3f} ohm, a unit {both * units:.2f} ohm")

    # Q at 2.45 GHz: the wiring alone, a unit, and the bank at code 15 with the bench's channel
    w = 2 * math.pi * FREQUENCY
    side_capm = bank.plates[0]["units"][0][2] - bank.plates[0]["units"][0][0]
    print("bank_geometry: figure | " + " | ".join(label for label, *_ in sets))
    rows = collections.OrderedDict()
    for label, sheet, corner, cap in sets:
        branch = mim_capacitance(side_capm, cap) / 2
        rows.setdefault("unit branch C (two MIM in series), fF", []).append(f"{branch * 1e15:.2f}")
        for bit in bank.bits:
            units = len(bank.plate(bit, "OUTP")["units"])
            per_unit = totals[(label, bit)] * units
            rows.setdefault(f"bit {bit}: wiring a unit, ohm / Q", []).append(f"{per_unit:.2f} / {1 / (w * branch * per_unit):.1f}")
        wiring = sum(w * w * (branch * len(bank.plate(b, 'OUTP')['units'])) ** 2 * totals[(label, b)] for b in bank.bits)
        count = sum(len(bank.plate(b, "OUTP")["units"]) for b in bank.bits)
        rows.setdefault("code 15: wiring's conductance, uS", []).append(f"{wiring * 1e6:.1f}")
        rows.setdefault("code 15: wiring's equivalent a unit, ohm", []).append(f"{wiring / (count * (w * branch) ** 2):.2f}")
        c_run = bench_figures(args.bench_c, corner)
        rc_run = bench_figures(args.bench_rc, corner)
        if c_run:
            c15 = c_run["c15_ff"] * 1e-15
            channel = w * c15 / c_run["q_code15"]
            rows.setdefault("code 15: bench on c, q_code15 / C15 fF", []).append(f"{c_run['q_code15']:.2f} / {c_run['c15_ff']:.1f}")
            rows.setdefault("code 15: channel and c netlist, equivalent a unit, ohm", []).append(f"{channel / (count * (w * branch) ** 2):.2f}")
            rows.setdefault("code 15: Q, wiring alone", []).append(f"{w * c15 / wiring:.1f}")
            rows.setdefault("code 15: Q, channel (bench on c) and wiring", []).append(f"{w * c15 / (channel + wiring):.2f}")
        if rc_run:
            rows.setdefault("code 15: bench on rc, q_code15", []).append(f"{rc_run['q_code15']:.2f}")
            if c_run:
                extra = w * rc_run["c15_ff"] * 1e-15 / rc_run["q_code15"] - channel
                rows.setdefault("code 15: rc less c, equivalent a unit, ohm", []).append(f"{extra / (count * (w * branch) ** 2):.2f}")
    for name, cells in rows.items():
        cells = cells + [""] * (len(sets) - len(cells))
        print(f"bank_geometry: {name} | " + " | ".join(cells))

    # set the rc netlist's mesh beside the geometry at Magic's values
    if args.mesh:
        figures = mesh(args.mesh, bank)
        sheet = magic_sheet()
        print(f"bank_geometry: mesh of {args.mesh} (equal share of every switch terminal on the node, from its MIM bottom plate; "
              "output plates from the port) beside the geometry at Magic's values, ohm for the bit's current")
        for bit in bank.bits:
            units = len(bank.plate(bit, "OUTP")["units"])
            cells = []
            whole_mesh = whole_geometry = 0.0
            for side in ("OUTP", "OUTN"):
                share, top, terminals = figures[(bit, side)]
                parts = paths.side(bit, side, sheet)
                switch_side = parts["strips"] + parts["bars"] + parts["via2"] + parts["plate"]
                top_side = parts["capm contacts"] + parts["via4"] + parts["output plate"]
                cells.append(f"{side} switch {share:.3f} / {switch_side:.3f}, output {top:.3f} / {top_side:.3f} ({terminals} terminals)")
                whole_mesh += share + top
                whole_geometry += switch_side + top_side
            print(f"bank_geometry: mesh / geometry | bit {bit} | " + "; ".join(cells)
                  + f"; series {whole_mesh:.3f} / {whole_geometry:.3f}, a unit {whole_mesh * units:.2f} / {whole_geometry * units:.2f}")


if __name__ == "__main__":
    main()
