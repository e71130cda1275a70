import argparse
import sys

import klayout.db as db

# GDS layers of each kit
KITS = {
    "sky130A": {
        "layers": {
            "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
            "nsdm": (93, 44), "psdm": (94, 20), "poly": (66, 20), "diode": (81, 23),
            "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
            "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
            "via3": (70, 44), "capm": (89, 44), "met4": (71, 20), "via4": (71, 44),
            "met5": (72, 20),
        },
        "texts": {"li": (67, (5, 16, 20)), "met1": (68, (5, 16, 20)), "met2": (69, (5, 16, 20)),
                  "met3": (70, (5, 16, 20)), "met4": (71, (5, 16, 20)), "met5": (72, (5, 16, 20))},
        "pin": 16,
    },
}

# A ring's tied contacts leave no stretch of it further than this from one of them.
CONTACT_REACH_UM = 2.0

# The p-tap ring's opening lies within this of the n-well everywhere, so
# that a block's ring around other devices can't pass for the diode's own.
SUBSTRATE_RING_REACH_UM = 3.0

SEARCH_UM = 50.0


class InputError(Exception):
    pass


def read_layout(path, cell):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    if not layout.has_cell(cell):
        names = sorted(c.name for c in layout.each_cell())
        raise InputError(f"{path}: no cell {cell} (cells: {', '.join(names) or 'none'})")
    return layout, layout.cell(cell)


# STACKS

# A via3 on the MIM's top plate lands on capm, not on the metal3 plate below it.
def metal_stack(l2n, r):
    via3_mim = r["via3"] & r["capm"]
    via3_plain = r["via3"] - r["capm"]
    l2n.register(via3_mim, "via3_mim")
    l2n.register(via3_plain, "via3_plain")
    for region in (r["li"], r["mcon"], r["met1"], r["via"], r["met2"], r["via2"], r["met3"],
                   via3_plain, via3_mim, r["capm"], r["met4"], r["via4"], r["met5"]):
        l2n.connect(region)
    for lower, upper in (("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                         ("met2", "via2"), ("via2", "met3"), ("met4", "via4"), ("via4", "met5")):
        l2n.connect(r[lower], r[upper])
    l2n.connect(via3_plain, r["met3"])
    l2n.connect(via3_plain, r["met4"])
    l2n.connect(via3_mim, r["capm"])
    l2n.connect(via3_mim, r["met4"])


class Netlist:
    """Nets named by port texts only. With taps, the taps, diffusion and
    poly conduct through their contacts; without, only metal does."""

    def __init__(self, layout, top, kit, ports, taps):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n
        r = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in kit["layers"].items()}
        self.regions = r
        metal_stack(l2n, r)
        if taps:
            self.ntap = r["tap"] & r["nsdm"]
            self.ptap = r["tap"] & r["psdm"]
            self.sd = r["diff"] - r["poly"]
            for name, region in (("ntap", self.ntap), ("ptap", self.ptap), ("sd", self.sd)):
                l2n.register(region, name)
                l2n.connect(region)
                l2n.connect(region, r["licon"])
            l2n.connect(r["poly"])
            l2n.connect(r["poly"], r["licon"])
            l2n.connect(r["licon"])
            l2n.connect(r["licon"], r["li"])
        for metal, index in ports.items():
            l2n.connect(r[metal], l2n.make_text_layer(index, f"{metal}_ports"))
        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(top.name)

    def name_at(self, region, polygon):
        point = inner_point(polygon)
        net = self.l2n.probe_net(region, db.Point(point[0], point[1]))
        return (net.expanded_name() if net is not None and net.name else ""), point

    # Shapes of a named net
    def shapes(self, name, layer):
        region = db.Region()
        if self.circuit is not None:
            for net in self.circuit.each_net():
                if net.name == name:
                    region += self.l2n.shapes_of_net(net, self.regions[layer], True)
        return region


class Drawing:
    def __init__(self, layout, top, kit):
        top.flatten(True)
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.kit = kit
        ports = self._port_texts()
        self.full = Netlist(layout, top, kit, ports, taps=True)
        self.metal = Netlist(layout, top, kit, ports, taps=False)
        self._flat = {}

    # A port is a text on a pin shape of its own metal. Other texts name nothing.
    def _port_texts(self):
        layout = self.layout
        ports = {}
        for metal, (number, datatypes) in self.kit["texts"].items():
            pins = db.Region(self.top.shapes(layout.layer(number, self.kit["pin"])))
            texts = db.Texts()
            for datatype in datatypes:
                texts += db.Texts(self.top.shapes(layout.layer(number, datatype)))
            index = layout.insert_layer(db.LayerInfo(f"{metal}_ports"))
            self.top.shapes(index).insert(texts.interacting(pins))
            ports[metal] = index
        return ports

    # Tap, device and well regions, built once
    def derived(self):
        if "ntap" not in self._flat:
            dnwell = self.flat("dnwell")
            nwell = self.flat("nwell")
            ptap = (self.flat("tap") & self.flat("psdm")).merged()
            self._flat["ntap"] = (self.flat("tap") & self.flat("nsdm") & nwell).merged()
            self._flat["ptap"] = ptap
            self._flat["substrate_ptap"] = (ptap - nwell - dnwell).merged()
            self._flat["devices"] = (self.flat("diff") + (self.flat("tap") - ptap) + self.flat("poly")
                                     + nwell + dnwell).merged()
        return [self._flat[name] for name in ("ntap", "ptap", "substrate_ptap", "devices")]

    def flat(self, name):
        if name not in self._flat:
            spec = self.kit["layers"][name]
            self._flat[name] = db.Region(self.top.shapes(self.layout.layer(*spec))).merged()
        return self._flat[name]

    def um(self, value):
        return value * self.dbu


# GEOMETRY

def inner_point(polygon):
    piece = next(db.Region(polygon).decompose_trapezoids_to_region().each())
    box = piece.bbox()
    return ((box.left + box.right) // 2, (box.bottom + box.top) // 2)


def filled(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def opening(polygon, target):
    for hole in range(polygon.holes()):
        region = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
        if (target - region).is_empty():
            return region
    return None


# Least growth of reference, in database units, that covers region, or
# None past the limit. Growth moves each edge out along its normal and
# keeps square corners.
def farthest(region, reference, limit):
    if not (region - reference.sized(limit)).is_empty():
        return None
    low, high = -1, limit
    while high - low > 1:
        middle = (low + high) // 2
        if (region - reference.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


# Slivers under this are rounding of off-grid or rotated shapes, not devices
SLIVER_UM2 = 0.01


def solid(drawing, region):
    return region.with_area(round(SLIVER_UM2 / drawing.dbu ** 2), None, False)


def where(drawing, region):
    centre = region.bbox().center()
    return f"{drawing.um(centre.x):.2f}, {drawing.um(centre.y):.2f} um"


# DIODES

class Diode:
    def __init__(self, region, cathode):
        self.region = region
        self.cathode = cathode
        self.anode = ""
        self.faults = []
        self.notes = []
        self.points = []
        self.name = ""


# One diode per deep n-well and cathode net
def find_diodes(drawing):
    marker = drawing.flat("diode")
    ndiff = drawing.flat("diff") & drawing.flat("nsdm")
    deep = list(drawing.flat("dnwell").each())
    groups = {}
    for polygon in (marker & ndiff).merged().each():
        cathode, _ = drawing.full.name_at(drawing.full.sd, polygon)
        region = db.Region(polygon)
        well = next((i for i, p in enumerate(deep) if not (db.Region(p) & region).is_empty()), None)
        key = (cathode, well) if cathode and well is not None else (id(polygon),)
        groups.setdefault(key, []).append((polygon, cathode))
    diodes = []
    for members in groups.values():
        region = db.Region()
        for polygon, _ in members:
            region.insert(polygon)
        diodes.append(Diode(region, members[0][1]))
    return diodes


def check_diode(drawing, diode, power, ground):
    dnwell = drawing.flat("dnwell")
    nwell = drawing.flat("nwell")
    ntap, ptap, substrate_ptap, devices = drawing.derived()

    if not (diode.region & nwell).is_empty():
        diode.faults.append("the diode lies in an n-well, not in a p-well")
        return
    deep = dnwell.interacting(diode.region)
    if deep.is_empty():
        diode.faults.append("the diode's p-well is not isolated: no deep n-well under it")
        return
    if not deep.edges().outside_part(nwell).is_empty():
        diode.faults.append("the n-well does not cover the deep n-well's edge, so the p-well meets the substrate")
    pwell = (deep - nwell).merged().interacting(diode.region)
    pwells = (deep - nwell).merged()

    # The isolated p-well's own content
    anode_taps = (ptap & pwell).merged()
    anodes = sorted({drawing.full.name_at(drawing.full.ptap, p)[0] or "?" for p in anode_taps.each()})
    if not anodes:
        diode.faults.append("no p-tap in the isolated p-well")
    elif len(anodes) > 1:
        diode.faults.append(f"the isolated p-well's taps are on {', '.join(anodes)}")
    else:
        diode.anode = "" if anodes[0] == "?" else anodes[0]
    own = diode.region.sized(10)
    strangers = solid(drawing, ((drawing.flat("diff") - own) + drawing.flat("poly") + (drawing.flat("tap") - ptap)) & pwell)
    if not strangers.is_empty():
        diode.faults.append(f"the isolated p-well holds another device (at {where(drawing, strangers)})")

    # N-well that bounds the deep n-well
    bounding = None
    for polygon in nwell.each():
        if (deep - filled(polygon)).is_empty() and not (db.Region(polygon) & deep).is_empty():
            bounding = polygon
    if bounding is None:
        diode.faults.append("no n-well bounds the deep n-well")
        return
    bounding_region = db.Region(bounding)
    bounding_hull = filled(bounding)
    strangers = solid(drawing, (drawing.flat("diff") + drawing.flat("poly") + ptap) & (bounding_hull - pwells))
    if not strangers.is_empty():
        diode.faults.append(f"the n-well that bounds the deep n-well holds another device (at {where(drawing, strangers)})")

    # N-tap ring and supply ties
    on_well = [p for p in ntap.each() if (db.Region(p) - bounding_region).is_empty()]
    rings = [p for p in ntap.each() if opening(p, pwell) is not None]
    own_rings = sorted((p for p in rings if p in on_well),
                       key=lambda p: drawing.full.name_at(drawing.full.ntap, p)[0] != power)
    if own_rings:
        check_ring(drawing, diode, "n-tap", own_rings[0], drawing.full.ntap, power)
    elif rings:
        diode.faults.append("the closed n-tap ring is on another n-well than the one that bounds the deep n-well")
    elif on_well:
        diode.faults.append("the n-tap ring on the n-well is open")
    else:
        diode.faults.append("no n-tap ring on the n-well")
    for polygon in on_well:
        net, _ = drawing.full.name_at(drawing.full.ntap, polygon)
        if net != power and not (own_rings and polygon == own_rings[0]):
            diode.faults.append(f"an n-tap on the n-well is tied to {net or 'no port'}, not {power} "
                                f"(at {where(drawing, db.Region(polygon))})")

    # First p-tap enclosure of that n-well
    enclosures = []
    for polygon in substrate_ptap.each():
        hole = opening(polygon, bounding_hull)
        if hole is not None:
            enclosures.append((hole.area(), polygon, hole))
    if not enclosures:
        diode.faults.append("no closed p-tap ring around the n-well")
        return
    _, ring, hole = min(enclosures, key=lambda item: item[0])
    strangers = solid(drawing, devices & (hole - bounding_hull))
    if not strangers.is_empty():
        diode.faults.append(f"the p-tap ring around the n-well also encloses other devices (at {where(drawing, strangers)})")
    judge_reach(drawing, diode, hole, bounding_hull, SUBSTRATE_RING_REACH_UM,
                "the p-tap ring's opening reaches {reach} um from the n-well, past {limit} um",
                "p-tap ring within {reach} um of the n-well")
    check_ring(drawing, diode, "p-tap", ring, drawing.full.ptap, ground)


def judge_reach(drawing, diode, region, reference, limit_um, fault, note):
    reach = farthest(region, reference, round(SEARCH_UM / drawing.dbu))
    if reach is None or drawing.um(reach) > limit_um:
        shown = f"over {SEARCH_UM:.0f}" if reach is None else f"{drawing.um(reach):.3f}"
        diode.faults.append(fault.format(reach=shown, limit=f"{limit_um:.2f}"))
    else:
        diode.notes.append(note.format(reach=f"{drawing.um(reach):.3f}"))


# A contact counts where its local interconnect reaches the port through
# metal, not through the tap's diffusion.
def check_ring(drawing, diode, kind, ring, layer, expected):
    ring_region = db.Region(ring)
    net, point = drawing.full.name_at(layer, ring)
    diode.points.append((kind, net, point))
    contacts = drawing.flat("licon") & drawing.flat("li") & ring_region
    if contacts.is_empty():
        diode.faults.append(f"the {kind} ring has no contacts under local interconnect")
    if net != expected:
        diode.faults.append(f"the {kind} ring is tied to {net or 'no port'}, not {expected}")
        return
    tied = contacts & drawing.metal.shapes(expected, "li")
    judge_reach(drawing, diode, ring_region, tied, CONTACT_REACH_UM,
                f"the {kind} ring has a stretch {{reach}} um from its tied contacts, past {{limit}} um",
                f"{kind} contacts within {{reach}} um")
    diode.notes.append(f"{kind} ring closed on {net}")


# COMMAND

def parse_expected(values):
    expected = []
    for value in values:
        parts = value.split(":")
        if len(parts) != 3 or not all(parts):
            raise InputError(f"--diode {value}: give NAME:ANODE:CATHODE")
        expected.append(tuple(parts))
    return expected


def main(argv):
    parser = argparse.ArgumentParser(prog="rings")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--power", required=True)
    parser.add_argument("--ground", required=True)
    parser.add_argument("--diode", action="append", default=[], help="NAME:ANODE:CATHODE")
    parser.add_argument("--points", help="file for each ring's probe point and net")
    args = parser.parse_args(argv)

    try:
        if args.kit not in KITS:
            raise InputError(f"no layer map for kit {args.kit} (known: {', '.join(sorted(KITS))})")
        expected = parse_expected(args.diode)
        if not expected:
            raise InputError(f"cell {args.cell}: no diode is expected, so there are no rings to check")
        layout, top = read_layout(args.gds, args.cell)
        drawing = Drawing(layout, top, KITS[args.kit])
    except InputError as error:
        print(f"rings: {error}")
        return 2

    found = find_diodes(drawing)
    for diode in found:
        check_diode(drawing, diode, args.power, args.ground)

    # Match by terminal nets
    lines = []
    failed = 0
    for name, anode, cathode in expected:
        match = [d for d in found if not d.name and d.anode == anode and d.cathode == cathode]
        if not match:
            lines.append(f"{name} {anode} to {cathode}: FAIL, no pw2nd diode with these terminals in the layout")
            failed += 1
            continue
        match[0].name = name
    for diode in found:
        if not diode.name:
            diode.faults.insert(0, f"not in the cell's diode list (anode {diode.anode or 'unlabelled'}, "
                                   f"cathode {diode.cathode or 'unlabelled'})")
            diode.name = "?"
        head = f"{diode.name} {diode.anode or '?'} to {diode.cathode or '?'} at {where(drawing, diode.region)}"
        if diode.faults:
            failed += 1
            lines.append(f"{head}: FAIL, " + "; ".join(diode.faults))
        else:
            lines.append(f"{head}: pass, " + "; ".join(diode.notes))
    for line in lines:
        print(line)

    if args.points:
        with open(args.points, "w") as handle:
            for diode in found:
                for kind, net, point in diode.points:
                    handle.write(f"{diode.name} {kind} {net or '-'} "
                                 f"{drawing.um(point[0]):.3f} {drawing.um(point[1]):.3f}\n")

    total = len(expected) + sum(1 for d in found if d.name == "?")
    if failed:
        print(f"rings {args.cell}: FAIL, {failed} of {total} diodes")
        return 1
    print(f"rings {args.cell}: pass, {total} diodes")
    return 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Exception as error:
        print(f"rings: crashed: {type(error).__name__}: {error}")
        status = 3
    sys.exit(status)
