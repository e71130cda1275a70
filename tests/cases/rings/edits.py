# Planted edits of draw.tcl's closed case for the guard-ring check, one GDS a case
import os
import sys

import klayout.db as db

BASE = ""


# Geometry of the planted pair, in um (draw.tcl with side_um 2.0)
D1_LEFT, D2_LEFT, WELL_BOTTOM, DNWELL = 2.45, 20.95, 2.45, 12.0
D1_CENTRE, D2_CENTRE = 8.45, 26.95
RIGHT, HEIGHT, MIDDLE = 35.4, 16.9, 17.7
RAILS = {"OUTP": 18.9, "OUTN": 19.7, "VDD": 20.5, "VSS": 21.3}
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "poly": (66, 20), "diode": (81, 23),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
}
RING_LAYERS = ("tap", "nsdm", "licon", "li", "mcon", "met1")


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))


def ntap_centre_line(left):
    return (left + 0.3, WELL_BOTTOM + 0.3, left + DNWELL - 0.3, WELL_BOTTOM + DNWELL - 0.3)


def ring_region(centre_line, width):
    x0, y0, x1, y1 = centre_line
    half = width / 2
    outer = db.Region(box(x0 - half, y0 - half, x1 + half, y1 + half))
    return outer - db.Region(box(x0 + half, y0 + half, x1 - half, y1 - half))


class Probe:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.read(BASE)
        self.top = self.layout.top_cell()
        self.top.name = name

    def index(self, name, layout=None):
        layout = layout or self.layout
        return layout.layer(*LAYERS[name])

    def region(self, name, cell=None):
        cell = cell or self.top
        return db.Region(cell.shapes(self.index(name)))

    def replace(self, name, region, cell=None):
        cell = cell or self.top
        shapes = cell.shapes(self.index(name))
        texts = [s.text for s in shapes.each() if s.is_text()]
        shapes.clear()
        shapes.insert(region.merged())
        for text in texts:
            shapes.insert(text)

    def erase(self, name, area, cell=None):
        area = area if isinstance(area, db.Region) else db.Region(area)
        self.replace(name, self.region(name, cell) - area, cell)

    def paint(self, name, area, cell=None):
        area = area if isinstance(area, db.Region) else db.Region(area)
        self.replace(name, self.region(name, cell) + area, cell)

    def label(self, name, text, x, y, cell=None):
        cell = cell or self.top
        cell.shapes(self.index(name)).insert(db.Text(text, db.Trans(um(x), um(y))))

    def move_to_cell(self, area, names, cell):
        for name in names:
            inside = self.region(name) & area
            self.erase(name, area)
            cell.shapes(self.index(name)).insert(inside)

    def save(self, folder):
        self.layout.write(os.path.join(folder, f"{self.name}.gds"))




CASES = {}


def case(expected):
    def register(function):
        CASES[function.__name__] = (function, expected)
        return function
    return register


def d1_riser():
    return box(D1_CENTRE + 2.0 - 0.3, WELL_BOTTOM + DNWELL - 0.6, D1_CENTRE + 2.0 + 0.3, RAILS["VDD"] + 0.3)


# TIES

def float_d1_ntap(probe):
    probe.erase("met3", d1_riser())
    probe.erase("via2", d1_riser())


def floating_with_text(name, layer):
    probe = Probe(name)
    float_d1_ntap(probe)
    probe.label(layer, "VDD", D1_LEFT + 0.3, 8.45)
    return probe


@case("FAIL: D1 n-tap ring floats, its only tie is a VDD text on its li")
def local_label():
    return floating_with_text("local_label", "li_label")


@case("FAIL: D1 n-tap ring floats, the VDD text sits on its metal1")
def local_label_met1():
    return floating_with_text("local_label_met1", "met1_label")


@case("FAIL: VDD and VSS rails shorted by a metal2 jumper")
def short():
    probe = Probe("short")
    probe.paint("met2", box(34.0, RAILS["VDD"], 34.4, RAILS["VSS"]))
    return probe


@case("FAIL: VDD port text on the metal1 text layer over a metal2 rail")
def label_wrong_layer():
    probe = Probe("label_wrong_layer")
    shapes = probe.top.shapes(probe.index("met2_label"))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string == "VDD":
            text = shape.text
            shapes.erase(shape)
            probe.top.shapes(probe.index("met1_label")).insert(text)
    return probe


# STRAPPING

def cut_across(probe, area, conductors, cuts):
    # Whole cuts that touch the area go too
    for name in conductors:
        probe.erase(name, area)
    for name in cuts:
        probe.replace(name, probe.region(name).not_interacting(db.Region(area).sized(100)))


@case("FAIL: D1 n-tap li cut every 1.5 um and metal1 kept at the riser only; the ring ties at one point")
def li_pads():
    probe = Probe("li_pads")
    x0, y0, x1, y1 = ntap_centre_line(D1_LEFT)
    ring = ring_region((x0, y0, x1, y1), 0.6)
    keep = db.Region(box(D1_CENTRE + 1.2, y1 - 0.5, D1_CENTRE + 2.8, y1 + 0.5))
    probe.erase("met1", ring - keep)
    probe.replace("mcon", probe.region("mcon").not_interacting((ring - keep).sized(100)))
    steps = int((x1 - x0) / 1.5)
    for step in range(1, steps + 1):
        at = x0 + step * (x1 - x0) / (steps + 1)
        for area in (box(at - 0.1, y0 - 0.4, at + 0.1, y0 + 0.4), box(at - 0.1, y1 - 0.4, at + 0.1, y1 + 0.4)):
            if not (db.Region(area) & keep).is_empty():
                continue
            cut_across(probe, area, ("li",), ("licon",))
        for area in (box(x0 - 0.4, at - 0.1, x0 + 0.4, at + 0.1), box(x1 - 0.4, at - 0.1, x1 + 0.4, at + 0.1)):
            cut_across(probe, area, ("li",), ("licon",))
    return probe


@case("FAIL: D1 n-tap left side's li and metal1 cut at both ends; that side ties through the tap only")
def li_cut_side():
    probe = Probe("li_cut_side")
    x = D1_LEFT + 0.3
    for y in (WELL_BOTTOM + 1.5, WELL_BOTTOM + DNWELL - 1.5):
        cut_across(probe, box(x - 0.4, y - 0.1, x + 0.4, y + 0.1), ("li", "met1"), ("licon", "mcon"))
    return probe


# WELLS

@case("FAIL: D1 deep n-well stops 0.12 um inside the n-well ring's inner edge; p-well meets substrate")
def dnwell_short():
    probe = Probe("dnwell_short")
    probe.erase("dnwell", box(D1_LEFT - 0.1, WELL_BOTTOM - 0.1, D1_LEFT + 1.15, WELL_BOTTOM + DNWELL + 0.1))
    return probe


@case("FAIL: substrate ring's left side runs through a neighbour's n-well (p+ in n-well)")
def ptap_in_nwell():
    probe = Probe("ptap_in_nwell")
    probe.paint("nwell", box(-3.0, -1.0, 0.5, HEIGHT + 1.0))
    return probe


def substrate_left_side_out(probe, x):
    probe.erase("tap", box(-0.2, 0.5, 0.55, HEIGHT - 0.5))
    for name in ("licon", "li", "mcon", "met1", "psdm"):
        probe.erase(name, box(-0.2, 0.5, 0.55, HEIGHT - 0.5))
    ring = ring_region((x + 0.25, 0.25, 0.25, HEIGHT - 0.25), 0.5) - db.Region(box(0.0, -1, 1.0, HEIGHT + 1))
    probe.paint("tap", ring)
    probe.paint("psdm", ring.sized(125))
    strip = ring_region((x + 0.25, 0.25, 0.25, HEIGHT - 0.25), 0.17) - db.Region(box(-0.3, -1, 1.0, HEIGHT + 1))
    probe.paint("licon", strip)
    probe.paint("li", ring_region((x + 0.25, 0.25, 0.25, HEIGHT - 0.25), 0.29) - db.Region(box(0.1, -1, 1.0, HEIGHT + 1)))
    probe.paint("mcon", strip)
    probe.paint("met1", ring_region((x + 0.25, 0.25, 0.25, HEIGHT - 0.25), 0.4) - db.Region(box(0.1, -1, 1.0, HEIGHT + 1)))


@case("FAIL: a PMOS on an n-well merged into D1's guard n-well shares D1's substrate ring")
def merged_pmos_well():
    probe = transistor_left_of_d1("merged_pmos_well", "psdm")
    probe.paint("nwell", box(-4.5, 2.05, 2.45, 14.85))
    return probe


@case("FAIL: an NMOS beside D1's n-well inside the same substrate ring (control for merged_pmos_well)")
def separate_nmos():
    return transistor_left_of_d1("separate_nmos", "nsdm")


def transistor_left_of_d1(name, implant):
    probe = Probe(name)
    substrate_left_side_out(probe, -6.0)
    probe.paint("diff", box(-3.5, 7.0, -1.5, 9.0))
    probe.paint(implant, box(-3.7, 6.8, -1.3, 9.2))
    probe.paint("poly", box(-2.65, 6.8, -2.35, 9.2))
    return probe


@case("pass: an n-well bar splits D1's isolated p-well; the diode's part stays ringed")
def split_pwell():
    probe = Probe("split_pwell")
    probe.paint("nwell", box(D1_LEFT + 1.6, WELL_BOTTOM + 0.5, D1_LEFT + 2.4, WELL_BOTTOM + DNWELL - 0.5))
    return probe


# RING CLOSURE

def bottom_gap(probe, names, length=0.3):
    x0, y0, x1, _ = ntap_centre_line(D1_LEFT)
    middle = (x0 + x1) / 2 + 1.0
    area = box(middle - length / 2, y0 - 0.35, middle + length / 2, y0 + 0.35)
    for name in names:
        probe.erase(name, area)
    return area


def ring_defect(name, erased, painted):
    probe = Probe(name)
    area = bottom_gap(probe, erased)
    for layer in painted:
        probe.paint(layer, area)
    return probe


@case("FAIL: D1 n-tap ring's tap cut 0.3 um and bridged with poly")
def poly_bridge():
    return ring_defect("poly_bridge", ("tap",), ("poly",))


@case("FAIL: D1 n-tap ring's tap cut 0.3 um and bridged with n-diffusion")
def diff_bridge():
    return ring_defect("diff_bridge", ("tap",), ("diff",))


@case("FAIL: nsdm missing over 0.3 um of D1's n-tap ring")
def nsdm_stretch():
    return ring_defect("nsdm_stretch", ("nsdm",), ())


@case("FAIL: psdm in place of nsdm over 0.3 um of D1's n-tap ring")
def psdm_stretch():
    return ring_defect("psdm_stretch", ("nsdm",), ("psdm",))


@case("FAIL: D1 has no diode marker")
def no_marker():
    probe = Probe("no_marker")
    probe.erase("diode", box(D1_LEFT, WELL_BOTTOM, D1_LEFT + DNWELL, WELL_BOTTOM + DNWELL))
    return probe


@case("pass (arguable): D1 drawn as two fingers under one marker")
def two_fingers():
    probe = Probe("two_fingers")
    probe.erase("diff", box(D1_CENTRE - 0.15, 7.0, D1_CENTRE + 0.15, 10.0))
    return probe


@case("pass: an open p-tap C inside D1's closed substrate ring")
def inner_open_ptap():
    probe = Probe("inner_open_ptap")
    centre = (D1_LEFT - 1.0, WELL_BOTTOM - 1.0, D1_LEFT + DNWELL + 1.0, WELL_BOTTOM + DNWELL + 1.0)
    ring = ring_region(centre, 0.5) - db.Region(box(D1_LEFT + DNWELL, 7.5, D1_LEFT + DNWELL + 2.0, 9.5))
    ring &= db.Region(box(0.6, 0.6, MIDDLE - 0.4, HEIGHT - 0.6))
    probe.paint("tap", ring)
    probe.paint("psdm", ring.sized(125))
    return probe


# HIERARCHY

def copy_into(probe, cell, texts):
    top = probe.top
    for index in probe.layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and not texts:
                continue
            cell.shapes(index).insert(shape)
        if texts:
            top.shapes(index).clear()
        else:
            for shape in list(top.shapes(index).each()):
                if not shape.is_text():
                    top.shapes(index).erase(shape)


# The pair moved into a subcell that the top places
def wrapped(name, texts, *placement):
    probe = Probe(name)
    inner = probe.layout.create_cell("pair_cell")
    copy_into(probe, inner, texts=texts)
    probe.top.insert(db.CellInstArray(inner.cell_index(), *placement))
    return probe


@case("pass: the pair with its texts as a subcell, rotated 90 and mirrored in the top")
def wrap_rotated():
    return wrapped("wrap_rotated", True, db.Trans(db.Trans.M45, db.Vector(5000, -3000)))


@case("FAIL: two copies of the pair arrayed, four diodes where two are listed")
def wrap_array():
    return wrapped("wrap_array", True, db.Trans(), db.Vector(50000, 0), db.Vector(0, 0), 2, 1)


@case("pass: the pair's shapes in a subcell, the port texts in the top")
def texts_on_top():
    return wrapped("texts_on_top", False, db.Trans())


def ring_as_subcell(probe):
    ring = probe.layout.create_cell("ntap_ring")
    probe.move_to_cell(ring_region(ntap_centre_line(D1_LEFT), 0.7), RING_LAYERS, ring)
    probe.top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    return ring


@case("pass: D1's n-tap ring drawn as a subcell, tied by the top's riser")
def ring_subcell():
    probe = Probe("ring_subcell")
    ring_as_subcell(probe)
    return probe


@case("FAIL: D1's n-tap ring subcell has a VDD pin text but the top ties it to VSS")
def ring_subcell_pin():
    probe = Probe("ring_subcell_pin")
    ring = ring_as_subcell(probe)
    probe.label("met1_label", "VDD", D1_LEFT + 0.3, 8.45, cell=ring)
    x = D1_CENTRE + 2.0
    probe.erase("via2", box(x - 0.2, RAILS["VDD"] - 0.2, x + 0.2, RAILS["VDD"] + 0.2))
    probe.paint("met3", box(x - 0.3, RAILS["VDD"], x + 0.3, RAILS["VSS"] + 0.3))
    probe.paint("via2", box(x - 0.1, RAILS["VSS"] - 0.1, x + 0.1, RAILS["VSS"] + 0.1))
    return probe


@case("pass: D1 drawn as a diode subcell, its cathode riser in the top")
def diode_subcell():
    probe = Probe("diode_subcell")
    diode = probe.layout.create_cell("pw2nd")
    area = db.Region(box(D1_CENTRE - 1.3, 7.15, D1_CENTRE + 1.3, 9.75))
    probe.move_to_cell(area, ("diff", "nsdm", "diode", "licon", "li", "mcon", "met1"), diode)
    probe.top.insert(db.CellInstArray(diode.cell_index(), db.Trans()))
    return probe


# CONTROLS AND PLACEMENTS

@case("FAIL: D1 n-tap riser cut, no text (control for local_label)")
def riser_cut():
    probe = Probe("riser_cut")
    probe.erase("met3", d1_riser())
    return probe


@case("pass: D1's n-tap ring drawn as a left half placed twice, once mirrored about the diode's centre")
def half_mirrored():
    probe = Probe("half_mirrored")
    half = probe.layout.create_cell("ntap_half")
    ring = ring_region(ntap_centre_line(D1_LEFT), 0.7)
    left = ring & db.Region(box(0, 0, D1_CENTRE, HEIGHT))
    probe.move_to_cell(left, RING_LAYERS, half)
    probe.move_to_cell(ring - left, RING_LAYERS, probe.layout.create_cell("discarded"))
    probe.top.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    mirror = db.Trans(db.Trans.M90, db.Vector(2 * 8450, 0))
    probe.top.insert(db.CellInstArray(half.cell_index(), mirror))
    return probe


@case("pass: the pair placed rotated by 45 degrees")
def wrap_45():
    return wrapped("wrap_45", True, db.ICplxTrans(1.0, 45.0, False, 0, 0))


@case("pass: the closed pair written with a 0.01 nm database unit")
def fine_dbu():
    probe = Probe("fine_dbu")
    probe.layout.transform(db.ICplxTrans(100.0))
    probe.layout.dbu = 0.00001
    return probe


# SHARED DEEP N-WELL

def share_dnwell(probe, bar):
    # D1's and D2's deep n-wells joined, the substrate bar between them dropped
    strap = box(MIDDLE - 0.45, 0.55, MIDDLE + 0.45, HEIGHT - 0.55)
    for name in ("tap", "psdm", "li", "met1"):
        probe.erase(name, strap)
    for name in ("licon", "mcon"):
        probe.replace(name, probe.region(name).not_interacting(db.Region(strap)))
    probe.paint("dnwell", box(D1_LEFT + DNWELL - 1.0, WELL_BOTTOM, D2_LEFT + 1.0, WELL_BOTTOM + DNWELL))
    if bar:
        probe.paint("nwell", box(D1_LEFT + DNWELL - 1.0, WELL_BOTTOM - 0.4, D2_LEFT + 1.0, WELL_BOTTOM + DNWELL + 0.4))
    else:
        probe.paint("nwell", box(D1_LEFT + DNWELL - 1.0, WELL_BOTTOM - 0.4, D2_LEFT + 1.0, WELL_BOTTOM + DNWELL + 0.4))
        probe.erase("nwell", box(D1_LEFT + DNWELL - 1.03, WELL_BOTTOM + 1.03, D2_LEFT + 1.03, WELL_BOTTOM + DNWELL - 1.03))
        for name in ("tap", "nsdm", "li", "met1"):
            probe.erase(name, box(D1_LEFT + DNWELL - 0.6, WELL_BOTTOM + 0.6, D2_LEFT + 0.6, WELL_BOTTOM + DNWELL - 0.6))
        for name in ("licon", "mcon"):
            probe.replace(name, probe.region(name).not_interacting(db.Region(
                box(D1_LEFT + DNWELL - 0.6, WELL_BOTTOM + 0.6, D2_LEFT + 0.6, WELL_BOTTOM + DNWELL - 0.6))))
        for y in (WELL_BOTTOM + 0.3, WELL_BOTTOM + DNWELL - 0.3):
            x0, x1 = D1_LEFT + DNWELL - 0.5, D2_LEFT + 0.5
            probe.paint("tap", box(x0, y - 0.25, x1, y + 0.25))
            probe.paint("nsdm", box(x0, y - 0.375, x1, y + 0.375))
            probe.paint("licon", box(x0 + 0.5, y - 0.085, x1 - 0.5, y + 0.085))
            probe.paint("li", box(x0, y - 0.145, x1, y + 0.145))
            probe.paint("met1", box(x0, y - 0.2, x1, y + 0.2))


@case("pass: D1 and D2 on one deep n-well, each p-well walled off by n-well, one ring round both")
def shared_dnwell():
    probe = Probe("shared_dnwell")
    share_dnwell(probe, bar=True)
    return probe


@case("FAIL: D1 and D2 in one p-well on one deep n-well, anodes IN and REF shorted through it")
def shared_pwell():
    probe = Probe("shared_pwell")
    share_dnwell(probe, bar=False)
    return probe


@case("FAIL: an NMOS inside D1's isolated p-well, outside the anode ring")
def nmos_in_pwell():
    probe = Probe("nmos_in_pwell")
    x = D1_LEFT + 1.6
    probe.paint("diff", box(x, 7.5, x + 1.2, 9.5))
    probe.paint("nsdm", box(x - 0.125, 7.375, x + 1.325, 9.625))
    probe.paint("poly", box(x + 0.45, 7.3, x + 0.75, 9.7))
    return probe


def main(argv):
    global BASE
    BASE, folder = argv[0], argv[1]
    for name in argv[2:] or list(CASES):
        CASES[name][0]().save(folder)
        print(f"EDIT {name}")


if __name__ == "__main__":
    main(sys.argv[1:])
