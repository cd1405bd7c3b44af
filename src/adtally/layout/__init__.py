"""Layout paths"""

FLEXCELL = "flexcell"
KLAYOUT = "klayout"
PATHS = (FLEXCELL, KLAYOUT)


class PathError(RuntimeError):
    """A layout path that cannot give a cell, with the reason"""


class DrawError(ValueError):
    """A recipe that draws outside the canvas's rules"""
