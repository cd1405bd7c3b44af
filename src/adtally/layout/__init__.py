"""Layout paths"""

FLEXCELL = "flexcell"
KLAYOUT = "klayout"
PATHS = (FLEXCELL, KLAYOUT)


class PathError(RuntimeError):
    """A layout path that cannot give a cell, with the reason"""
