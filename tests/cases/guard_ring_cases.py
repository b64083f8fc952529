# Generates the guard-ring rule's test GDS files into the folder given

import os
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "tap": (65, 44), "psdm": (94, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "met1_label": (68, 5),
}

# Deep n-well, n-well ring and the guard ring's inner edge, in um
DNWELL = (0.0, 0.0, 10.0, 10.0)
NWELL_OUTER = (-0.4, -0.4, 10.4, 10.4)
NWELL_INNER = (1.0, 1.0, 9.0, 9.0)
GUARD_INNER = (-1.65, -1.65, 11.65, 11.65)
BODY_OUTER = (2.0, 2.0, 8.0, 8.0)
PSDM_REACH = 0.125
CONTACT = 0.17
CONTACT_PITCH = 0.5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("guard_case")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        dbu = self.layout.dbu
        self.top.shapes(self.index[layer]).insert(
            db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))

    def label(self, text, x, y):
        dbu = self.layout.dbu
        self.top.shapes(self.index["met1_label"]).insert(
            db.Text(text, db.Trans(round(x / dbu), round(y / dbu))))

    def cut(self, layer, x0, y0, x1, y1):
        # Remove a box from every shape of a layer
        index = self.index[layer]
        dbu = self.layout.dbu
        left = db.Region(self.top.shapes(index)) - db.Region(
            db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
        self.top.shapes(index).clear()
        self.top.shapes(index).insert(left)

    def write(self, path):
        self.layout.write(path)


def ring_sides(inner, widths):
    """Four boxes of a ring around an inner box, widths left, bottom, right, top."""
    x0, y0, x1, y1 = inner
    left, bottom, right, top = widths
    return [
        (x0 - left, y0 - bottom, x1 + right, y0),
        (x0 - left, y1, x1 + right, y1 + top),
        (x0 - left, y0, x0, y1),
        (x1, y0, x1 + right, y1),
    ]


def tap_ring(drawing, inner, widths, layers=("tap", "psdm", "licon", "li1", "mcon", "met1")):
    """A p+ tap ring with contacts along the middle of each side."""
    for x0, y0, x1, y1 in ring_sides(inner, widths):
        for layer in ("tap", "li1", "met1"):
            if layer in layers:
                drawing.box(layer, x0, y0, x1, y1)
        if "psdm" in layers:
            drawing.box("psdm", x0 - PSDM_REACH, y0 - PSDM_REACH, x1 + PSDM_REACH, y1 + PSDM_REACH)
        # Place contacts in the middle of the side, along it
        horizontal = x1 - x0 > y1 - y0
        middle = (y0 + y1) / 2.0 if horizontal else (x0 + x1) / 2.0
        start, end = (x0, x1) if horizontal else (y0, y1)
        position = start + CONTACT_PITCH
        while position + CONTACT / 2.0 < end - CONTACT_PITCH:
            if horizontal:
                corners = (position - CONTACT / 2, middle - CONTACT / 2, position + CONTACT / 2, middle + CONTACT / 2)
            else:
                corners = (middle - CONTACT / 2, position - CONTACT / 2, middle + CONTACT / 2, position + CONTACT / 2)
            for layer in ("licon", "mcon"):
                if layer in layers:
                    drawing.box(layer, *corners)
            position += CONTACT_PITCH


def wells(drawing):
    drawing.box("dnwell", *DNWELL)
    for x0, y0, x1, y1 in ring_sides(NWELL_INNER, [NWELL_INNER[0] - NWELL_OUTER[0]] * 4):
        drawing.box("nwell", x0, y0, x1, y1)


def guard(drawing, width=0.6, label="VSS", widths=None, layers=("tap", "psdm", "licon", "li1", "mcon", "met1"),
          inner=GUARD_INNER):
    widths = widths or [width] * 4
    tap_ring(drawing, inner, widths, layers)
    if label:
        drawing.label(label, inner[2] + widths[2] / 2.0, 5.0)


def body(drawing, label="S"):
    width = 0.5
    inner = (BODY_OUTER[0] + width, BODY_OUTER[1] + width, BODY_OUTER[2] - width, BODY_OUTER[3] - width)
    tap_ring(drawing, inner, [width] * 4)
    drawing.label(label, BODY_OUTER[2] - width / 2.0, 5.0)


def case(name):
    drawing = Drawing()
    wells(drawing)
    if name == "guard_alone":
        guard(drawing)
    elif name == "full":
        guard(drawing)
        body(drawing)
    elif name == "body_alone":
        body(drawing, label="VSS")
    elif name == "gap_tap_0p3":
        guard(drawing)
        drawing.cut("tap", GUARD_INNER[2] - 0.1, 3.0, GUARD_INNER[2] + 1.0, 3.3)
    elif name == "gap_psdm_0p3":
        guard(drawing)
        drawing.cut("psdm", GUARD_INNER[2] - 0.5, 3.0, GUARD_INNER[2] + 1.0, 3.3)
    elif name == "width_0p49":
        guard(drawing, width=0.49)
    elif name == "width_0p50":
        guard(drawing, width=0.50)
    elif name == "narrow_left":
        guard(drawing, widths=[0.45, 0.6, 0.49, 0.6])
    elif name == "narrow_right":
        guard(drawing, widths=[0.49, 0.6, 0.45, 0.6])
    elif name == "other_net":
        guard(drawing, label="VDD")
        drawing.box("met1", 14.0, 14.0, 15.0, 15.0)
        drawing.label("VSS", 14.5, 14.5)
    elif name == "no_label":
        guard(drawing, label="")
    elif name == "crossing":
        guard(drawing, inner=(0.5, GUARD_INNER[1], GUARD_INNER[2], GUARD_INNER[3]))
    elif name == "met1_gap":
        guard(drawing)
        drawing.cut("met1", GUARD_INNER[0] - 1.0, 3.0, GUARD_INNER[0] + 0.1, 3.3)
    elif name == "no_licon":
        guard(drawing, layers=("tap", "psdm", "li1", "mcon", "met1"))
    else:
        raise ValueError("no case " + name)
    return drawing


CASES = ["guard_alone", "full", "body_alone", "gap_tap_0p3", "gap_psdm_0p3", "width_0p49", "width_0p50",
         "narrow_left", "narrow_right", "other_net", "no_label", "crossing", "met1_gap", "no_licon"]


def main(argv):
    if len(argv) != 2:
        print("usage: guard_ring_cases.py FOLDER")
        return 2
    folder = argv[1]
    os.makedirs(folder, exist_ok=True)
    for name in CASES:
        path = os.path.join(folder, name + ".gds")
        case(name).write(path)
        print("guard cases: wrote " + path, flush=True)

    # Cut a valid file short
    with open(os.path.join(folder, "guard_alone.gds"), "rb") as channel:
        data = channel.read()
    path = os.path.join(folder, "truncated.gds")
    with open(path, "wb") as channel:
        channel.write(data[: len(data) // 2])
    print("guard cases: wrote " + path, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
