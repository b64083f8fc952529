# GDS XOR of two layouts

import sys
from collections import Counter

import klayout.db as db

from gds_file import Unreadable, read


def say(text):
    print("gds xor: " + text, flush=True)


def flat(layout, top, index):
    """Merged region of one layer of the flattened top cell."""
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def labels(layout, top, index):
    """Sorted texts of one layer of the flattened top cell, in database units."""
    found = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, text.x, text.y))
        shapes.next()
    return sorted(found)


def layers(layout):
    return {(info.layer, info.datatype): index
            for index, info in zip(layout.layer_indexes(), layout.layer_infos())}


def xor(first_path, second_path):
    """Comparison of each layer, keyed by (layer, datatype)."""
    first, first_top = read(first_path)
    second, second_top = read(second_path)
    if abs(first.dbu - second.dbu) > 1e-12:
        raise Unreadable("database units differ (%g and %g um)" % (first.dbu, second.dbu))
    first_layers = layers(first)
    second_layers = layers(second)
    result = {}
    for key in sorted(set(first_layers) | set(second_layers)):
        a = flat(first, first_top, first_layers[key]) if key in first_layers else db.Region()
        b = flat(second, second_top, second_layers[key]) if key in second_layers else db.Region()
        difference = a ^ b
        area = difference.area() * first.dbu * first.dbu

        # Count labels found on one side only
        a_texts = labels(first, first_top, first_layers[key]) if key in first_layers else []
        b_texts = labels(second, second_top, second_layers[key]) if key in second_layers else []
        moved = sum(((Counter(a_texts) - Counter(b_texts)) + (Counter(b_texts) - Counter(a_texts))).values())
        result[key] = {"first": a.count(), "second": b.count(), "labels": len(a_texts),
                       "shapes_differing": difference.count(), "area": area, "labels_differing": moved}
    return result


def main(argv):
    if len(argv) != 3:
        say("usage: gds_xor.py FIRST.gds SECOND.gds")
        return 2
    try:
        result = xor(argv[1], argv[2])
    except Unreadable as error:
        say("FAIL: %s" % error)
        return 2
    if not result:
        say("FAIL: neither layout holds a shape")
        return 2

    # Print every layer, then the verdict
    differing = 0
    for (layer, datatype), found in sorted(result.items()):
        say("layer %d/%d: %d and %d merged shapes, %d labels, %d differing, %.6f um2, %d labels differing"
            % (layer, datatype, found["first"], found["second"], found["labels"],
               found["shapes_differing"], found["area"], found["labels_differing"]))
        if found["shapes_differing"] or found["labels_differing"]:
            differing += 1
    if differing:
        say("FAIL: %d of %d layers differ" % (differing, len(result)))
        return 1
    say("PASS: %d layers, no difference" % len(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
