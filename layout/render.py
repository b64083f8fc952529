# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

from gds_file import Unreadable, read

# Scale of the picture, and the room around the cell in um for the labels beside it
PIXELS_PER_UM = 6.875
MARGINS = {"left": 16.0, "bottom": 10.0, "right": 44.0, "top": 7.5}

# Distances of the labels from the cell. KLayout draws the head of an arrow shorter than
# about 12 um too large, so every label stands at least that far from what it points at.
TEXT_LEFT = 15.0
TEXT_RIGHT = 13.5

# Pixel size against a screen pixel; a half doubles the text and the lines
RESOLUTION = 0.5

# Layers of sky130A GDS
RESISTOR_BODY = (66, 13)
TAP = (65, 44)

# Cells of the kit's generators, by the start of their names
DEVICES = {
    "m1": "sky130_fd_pr__nfet_g5v0d10v5",
    "cl": "sky130_fd_pr__cap_mim_m3_1",
    "row": "sky130_fd_pr__res_high_po_0p69",
}

PORTS = ("IN", "OUT", "VDD", "VSS")
ROLES = ("rd", "rs", "dummy")
SCALE_BAR = 10.0

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class Mismatch(Exception):
    pass


def say(text):
    print("render: " + text, flush=True)


def span(box):
    return "%.3f, %.3f to %.3f, %.3f um" % (box.left, box.bottom, box.right, box.top)


def read_plan(path):
    """Role of every place of the resistor array, by row and column."""
    if not os.path.isfile(path):
        raise Unreadable("no array plan at %s" % path)
    plan = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 3 or words[0] not in ROLES or not all(word.isdigit() for word in words[1:]):
                raise Unreadable("%s:%d: not ROLE ROW COLUMN with a role of %s" % (path, number, ", ".join(ROLES)))
            plan[(int(words[1]), int(words[2]))] = words[0]
    if not plan:
        raise Unreadable("%s holds no place of the array" % path)
    return plan


def instances(layout, top, prefix):
    return sorted((inst for inst in top.each_inst() if inst.cell.name.startswith(prefix)),
                  key=lambda inst: (inst.dbbox().bottom, inst.dbbox().left))


def bodies(layout, inst):
    """Resistor bodies of one row, left to right, in the top cell's um."""
    index = layout.find_layer(*RESISTOR_BODY)
    if index is None:
        raise Mismatch("the GDS has no resistor body layer %d/%d" % RESISTOR_BODY)
    found = []
    for shape in inst.cell.shapes(index).each():
        found.append(shape.dbbox().transformed(inst.dcplx_trans))
    return sorted(found, key=lambda box: box.left)


def ports(layout, top, names=PORTS):
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in names:
                found[shape.text_string] = shape.dtext.position()
    missing = [name for name in names if name not in found]
    if missing:
        raise Mismatch("no label %s in %s" % (", ".join(missing), top.name))
    return found


def guard_ring(layout, top):
    index = layout.find_layer(*TAP)
    box = db.DBox()
    if index is not None:
        for shape in top.shapes(index).each():
            box += shape.dbbox()
    if box.empty():
        raise Mismatch("no tap of its own in %s, so no guard ring" % top.name)
    return box


def places(layout, top, plan):
    """Boxes of M1, CL and the array's units by role, from the GDS and the plan."""
    found = {}
    for key in ("m1", "cl"):
        cells = instances(layout, top, DEVICES[key])
        if not cells:
            raise Mismatch("no %s cell in %s" % (DEVICES[key], top.name))
        box = db.DBox()
        for inst in cells:
            box += inst.dbbox()
        found[key] = box
        say("%s at %s" % (key.upper(), span(box)))

    # Match the array's rows and columns with the plan
    rows = instances(layout, top, DEVICES["row"])
    planned_rows = 1 + max(row for row, column in plan)
    planned_columns = 1 + max(column for row, column in plan)
    if len(rows) != planned_rows:
        raise Mismatch("the GDS has %d resistor row(s), the plan %d" % (len(rows), planned_rows))
    units = {role: [] for role in ROLES}
    for row, inst in enumerate(rows):
        row_bodies = bodies(layout, inst)
        if len(row_bodies) != planned_columns:
            raise Mismatch("row %d of the GDS has %d resistor bodies, the plan %d columns"
                           % (row, len(row_bodies), planned_columns))
        for column, box in enumerate(row_bodies):
            if (row, column) not in plan:
                raise Mismatch("the plan gives no role for row %d, column %d" % (row, column))
            units[plan[(row, column)]].append(box)
    for role in ROLES:
        if not units[role]:
            raise Mismatch("the plan gives no %s unit" % role)
        say("%d %s unit(s)" % (len(units[role]), role.upper() if role != "dummy" else role))
    found["units"] = units
    found["ring"] = guard_ring(layout, top)
    say("guard ring at %s" % span(found["ring"]))
    found["ports"] = ports(layout, top)
    return found


def note(view, text, tail, head=None, above=False):
    """A text at tail, with an arrow to head when one is given."""
    mark = lay.Annotation()
    mark.p1 = tail
    mark.p2 = head if head is not None else tail
    mark.style = lay.Annotation.StyleArrowEnd if head is not None else lay.Annotation.StyleLine
    mark.fmt = text
    mark.main_position = lay.Annotation.PositionP1
    mark.main_xalign = lay.Annotation.AlignLeft
    mark.main_yalign = lay.Annotation.AlignBottom if above else lay.Annotation.AlignCenter
    view.insert_annotation(mark)


def middle(box, share=0.5):
    return db.DPoint(box.center().x, box.bottom + share * box.height())


def annotate(view, found, name, box, window):
    text_right = box.right + TEXT_RIGHT
    text_left = box.left - TEXT_LEFT
    bottom = window.bottom
    units = found["units"]

    # Point at the rightmost unit of each role in the top row, each at its own height
    upper = max(units["rd"] + units["rs"], key=lambda unit: unit.top).top
    for role, title, drop, share in (("dummy", "dummy", 8.0, 0.80), ("rd", "RD", 20.0, 0.55), ("rs", "RS", 32.0, 0.30)):
        count = len(units[role])
        target = max(units[role], key=lambda unit: (unit.top, unit.left))
        note(view, "%s, %d unit%s" % (title, count, "" if count == 1 else "s"),
             db.DPoint(text_right, upper - drop), middle(target, share))

    # Load, ring and VSS on the right
    note(view, "CL", db.DPoint(text_right, found["cl"].center().y), middle(found["cl"]) + db.DVector(4.0, 0))
    ring = found["ring"]
    note(view, "guard ring", db.DPoint(text_right, ring.top - 6.0), db.DPoint(ring.right - 0.3, ring.top - 6.0))
    pins = found["ports"]
    note(view, "VSS", db.DPoint(text_right, pins["VSS"].y - 6.0), pins["VSS"])

    # M1 and the pins on the left, IN below
    m1 = found["m1"]
    note(view, "M1", db.DPoint(text_left, m1.center().y), db.DPoint(m1.left + 2.0, m1.center().y), True)
    note(view, "VDD", db.DPoint(text_left, pins["VDD"].y + 14.0), pins["VDD"], True)
    note(view, "OUT", db.DPoint(text_left, pins["OUT"].y - 10.0), pins["OUT"], True)
    note(view, "IN", db.DPoint(pins["IN"].x + 12.0, bottom + 3.0), pins["IN"])

    # Scale bar and the cell's size
    bar = lay.Annotation()
    bar.p1 = db.DPoint(text_left, bottom + 3.0)
    bar.p2 = db.DPoint(text_left + SCALE_BAR, bottom + 3.0)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = "%g um" % SCALE_BAR
    view.insert_annotation(bar)
    note(view, "%s %.3f x %.3f um" % (name, box.width(), box.height()), db.DPoint(text_left, window.top - 5.0))


def render(gds, png, plan_path):
    draw(gds, png, MARGINS, PIXELS_PER_UM, lambda layout, top: places(layout, top, read_plan(plan_path)), annotate)


def draw(gds, png, margins, pixels_per_um, find, annotate_cell):
    """Picture of a GDS's top cell with room around it, labelled from what find reads in it."""
    layout, top = read(gds)
    box = top.dbbox()
    if box.empty():
        raise Unreadable("%s: cell %s is empty" % (gds, top.name))
    found = find(layout, top)
    window = db.DBox(box.left - margins["left"], box.bottom - margins["bottom"],
                     box.right + margins["right"], box.top + margins["top"])
    picture(gds, png, window, pixels_per_um, lambda view: annotate_cell(view, found, top.name, box, window))
    say("wrote %s, %d x %d pixels, %d bytes, cell %s of %.3f x %.3f um"
        % (png, int(round(window.width() * pixels_per_um)), int(round(window.height() * pixels_per_um)),
           os.path.getsize(png), top.name, box.width(), box.height()))


def picture(gds, png, window, pixels_per_um, annotate_view):
    """Save the window of a GDS in the kit's colours, with the labels that annotate_view adds."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.load_layout(gds, True)

    # Take the kit's colours when the kit has them
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
        say("layer properties from %s" % os.path.basename(properties))
    else:
        say("no sky130A.lyp under $PDK_ROOT, default colours")
    view.max_hier()
    width = int(round(window.width() * pixels_per_um))
    height = int(round(window.height() * pixels_per_um))
    annotate_view(view)
    view.zoom_box(window)
    view.save_image_with_options(png, width, height, 0, 1, RESOLUTION, window, False)
    check_png(png)


def layer_properties():
    kit = os.environ.get("PDK_ROOT", "")
    path = os.path.join(kit, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if kit and os.path.isfile(path):
        return path
    return None


def check_png(png):
    if not os.path.isfile(png):
        raise RuntimeError("KLayout wrote no %s" % png)
    with open(png, "rb") as handle:
        if handle.read(len(PNG_SIGNATURE)) != PNG_SIGNATURE:
            raise RuntimeError("%s is not a PNG" % png)


def command(argv, usage, function):
    """Exit status of a picture script run with the arguments that its usage names."""
    if len(argv) != len(usage.split()):
        say("usage: " + usage)
        return 2
    try:
        function(*argv[1:])
    except Unreadable as error:
        say("FAIL: %s" % error)
        return 2
    except (Mismatch, RuntimeError) as error:
        say("FAIL: %s" % error)
        return 1
    return 0


def main(argv):
    return command(argv, "render.py GDS PNG PLAN", render)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
