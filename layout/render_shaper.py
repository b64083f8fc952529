# Buffer-shaper layout picture

import sys

import klayout.db as db
import klayout.lay as lay

from render import Mismatch, command, draw, note, ports, say, span

# Scale of the picture, and the room around the cell in um for the labels
PIXELS_PER_UM = 12.0
MARGINS = {"left": 6.0, "bottom": 14.0, "right": 6.0, "top": 16.0}
SCALE_BAR = 10.0

# Cells of the kit's generators, by the start of their names
FETS = "sky130_fd_pr__nfet_g5v0d10v5"
RESET = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTORS = "sky130_fd_pr__res_xhigh_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ("IN", "OUT", "VDD", "VSS", "PR", "NB")
ROW = ("MLP", "MK2", "MK1", "MSF")


def instances(top, prefix):
    return sorted((inst for inst in top.each_inst() if inst.cell.name.startswith(prefix)),
                  key=lambda inst: (inst.dbbox().left, inst.dbbox().bottom))


def one(top, prefix, count):
    found = instances(top, prefix)
    if len(found) != count:
        raise Mismatch("%s holds %d %s cells, not %d" % (top.name, len(found), prefix, count))
    return [inst.dbbox() for inst in found]


def places(layout, top):
    """Boxes of the devices and the ports, from the GDS."""
    found = {"row": dict(zip(ROW, one(top, FETS, 4))), "reset": one(top, RESET, 1)[0],
             "strip": one(top, RESISTORS, 1)[0], "ports": ports(layout, top, PORTS)}
    found["chp"], found["clp"] = one(top, MIM, 2)
    for name in ROW:
        say("%s at %s" % (name, span(found["row"][name])))
    for name in ("reset", "strip", "chp", "clp"):
        say("%s at %s" % (name, span(found[name])))
    return found


def annotate(view, found, name, box, window):
    above = box.top + 6.0
    below = box.bottom - 6.0
    row = found["row"]
    pins = found["ports"]

    # Devices, labels above the cell
    for key, title in (("chp", "CHP"), ("clp", "CLP")):
        target = found[key]
        note(view, title, db.DPoint(target.left + 2.0, above), db.DPoint(target.left + 2.0, target.top - 1.0), True)
    for key in ROW:
        target = row[key]
        note(view, key, db.DPoint(target.center().x, below - (4.0 if key in ("MK2", "MSF") else 0.0)),
             target.center())
    reset = found["reset"]
    note(view, "MR", db.DPoint(reset.right + 3.0, above), reset.center(), True)
    strip = found["strip"]
    note(view, "RHP, 5 units and 2 dummies", db.DPoint(strip.center().x, below),
         db.DPoint(strip.center().x, strip.center().y))

    # Ports on the right and IN beside MR
    for key in ("NB", "PR", "VDD"):
        note(view, key, db.DPoint(box.right - 14.0 + 4.0 * ("NB", "PR", "VDD").index(key), above), pins[key], True)
    note(view, "OUT", db.DPoint(pins["OUT"].x + 18.0, above + 2.0), pins["OUT"], True)
    note(view, "IN", db.DPoint(pins["IN"].x + 14.0, above + 2.0), pins["IN"], True)
    note(view, "VSS", db.DPoint(box.left - 4.0, below - 4.0), pins["VSS"])

    # Scale bar and the cell's size
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.right - SCALE_BAR, window.bottom + 3.0)
    bar.p2 = db.DPoint(box.right, window.bottom + 3.0)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = "%g um" % SCALE_BAR
    view.insert_annotation(bar)
    note(view, "%s %.3f x %.3f um" % (name, box.width(), box.height()), db.DPoint(box.left, window.top - 3.0))


def render(gds, png):
    draw(gds, png, MARGINS, PIXELS_PER_UM, places, annotate)


if __name__ == "__main__":
    sys.exit(command(sys.argv, "render_shaper.py GDS PNG", render))
