#!/usr/bin/env python3
# Resistance of a net's m4 and m5 sheet from its drawn geometry
import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from bank_geometry import LAYERS, Grid, kit_sheet, magic_sheet  # noqa: E402

import klayout.db as db  # noqa: E402
import numpy  # noqa: E402

SHEETS = ("m5", "m4")


def parse_box(text):
    """A box as X1,Y1,X2,Y2 (um) with an optional layer suffix :m5, :m4 or :m4m5 (both, the default)."""
    coordinates, _, layers = text.partition(":")
    x1, y1, x2, y2 = (float(v) for v in coordinates.split(","))
    layers = layers or "m4m5"
    picked = tuple(name for name in SHEETS if name in layers)
    if not picked or layers.replace("m4", "").replace("m5", ""):
        raise argparse.ArgumentTypeError(f"layers {layers!r}: give m4, m5 or m4m5")
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), picked


def parse_target(text):
    name, equals, box = text.partition("=")
    if not equals or not name:
        raise argparse.ArgumentTypeError(f"target {text!r}: give NAME=X1,Y1,X2,Y2[:LAYERS]")
    return name, parse_box(box)


def mirrored(spec):
    (x1, y1, x2, y2), layers = spec
    return (-x2, y1, -x1, y2), layers


class Frame:
    """One layer's shapes of the net seen through a common frame, so that both layers' grids line up."""

    def __init__(self, region, frame):
        self.region = region
        self.frame = frame

    def bbox(self):
        return self.frame

    def decompose_trapezoids(self):
        return [piece for polygon in self.region.each() for piece in polygon.decompose_trapezoids()]


class Layout:
    """A cell's m4, m5 and via4, flattened."""

    def __init__(self, path, cell=None):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.cell(cell) if cell else self.layout.top_cell()
        if self.top is None:
            raise SystemExit(f"trunk_geometry: no cell {cell} in {path}")
        self.dbu = self.layout.dbu
        self.shapes = {}
        for name in ("m4", "via4", "m5"):
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region(self.top.begin_shapes_rec(index)) if index is not None else db.Region()
            self.shapes[name] = region if name == "via4" else region.merged()

    def box(self, box):
        return db.Region(db.DBox(*box).to_itype(self.dbu))

    def port(self, name):
        # the pin box on m5 (or m4) labelled NAME, at the shallowest level of the hierarchy that has one
        found = []
        for layer in ("m5", "m4"):
            number = LAYERS[layer][0]
            labels = self.layout.find_layer(number, 5)
            pins = self.layout.find_layer(number, 16)
            if labels is None or pins is None:
                continue
            boxes = []
            shapes = self.top.begin_shapes_rec(pins)
            while not shapes.at_end():
                if shapes.shape().is_box():
                    boxes.append(shapes.shape().dbox.transformed(shapes.dtrans()))
                shapes.next()
            texts = self.top.begin_shapes_rec(labels)
            while not texts.at_end():
                shape = texts.shape()
                if shape.is_text() and shape.text.string == name:
                    point = shape.dtext.transformed(texts.dtrans())
                    for box in boxes:
                        if box.contains(db.DPoint(point.x, point.y)):
                            found.append((len(texts.path()), box, layer))
                texts.next()
        if not found:
            raise SystemExit(f"trunk_geometry: no pin labelled {name} on m4 or m5")
        _, box, layer = min(found, key=lambda f: f[0])
        return (box.left, box.bottom, box.right, box.top), (layer,)

    def net(self, terminal):
        """The m5, m4 and via4 joined to the terminal box through via4 alone."""
        box, layers = terminal
        seed = self.box(box)
        found = {name: (self.shapes[name].interacting(seed) if name in layers else db.Region()) for name in SHEETS}
        while True:
            grown = {"m5": self.shapes["m5"].interacting(self.shapes["via4"].interacting(found["m4"])),
                     "m4": self.shapes["m4"].interacting(self.shapes["via4"].interacting(found["m5"]))}
            grown = {name: (grown[name] + found[name]).merged() for name in SHEETS}
            if all(grown[name].count() == found[name].count() for name in SHEETS):
                break
            found = grown
        cuts = self.shapes["via4"].interacting(found["m5"]).interacting(found["m4"])
        return found, cuts


class Sheet:
    """The net's two sheets on one square grid, joined by its via4 cuts."""

    def __init__(self, layout, found, cuts, sheet, pitch):
        self.pitch = pitch
        self.dbu = layout.dbu
        frame = db.Box()
        for name in SHEETS:
            frame += found[name].bbox()
        self.grids = {name: Grid(Frame(found[name], frame), pitch, layout.dbu) for name in SHEETS}
        self.offset = {"m5": 0, "m4": self.grids["m5"].count}
        self.count = self.grids["m5"].count + self.grids["m4"].count
        links = []
        for name in SHEETS:
            grid = self.grids[name]
            pairs = grid.pairs + self.offset[name]
            links.append((pairs[0], pairs[1], numpy.full(pairs.shape[1], 1.0 / sheet[f"r{name}"])))

        # join each cut's cells of m5 to the same cells of m4, the cut's resistance shared among them
        self.cut_count = 0
        top, bottom = self.grids["m5"], self.grids["m4"]
        a, b, g = [], [], []
        for polygon in cuts.each():
            cells = self.positions(polygon.bbox())
            both = [(r, c) for r, c in cells if top.mask[r, c] and bottom.mask[r, c]]
            if not both:
                continue
            self.cut_count += 1
            for r, c in both:
                a.append(top.index[r, c])
                b.append(bottom.index[r, c] + self.offset["m4"])
                g.append(1.0 / (sheet["rcvia4"] * len(both)))
        links.append((numpy.array(a, int), numpy.array(b, int), numpy.array(g, float)))
        self.a = numpy.concatenate([link[0] for link in links])
        self.b = numpy.concatenate([link[1] for link in links])
        self.g = numpy.concatenate([link[2] for link in links])
        self.degree = numpy.bincount(self.a, self.g, self.count) + numpy.bincount(self.b, self.g, self.count)

    def positions(self, box):
        # grid positions whose centres lie in a box given in database units
        grid = self.grids["m5"]
        x1, y1, x2, y2 = (v * self.dbu for v in (box.left, box.bottom, box.right, box.top))
        cols = numpy.nonzero((grid.xc >= x1) & (grid.xc <= x2))[0]
        rows = numpy.nonzero((grid.yc >= y1) & (grid.yc <= y2))[0]
        return [(r, c) for r in rows for c in cols]

    def nodes(self, spec):
        # the nodes of the given layers whose cell centres lie in the box
        (x1, y1, x2, y2), layers = spec
        picked = []
        for name in layers:
            grid = self.grids[name]
            cols = numpy.nonzero((grid.xc >= x1) & (grid.xc <= x2))[0]
            rows = numpy.nonzero((grid.yc >= y1) & (grid.yc <= y2))[0]
            index = grid.index[numpy.ix_(rows, cols)].ravel()
            picked.append(index[index >= 0] + self.offset[name])
        return numpy.concatenate(picked)

    def apply(self, v):
        return self.degree * v - numpy.bincount(self.a, self.g * v[self.b], self.count) \
            - numpy.bincount(self.b, self.g * v[self.a], self.count)

    def resistance(self, terminal, target, limit, tolerance=1e-9):
        """Resistance between two boxes held each at one potential, and the iterations it took."""
        high, low = self.nodes(terminal), self.nodes(target)
        if not len(high) or not len(low):
            return None, 0
        if numpy.intersect1d(high, low).size:
            return 0.0, 0
        fixed = numpy.zeros(self.count, bool)
        fixed[high] = fixed[low] = True
        free = ~fixed
        v = numpy.zeros(self.count)
        v[high] = 1.0

        # conjugate gradients on the free nodes, Jacobi preconditioned
        drive = -self.apply(v)
        drive[fixed] = 0.0
        x = numpy.zeros(self.count)
        r = drive.copy()
        inverse = numpy.where(free & (self.degree > 0), 1.0 / numpy.maximum(self.degree, 1e-300), 0.0)
        z = r * inverse
        p = z.copy()
        rz = r @ z
        scale = math.sqrt(drive @ drive)
        steps = 0
        for steps in range(1, limit + 1):
            q = self.apply(p)
            q[fixed] = 0.0
            step = rz / (p @ q)
            x += step * p
            r -= step * q
            if math.sqrt(r @ r) < tolerance * scale:
                break
            z = r * inverse
            rz, previous = r @ z, rz
            p = z + (rz / previous) * p
        else:
            raise SystemExit(f"trunk_geometry: no convergence in {limit} iterations")
        v += x

        # current out of the terminal
        current = self.apply(v)[high].sum()
        return 1.0 / current, steps


def main():
    parser = argparse.ArgumentParser(
        description="resistance of a net's m4 and m5 sheet (with its via4) from a terminal box to each target box",
        epilog="Boxes are X1,Y1,X2,Y2 in um in the cell's coordinates, with :m5, :m4 or :m4m5 after them for the layers "
               "they touch (both by default); write --terminal=BOX when the box begins with a minus sign.")
    parser.add_argument("--gds", default="build/layout/pewlc_xcp.gds")
    parser.add_argument("--cell", help="the cell to flatten (the GDS's top cell by default)")
    parser.add_argument("--terminal", required=True, help="the terminal box, or the name of a port labelled on m5 or m4")
    parser.add_argument("--target", action="append", type=parse_target, default=[], metavar="NAME=BOX",
                        help="a target box; give one for each target")
    parser.add_argument("targets", nargs="*", type=parse_target, metavar="NAME=BOX", help="more targets")
    parser.add_argument("--values", choices=["high", "typical", "low", "magic"], default="high",
                        help="the kit's sheet and via values (rescap file), or Magic's typical ones")
    parser.add_argument("--pitch", type=float, default=0.2, help="grid pitch, um")
    parser.add_argument("--mirror", action="store_true", help="mirror the boxes given as coordinates about x = 0 (the OUTN side of a pair)")
    parser.add_argument("--iterations", type=int, default=50000, help="most conjugate-gradient iterations a target")
    args = parser.parse_args()
    targets = args.target + args.targets
    if not targets:
        parser.error("give at least one target")

    # read the cell and the net
    layout = Layout(args.gds, args.cell)
    terminal = layout.port(args.terminal) if "," not in args.terminal else parse_box(args.terminal)
    if args.mirror:
        if "," in args.terminal:
            terminal = mirrored(terminal)
        targets = [(name, mirrored(spec)) for name, spec in targets]
    sheet = magic_sheet() if args.values == "magic" else kit_sheet(args.values)
    found, cuts = layout.net(terminal)
    area = {name: found[name].area() * layout.dbu ** 2 for name in SHEETS}
    print(f"trunk_geometry: {args.gds} ({layout.top.name}), terminal {terminal[0]} on {'+'.join(terminal[1])}")
    print(f"trunk_geometry: net of {area['m5']:.1f} um2 of m5 and {area['m4']:.1f} um2 of m4, {cuts.count()} via4 cuts; "
          f"{args.values} values rm5 {sheet['rm5']:g}, rm4 {sheet['rm4']:g} ohm a square, rcvia4 {sheet['rcvia4']:g} ohm")

    # build the grid
    grid = Sheet(layout, found, cuts, sheet, args.pitch)
    print(f"trunk_geometry: grid of {args.pitch} um, {grid.count} cells, {grid.cut_count} cuts joined")

    # solve each target
    worst = None
    for name, spec in targets:
        ohm, steps = grid.resistance(terminal, spec, args.iterations)
        if ohm is None:
            print(f"trunk_geometry: {name} {spec[0]} on {'+'.join(spec[1])}: no cell of the net in the box")
            worst = (name, math.inf)
            continue
        print(f"trunk_geometry: {name} {spec[0]} on {'+'.join(spec[1])}: {ohm:.5f} ohm ({steps} iterations)")
        if worst is None or ohm > worst[1]:
            worst = (name, ohm)
    print(f"trunk_geometry: worst {worst[0]} {worst[1]:.5f} ohm")
    return 0 if math.isfinite(worst[1]) else 1


if __name__ == "__main__":
    sys.exit(main())
