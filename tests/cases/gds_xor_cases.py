# Generates the GDS XOR test files into the folder given

import os
import sys

import klayout.db as db

MET1 = (68, 20)
MET2 = (69, 20)
MET1_LABEL = (68, 5)


def write(folder, name, shift=(0, 0), extra=False, label_at=(500, 500), dbu=0.001):
    """One case: two metal boxes and a label, with one change at most."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("xor_case")
    met1 = layout.layer(*MET1)
    met2 = layout.layer(*MET2)
    label = layout.layer(*MET1_LABEL)
    scale = 0.001 / dbu
    top.shapes(met1).insert(db.Box(0, 0, round(2000 * scale), round(1000 * scale)))
    top.shapes(met2).insert(db.Box(round((100 + shift[0]) * scale), round((100 + shift[1]) * scale),
                                   round((900 + shift[0]) * scale), round((400 + shift[1]) * scale)))
    if extra:
        top.shapes(layout.layer(70, 20)).insert(db.Box(0, 0, 300, 300))
    top.shapes(label).insert(db.Text("VSS", db.Trans(round(label_at[0] * scale), round(label_at[1] * scale))))
    layout.write(os.path.join(folder, name + ".gds"))


def main(argv):
    folder = argv[1]
    os.makedirs(folder, exist_ok=True)

    # Write the base and its copies
    write(folder, "base")
    write(folder, "same")
    write(folder, "fine_grid", dbu=0.0005)

    # Move one thing by the least step
    write(folder, "moved", shift=(5, 0))
    write(folder, "label_moved", label_at=(505, 500))
    write(folder, "extra_layer", extra=True)

    # Write a file that is no GDS
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("not a stream file\n")
    print("gds xor cases: wrote 7 files into %s" % folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
