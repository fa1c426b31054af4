"""The layout that a rule script checks."""
import os
import sys

import klayout.db as db


def fail(tool, message):
    print(f"{tool}: {message}", file=sys.stderr)
    sys.exit(1)


def load(tool, path, top_name):
    """The layout and its top cell, or the named cell; any doubt ends the script."""
    if not os.path.isfile(path):
        fail(tool, f"{path}: not found or not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(tool, f"{path}: cannot read the layout ({error})")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            fail(tool, f"{path}: no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        fail(tool, f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops)[:5])
        fail(tool, f"{path}: {len(tops)} top cells ({names}, ...), give the one to check")
    return layout, tops[0]
