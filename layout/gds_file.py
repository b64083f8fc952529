# GDS reader shared by the layout scripts

import os

import klayout.db as db


class Unreadable(Exception):
    pass


def read(path):
    """Layout of a GDS with one top cell, or Unreadable naming the fault."""
    if not os.path.isfile(path):
        raise Unreadable("no GDS at %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable("%s has %d top cells, not one" % (path, len(tops)))
    return layout, tops[0]
