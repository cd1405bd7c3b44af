"""npn13G2 from the kit's PCell library"""

import shutil
import sys
import tempfile

import klayout.db as db

from adtally import kit
from adtally.layout import DrawError

LIBRARY = "SG13_dev"
DEVICE = "npn13G2"


def library():
    """The kit's device PCells, loaded once.

    On loading, the kit's library writes each preprocessed device module to a fixed name
    in the temporary folder and removes it again, so two processes loading it at once
    remove each other's file. The import is therefore given a folder of its own.
    """
    python = kit.klayout_tech().parent / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    if "sg13g2_pycell_lib" not in sys.modules:
        own = tempfile.mkdtemp(prefix="adtally-pycell-")
        before = tempfile.tempdir
        tempfile.tempdir = own
        try:
            import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
        finally:
            tempfile.tempdir = before
            shutil.rmtree(own, ignore_errors=True)
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise DrawError(f"the kit's PCell library {LIBRARY} did not load")
    return found


def place(canvas, x, y, turn=0):
    """Flattened npn13G2 at its defaults with its origin at x, y, turned counterclockwise
    by turn degrees.

    Every shape is kept, the PCell's pins and texts too, because the kit's DRC deck knows
    the transistor by its npn13G2 text and its emitter pin.
    """
    library()
    layout = canvas.layout
    pcell = layout.create_cell(DEVICE, LIBRARY, {})
    if pcell is None:
        raise DrawError(f"the kit's PCell library {LIBRARY} has no {DEVICE}")
    if turn % 90:
        raise DrawError(f"an {DEVICE} turns by whole quarter turns, not {turn} degrees")
    shift = db.ICplxTrans(1, turn, False, x, y)
    for index in layout.layer_indexes():
        shapes = pcell.begin_shapes_rec(index)
        while not shapes.at_end():
            canvas.cell.shapes(index).insert(shapes.shape(), shift * shapes.trans())
            shapes.next()
    layout.delete_cell_rec(pcell.cell_index())
