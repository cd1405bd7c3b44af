"""Well tap recipe"""

from adtally import kit

parameters = {
    "sites": 2,
    "psd_band": False,
}


def layout(canvas, schematic):
    template = canvas.template
    width = canvas.width

    # Substrate tie under its own pSD
    low, high = template.substrate_tie
    psd_low, psd_high = template.substrate_tie_psd
    canvas.box("pSD.drawing", 0, psd_low, width, psd_high)
    canvas.box("Activ.drawing", 120, low, width - 120, high)
    middle = (low + high) // 2
    columns = canvas.contacts_along(120, width - 120, middle, vertical=False)
    canvas.box("Metal1.drawing", columns[0] - 130, template.vss_rail[0], columns[-1] + 130, middle + 130)

    # pSD band at the VDD edge, so diagonal taps leave the logic cells' bands joined
    band_low, band_high = template.tap_psd
    canvas.box("pSD.drawing", 0, band_low, width, band_high)

    # NWell tie low in the well, NW_e inside the cell edge for a tap at a row end
    low, high = template.nwell_tie
    inset = kit.rule_nm("NW_e")
    canvas.box("Activ.drawing", inset, low, width - inset, high)
    rows = canvas.contacts_along(low, high, width // 2)
    canvas.box("Metal1.drawing", width // 2 - 130, rows[0] - 130, width // 2 + 130, template.vdd_rail[1])
