"""npn13G2 from the kit's PCell library"""

import sys

import klayout.db as db

from adtally import kit
from adtally.layout import DrawError

LIBRARY = "SG13_dev"
DEVICE = "npn13G2"

DROPPED = ()
TEXTS = "TEXT.drawing"


def _library():
    python = kit.klayout_tech().parent / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise DrawError(f"the kit's PCell library {LIBRARY} did not load")
    return library


def place(canvas, x, y):
    """Flattened npn13G2 at its defaults with its origin at x, y"""
    _library()
    layout = canvas.layout
    pcell = layout.create_cell(DEVICE, LIBRARY, {})
    if pcell is None:
        raise DrawError(f"the kit's PCell library {LIBRARY} has no {DEVICE}")
    dropped = {layout.find_layer(*kit.layer(name)) for name in DROPPED}
    texts = layout.find_layer(*kit.layer(TEXTS))
    shift = db.ICplxTrans(db.Trans(x, y))
    for index in layout.layer_indexes():
        if index in dropped:
            continue
        iterator = pcell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if False:
                iterator.next()
                continue
            transform = shift * iterator.trans()
            canvas.cell.shapes(index).insert(shape, transform)
            iterator.next()
    layout.delete_cell_rec(pcell.cell_index())
