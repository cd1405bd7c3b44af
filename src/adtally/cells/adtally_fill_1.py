"""Fill recipe"""

parameters = {
    "sites": 1,
}


# The canvas frame is the whole cell: rails, NWell band and pSD band
def layout(canvas, schematic):
    pass
