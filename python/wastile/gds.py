import os
import sys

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
