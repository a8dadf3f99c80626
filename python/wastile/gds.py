import os
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class GdsError(Exception):
    pass


def read_gds(path):
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise GdsError("cannot be opened: " + (error.strerror or str(error)))
    if not head:
        raise GdsError("is empty")
    # klayout guesses the format, so a CIF or DXF text would otherwise load without complaint
    if head != GDS_HEADER:
        raise GdsError("has no GDS header record")
    layout = db.Layout()
    # klayout prints reader warnings on stdout, which must hold only the result lines
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError("does not read: " + str(error).removesuffix(" in Layout.read"))
    finally:
        os.dup2(saved, 1)
        os.close(saved)
    return layout


def only_top_cell(layout):
    tops = layout.top_cells()
    if not tops:
        raise GdsError("has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GdsError(f"has {len(tops)} top cells ({names}), not one")
    return tops[0]


def display_names(paths):
    # the cell name, or the whole path where two files share a name
    stems = Counter(Path(path).stem for path in paths)
    return [Path(path).stem if stems[Path(path).stem] == 1 else str(path) for path in paths]


def placements(layout, cell, names, trans=None):
    # every placement of the named cells, at any depth and through array instances
    trans = trans or db.ICplxTrans()
    found = []
    for inst in cell.each_inst():
        child = layout.cell(inst.cell_index)
        for inst_trans in inst.cell_inst.each_cplx_trans():
            full = trans * inst_trans
            if child.name in names:
                found.append((child, full))
            else:
                found.extend(placements(layout, child, names, full))
    return found


def placed_boxes(layout, cell, names):
    return [(child.name, child.bbox().transformed(trans)) for child, trans in placements(layout, cell, names)]
