# VSS guard ring rule

import sys

import klayout.db as db

from gds_file import Unreadable, read

# Layers of sky130A GDS
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
}
LABELS = {"li1": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)]}

# Ring width and net, from the architecture's Layout section
WIDTH_MIN = 0.5
NET = "VSS"

# Largest gap that is reported as a gap in an open ring
GAP_REACH = 1.0

# Places listed for one fault before the rest are counted
PLACES_SHOWN = 4


def say(text):
    print("guard ring: " + text, flush=True)


def um(value, dbu):
    return "%.3f" % (value * dbu)


def place(box, dbu):
    centre = box.center()
    return "(%s, %s) um" % (um(centre.x, dbu), um(centre.y, dbu))


def span(box, dbu):
    return "%s, %s to %s, %s um" % (um(box.left, dbu), um(box.bottom, dbu), um(box.right, dbu), um(box.top, dbu))


def places(boxes, dbu):
    shown = ", ".join(place(box, dbu) for box in boxes[:PLACES_SHOWN])
    if len(boxes) > PLACES_SHOWN:
        shown += " and %d more" % (len(boxes) - PLACES_SHOWN)
    return shown


def regions(layout, top):
    found = {}
    missing = []
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            missing.append("%s (%d/%d)" % (name, layer, datatype))
            continue
        found[name] = db.Region(top.begin_shapes_rec(index)).merged()
    if missing:
        raise Unreadable("missing layer %s" % ", ".join(missing))
    return found


def labels(layout, top):
    found = []
    for conductor, pairs in LABELS.items():
        for layer, datatype in pairs:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                found.append((conductor, shape.text.string, shape.text.x, shape.text.y))
    return found


def net_of(ring, layers):
    """Conductors joined to a ring through licon, li1, mcon and met1."""
    ptap = layers["tap"] & layers["psdm"]
    taps = ring
    li1 = db.Region()
    met1 = db.Region()
    while True:
        sizes = (taps.count(), li1.count(), met1.count())
        li1 = (layers["li1"].interacting(layers["licon"].interacting(taps)) + li1).merged()
        met1 = (layers["met1"].interacting(layers["mcon"].interacting(li1)) + met1).merged()
        li1 = (layers["li1"].interacting(layers["mcon"].interacting(met1)) + li1).merged()
        taps = (ptap.interacting(layers["licon"].interacting(li1)) + taps).merged()
        if (taps.count(), li1.count(), met1.count()) == sizes:
            return {"li1": li1, "met1": met1}


def on(region, x, y):
    return not region.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()


def hole_regions(polygon):
    holes = []
    for number in range(polygon.holes()):
        holes.append(db.Region(db.Polygon(list(polygon.each_point_hole(number)))))
    return holes


def encloses(polygon, core):
    return any((core - hole).is_empty() for hole in hole_regions(polygon))


def judge_ring(ring, layers, texts, dbu):
    """Faults of one closed ring, as text."""
    faults = []
    box = ring.bbox()
    say("ring %s, closed, outside the deep n-well, encloses the n-well ring" % span(box, dbu))

    # Width
    narrow = ring.width_check(int(round(WIDTH_MIN / dbu)))
    if narrow.is_empty():
        say("no part of the ring is narrower than %.2f um" % WIDTH_MIN)
    else:
        least = min(pair.distance() for pair in narrow.each())
        faults.append("the ring is %s um wide, under %.2f um, at %s"
                      % (um(least, dbu), WIDTH_MIN, places([pair.bbox() for pair in narrow.each()], dbu)))

    # Contacts and metal over the ring
    contacts = layers["licon"] & ring
    if contacts.is_empty():
        faults.append("no licon on the ring")
    else:
        say("%d licon contacts on the ring" % contacts.count())
    for name in ("li1", "met1"):
        bare = ring - layers[name]
        if bare.is_empty():
            say("%s over the whole ring" % name)
        else:
            faults.append("%s misses the ring at %s" % (name, places([p.bbox() for p in bare.each()], dbu)))

    # Net of the ring
    net = net_of(ring, layers)
    names = sorted({text for conductor, text, x, y in texts if on(net[conductor], x, y)})
    if NET in names:
        joined = [(x, y) for conductor, text, x, y in texts if text == NET and on(net[conductor], x, y)]
        say("joined to the %s label at (%s, %s) um" % (NET, um(joined[0][0], dbu), um(joined[0][1], dbu)))
    elif names:
        faults.append("the ring is on %s, not %s" % (", ".join(names), NET))
    else:
        faults.append("the ring is joined to no label, not to %s" % NET)
    return faults


def check(path):
    """Faults of the guard ring in a GDS, as text."""
    layout, top = read(path)
    dbu = layout.dbu
    say("read %s, top cell %s" % (path, top.name))
    layers = regions(layout, top)
    texts = labels(layout, top)
    faults = []

    # Label of the net
    named = [(x, y) for conductor, text, x, y in texts if text == NET]
    if named:
        say("%s label at (%s, %s) um" % (NET, um(named[0][0], dbu), um(named[0][1], dbu)))
    else:
        faults.append("no %s label in the top cell %s" % (NET, top.name))

    # Deep n-well and its n-well ring
    dnwell = layers["dnwell"]
    if dnwell.is_empty():
        raise Unreadable("the deep n-well layer is empty")
    nwell_ring = layers["nwell"].interacting(dnwell)
    if nwell_ring.is_empty():
        faults.append("no n-well ring on the deep n-well at %s" % span(dnwell.bbox(), dbu))
    core = (dnwell + nwell_ring).merged().hulls()
    say("deep n-well and n-well ring span %s" % span(core.bbox(), dbu))

    # Every piece of p+ tap
    ptap = (layers["tap"] & layers["psdm"]).merged()
    rings = []
    for polygon in ptap.each():
        piece = db.Region(polygon)
        inside = piece & dnwell
        if (piece - dnwell).is_empty():
            say("p+ tap %s lies inside the deep n-well and is not counted" % span(polygon.bbox(), dbu))
        elif not inside.is_empty():
            faults.append("p+ tap %s crosses into the deep n-well at %s"
                          % (span(polygon.bbox(), dbu), places([p.bbox() for p in inside.each()], dbu)))
        elif encloses(polygon, core):
            rings.append(piece)
        else:
            # Close small gaps to find a ring left open
            reach = int(round(GAP_REACH / dbu))
            closed = piece.sized(reach, 5).sized(-reach, 5)
            if any(encloses(shut, core) for shut in closed.each()):
                gaps = (closed - piece).merged()
                faults.append("p+ tap %s is an open ring, with a gap at %s"
                              % (span(polygon.bbox(), dbu), places([p.bbox() for p in gaps.each()], dbu)))

    # The guard ring itself
    if not rings:
        faults.append("no closed p+ tap ring outside the deep n-well encloses the n-well ring")
    ring_faults = [judge_ring(ring, layers, texts, dbu) for ring in rings]
    if rings and all(ring_faults):
        for found in ring_faults:
            faults.extend(found)
    return faults


def main(argv):
    if len(argv) != 2:
        say("usage: guard_ring.py GDS")
        return 2
    try:
        faults = check(argv[1])
    except Unreadable as error:
        say("FAIL: %s" % error)
        return 2
    for fault in faults:
        say("fail: %s" % fault)
    if faults:
        say("FAIL, %d fault(s)" % len(faults))
        return 1
    say("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
