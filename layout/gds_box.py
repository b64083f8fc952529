# GDS bounding box

import sys

from gds_file import Unreadable, read


def say(text):
    print("gds box: " + text, flush=True)


def main(argv):
    if len(argv) != 2:
        say("usage: gds_box.py GDS")
        return 2
    try:
        layout, top = read(argv[1])
    except Unreadable as error:
        say("FAIL: %s" % error)
        return 2
    box = top.dbbox()
    if box.empty():
        say("FAIL: %s: cell %s is empty" % (argv[1], top.name))
        return 2
    say("%s %.3f %.3f %.3f %.3f um" % (top.name, box.left, box.bottom, box.right, box.top))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
