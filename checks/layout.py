import argparse
import sys
from fractions import Fraction

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NWELL = (64, 20)
PSDM = (94, 20)

LABEL_PURPOSES = (5, 16)


class CheckError(Exception):
    pass


# GEOMETRY

def moments(region):
    """Twice the area and six times the first moments of a merged region, exact, in dbu."""
    area = Fraction(0)
    moment_x = Fraction(0)
    moment_y = Fraction(0)
    for polygon in region.each_merged():
        loops = [list(polygon.each_point_hull())]
        loops += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for index, points in enumerate(loops):
            twice, mx, my = 0, 0, 0
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                twice += cross
                mx += (first.x + second.x) * cross
                my += (first.y + second.y) * cross
            # The hull adds and every hole takes away, whatever way the points run.
            sign = 1 if (twice > 0) == (index == 0) else -1
            area += sign * twice
            moment_x += sign * mx
            moment_y += sign * my
    return area, moment_x, moment_y


def centroid(region):
    area, moment_x, moment_y = moments(region)
    if area == 0:
        return None
    return moment_x / (3 * area), moment_y / (3 * area), area / 2


def um(value, dbu):
    return float(value) * dbu


# LAYOUT AND NETS

class Design:
    def __init__(self, path, cell_name):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as error:
            raise CheckError(f"cannot read {path}: {error}")
        if cell_name is not None:
            self.top = self.layout.cell(cell_name)
            if self.top is None:
                raise CheckError(f"{path} has no cell {cell_name}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise CheckError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
            self.top = tops[0]
        self.dbu = self.layout.dbu
        self.netlist = None

    def index(self, layer):
        return self.layout.find_layer(*layer)

    def region(self, layer):
        index = self.index(layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def connect(self):
        if self.netlist is not None:
            return
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n = l2n
        conductors = {}

        def layer(spec, name):
            index = self.index(spec)
            if index is None:
                region = l2n.make_layer(name)
            else:
                region = l2n.make_layer(index, name)
            return region

        diff = layer(DIFF, "diff")
        tap = layer(TAP, "tap")
        poly = layer(POLY, "poly_drawn")
        body = layer(POLY_RESISTOR, "poly_resistor")
        via3 = layer(VIA3, "via3_drawn")
        capm = layer(CAPM, "capm")

        # Poly under the resistor marker is a body between two nets, and a via3 on capm lands
        # on the top plate, not on the met3 plate below it.
        conductors["poly"] = poly - body
        conductors["source_drain"] = diff - poly
        conductors["tap"] = tap
        conductors["via3_plate"] = via3 & capm
        conductors["via3"] = via3 - capm
        conductors["capm"] = capm
        for name in ("poly", "source_drain", "via3_plate", "via3"):
            l2n.register(conductors[name], name)
        for spec, name in ((LICON, "licon"), (LI, "li1"), (MCON, "mcon"), (MET1, "met1"), (VIA, "via"),
                           (MET2, "met2"), (VIA2, "via2"), (MET3, "met3"), (MET4, "met4"),
                           (VIA4, "via4"), (MET5, "met5")):
            conductors[name] = layer(spec, name)
        self.conductors = conductors

        for name in conductors:
            l2n.connect(conductors[name])
        for lower, contact, upper in (("poly", "licon", "li1"), ("source_drain", "licon", "li1"),
                                      ("tap", "licon", "li1"), ("li1", "mcon", "met1"),
                                      ("met1", "via", "met2"), ("met2", "via2", "met3"),
                                      ("met3", "via3", "met4"), ("capm", "via3_plate", "met4"),
                                      ("met4", "via4", "met5")):
            l2n.connect(conductors[lower], conductors[contact])
            l2n.connect(conductors[contact], conductors[upper])

        # labels
        for spec, name in ((POLY, "poly"), (DIFF, "source_drain"), (TAP, "tap"), (LI, "li1"),
                           (MET1, "met1"), (MET2, "met2"), (MET3, "met3"), (MET4, "met4"),
                           (MET5, "met5"), (CAPM, "capm")):
            for purpose in LABEL_PURPOSES + (spec[1],):
                index = self.index((spec[0], purpose))
                if index is not None:
                    texts = l2n.make_text_layer(index, f"{name}_label_{purpose}")
                    l2n.connect(conductors[name], texts)

        l2n.extract_netlist()
        self.netlist = l2n.netlist()
        self.circuit = self.netlist.circuit_by_name(self.top.name)
        self.names = set()
        if self.circuit is not None:
            for net in self.circuit.each_net():
                self.names.update(part for part in net.name.split(",") if part)

    # A name that labels two unjoined islands gives both nets.
    def net(self, name):
        self.connect()
        if name not in self.names:
            shown = ", ".join(sorted(self.names)) or "none"
            raise CheckError(f"no net {name} in {self.top.name} (labelled nets: {shown})")
        return [net for net in self.circuit.each_net() if name in net.name.split(",")]

    def shapes(self, nets, conductor):
        region = db.Region()
        for net in nets:
            region += self.l2n.shapes_of_net(net, self.conductors[conductor], True)
        region.merge()
        return region


# MATCHED PAIRS

def pair_item(layout, first, second, kind, grid):
    nets = {}
    for name in (first, second):
        nets[name] = layout.net(name)
    if {net.cluster_id for net in nets[first]} & {net.cluster_id for net in nets[second]}:
        raise CheckError(f"{first} and {second} are the same net")

    places = {}
    for name in (first, second):
        if kind == "pair":
            shapes = layout.shapes(nets[name], "poly") & layout.region(DIFF)
            what = "gate (poly over diff)"
        else:
            shapes = layout.shapes(nets[name], "capm")
            what = "capacitor top plate (capm)"
        shapes.merge()
        found = centroid(shapes)
        if found is None:
            raise CheckError(f"net {name} reaches no {what}")
        places[name] = found + (shapes.count(),)

    dbu = layout.dbu
    step = Fraction(grid).limit_denominator(10 ** 9) / Fraction(dbu).limit_denominator(10 ** 9)
    x1, y1, area1, count1 = places[first]
    x2, y2, area2, count2 = places[second]
    steps_x = abs(x1 - x2) / step
    steps_y = abs(y1 - y2) / step
    worst = max(steps_x, steps_y)
    ok = worst <= 1
    what = "gates" if kind == "pair" else "plates"
    line = (f"{kind} {first} {second}: {first} ({um(x1, dbu):.4f}, {um(y1, dbu):.4f}) um over {count1} {what} "
            f"{float(area1) * dbu * dbu:.3f} um2, {second} ({um(x2, dbu):.4f}, {um(y2, dbu):.4f}) um over "
            f"{count2} {what} {float(area2) * dbu * dbu:.3f} um2, difference {float(steps_x):.2f} steps in x, "
            f"{float(steps_y):.2f} in y: {'pass' if ok else 'FAIL'}")
    return line, ok, float(worst)


# GUARD RING

def closing(taps, limit):
    """Smallest growth in dbu that closes the taps into a loop; None up to the limit."""
    def closed(size):
        return not taps.sized(size).holes().is_empty()
    if not closed(limit):
        return None
    low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        if closed(middle):
            high = middle
        else:
            low = middle
    return high


def ring_items(layout):
    dbu = layout.dbu
    taps = (layout.region(TAP) & layout.region(PSDM)) - layout.region(NWELL)
    taps.merge()
    bodies = layout.region(POLY) & layout.region(POLY_RESISTOR)
    bodies.merge()
    if bodies.is_empty():
        raise CheckError(f"no resistor body (poly under {POLY_RESISTOR[0]}/{POLY_RESISTOR[1]}) in {layout.top.name}")
    if taps.is_empty():
        raise CheckError(f"no substrate tap in {layout.top.name}, so no guard ring")

    lines = []
    failures = 0
    rings = db.Region([polygon for polygon in taps.each() if polygon.holes() > 0])
    holes = rings.holes()
    holes.merge()
    if rings.is_empty():
        size = closing(taps, int(round(1.0 / dbu)))
        if size is None:
            lines.append("ring: open, the substrate tap forms no loop even when grown by 1 um: FAIL")
        else:
            lines.append(f"ring: open, the substrate tap forms a loop only when grown by {size * dbu:.3f} um "
                         f"on every side: FAIL")
        failures += 1
    else:
        count = layout.region(LICON).inside(rings).count()
        box = rings.bbox()
        ok = count > 0
        lines.append(f"ring: closed, outline {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um, "
                     f"openings {holes.count()}, contacts {count}: {'pass' if ok else 'FAIL'}")
        failures += 0 if ok else 1

    worst = None
    for polygon in bodies.each():
        body = db.Region(polygon)
        area = polygon.area() * dbu * dbu
        outside = (body - holes).area() * dbu * dbu
        centre = polygon.bbox().center()
        box = polygon.bbox()
        where = f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"
        ok = outside == 0
        state = "inside the ring" if ok else f"{outside:.3f} of {area:.3f} um2 outside the ring"
        lines.append(f"resistor at {where}, {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um: "
                     f"{state}: {'pass' if ok else 'FAIL'}")
        failures += 0 if ok else 1
        if worst is None or outside > worst[0]:
            worst = (outside, where)
    lines.append(f"worst resistor at {worst[1]}: {worst[0]:.3f} um2 outside the ring")
    return lines, failures, 1 + bodies.count()


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(
        description="Centroids of matched pairs and the ladder guard ring in a SKY130 layout.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the file holds more than one")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("NET_A", "NET_B"),
                        help="gate nets of a matched MOS pair")
    parser.add_argument("--capacitor-pair", nargs=2, action="append", default=[], metavar=("NET_A", "NET_B"),
                        help="top plate nets of a matched MIM capacitor pair")
    parser.add_argument("--ring", action="store_true", help="guard ring closed around every resistor body")
    parser.add_argument("--grid", type=float, default=0.005, help="manufacturing grid, um")
    args = parser.parse_args()
    if not (args.pair or args.capacitor_pair or args.ring):
        parser.error("nothing to check: give --pair, --capacitor-pair or --ring")
    if args.grid <= 0:
        parser.error(f"grid {args.grid} um must be positive")

    failures = 0
    items = 0
    worst = None
    try:
        layout = Design(args.gds, args.cell)
        for kind, pairs in (("pair", args.pair), ("capacitor pair", args.capacitor_pair)):
            for first, second in pairs:
                line, ok, steps = pair_item(layout, first, second, kind, args.grid)
                print(line)
                items += 1
                failures += 0 if ok else 1
                if worst is None or steps > worst[0]:
                    worst = (steps, f"{kind} {first} {second}")
        if worst is not None:
            print(f"worst {worst[1]}: {worst[0]:.2f} steps of {args.grid:.3f} um, limit 1 step")
        if args.ring:
            lines, count, checked = ring_items(layout)
            for line in lines:
                print(line)
            failures += count
            items += checked
    except CheckError as error:
        sys.stdout.flush()
        sys.exit(f"layout: {error}")

    if failures:
        sys.stdout.flush()
        sys.exit(f"layout: {layout.top.name}: {failures} of {items} items failed")
    print(f"layout: {layout.top.name}: every item passed ({items} checked)")


if __name__ == "__main__":
    main()
