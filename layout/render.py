# Layout picture

import os
import sys

import klayout.lay as lay

from gds_file import Unreadable, read

# Picture size in pixels, tall because the cell is a narrow column
WIDTH = 300
HEIGHT = 1000

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def say(text):
    print("render: " + text, flush=True)


def check_gds(path):
    layout, top = read(path)
    box = top.dbbox()
    if box.empty():
        raise Unreadable("%s: cell %s is empty" % (path, top.name))
    return top.name, box


def layer_properties():
    kit = os.environ.get("PDK_ROOT", "")
    path = os.path.join(kit, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if kit and os.path.isfile(path):
        return path
    return None


def render(gds, png):
    name, box = check_gds(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)

    # Take the kit's colours when the kit has them
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
        say("layer properties from %s" % os.path.basename(properties))
    else:
        say("no sky130A.lyp under $PDK_ROOT, default colours")

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)

    # Check what was written
    if not os.path.isfile(png):
        raise RuntimeError("KLayout wrote no %s" % png)
    with open(png, "rb") as handle:
        if handle.read(len(PNG_SIGNATURE)) != PNG_SIGNATURE:
            raise RuntimeError("%s is not a PNG" % png)
    say("wrote %s, %d x %d pixels, %d bytes, cell %s of %.3f x %.3f um"
        % (png, WIDTH, HEIGHT, os.path.getsize(png), name, box.width(), box.height()))


def main(argv):
    if len(argv) != 3:
        say("usage: render.py GDS PNG")
        return 2
    try:
        render(argv[1], argv[2])
    except Unreadable as error:
        say("FAIL: %s" % error)
        return 2
    except RuntimeError as error:
        say("FAIL: %s" % error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
