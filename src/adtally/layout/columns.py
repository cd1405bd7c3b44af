"""Gate columns on the row template"""

from adtally import kit
from adtally.cdl import CdlError


class Shifted:
    """Canvas moved along x, so the strips keep their pSD and NWell margins to the cell edge"""

    def __init__(self, canvas, dx):
        self.canvas = canvas
        self.dx = dx

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1 + self.dx, y1, x2 + self.dx, y2)

    def contact(self, x, y):
        self.canvas.contact(x + self.dx, y)

    def gate_pad(self, x, y):
        self.canvas.gate_pad(x + self.dx, y)

    def via1(self, x, y):
        self.canvas.via1(x + self.dx, y)

    def pin(self, net, x1, y1, x2, y2):
        self.canvas.pin(net, x1 + self.dx, y1, x2 + self.dx, y2)

    def label(self, net, x1, y1, x2, y2):
        self.canvas.label(net, x1 + self.dx, y1, x2 + self.dx, y2)


def widths(schematic, columns, parameters):
    """Width of every drawn device, read from the schematic"""
    found = {}
    for _, pmos, nmos in columns:
        for name, least in ((pmos, parameters["p_width"]), (nmos, parameters["n_width"])):
            if name is None:
                continue
            device = schematic.device(name)
            if device.size_nm("l") != parameters["gate_length"]:
                raise CdlError(f"{schematic.name}: {name} has l={device.params['l']:g}, "
                               f"the recipe draws {parameters['gate_length']} nm")
            if device.size_nm("w") < least:
                raise CdlError(f"{schematic.name}: {name} is narrower than its {least} nm strip")
            found[name] = device.size_nm("w")
    listed = {device.name for device in schematic.devices}
    if set(found) != listed:
        raise CdlError(f"{schematic.name}: the recipe draws {sorted(found)}, "
                       f"the schematic has {sorted(listed)}")
    return found


class Columns:
    """Gate columns of PMOS over NMOS, with one strip of each kind per row of devices.

    Each column is (x, PMOS, NMOS), with None where the column has one device only.
    Contacts are given by x with their net, strips by their first and last contact.
    """

    def __init__(self, canvas, schematic, parameters, columns):
        template = canvas.template
        self.template = template
        self.columns = columns
        self.parameters = parameters
        self.widths = widths(schematic, columns, parameters)
        self.length = parameters["gate_length"]
        self.half = kit.rule_nm("Cnt_a") // 2
        self.enclosure = kit.rule_nm("Cnt_c")
        self.endcap = kit.rule_nm("Gat_c")
        self.pad_half = self.half + kit.rule_nm("Cnt_d")

        # Routing levels on the template's tracks: pads on t1, t4 and t7, plain wires on t2 and t5
        self.t1 = template.metal1_track(1)
        self.t2 = template.metal1_track(2)
        self.t4 = template.well_edge
        self.t5 = self.t4 + template.metal1_track(1)
        self.t7 = template.height - template.metal1_track(1)

        # NMOS strip NW_d below the well edge, PMOS contacts one Metal1 space above t5
        self.n_high = template.well_edge - kit.rule_nm("NW_d")
        self.n_low = self.n_high - parameters["n_width"]
        self.p_high = (self.t5 + 80 + kit.rule_nm("M1_b") + 2 * self.half + self.enclosure)
        self.p_low = self.p_high - parameters["p_width"]
        self.n_contact_y = self.n_high - self.enclosure - self.half
        self.p_contact_y = self.p_high - self.enclosure - self.half

        self.canvas = Shifted(canvas, parameters["shift"])
        self.gates = {}
        for x, pmos, nmos in columns:
            bottom = self.n_high - self.widths[nmos] - self.endcap if nmos \
                else self.p_low - self.endcap
            top = self.p_low + self.widths[pmos] + self.endcap if pmos \
                else self.n_high + self.endcap
            self.gates[x] = [bottom, top]

    # Plain shapes
    def m1(self, x1, y1, x2, y2):
        self.canvas.box("Metal1.drawing", x1, y1, x2, y2)

    def m2(self, x1, y1, x2, y2):
        self.canvas.box("Metal2.drawing", x1, y1, x2, y2)

    def poly(self, x1, y1, x2, y2):
        self.canvas.box("GatPoly.drawing", x1, y1, x2, y2)

    def strap(self, x, y1, y2):
        self.m1(x - 80, y1, x + 80, y2)

    # Devices
    def strips(self, n_strips, p_strips):
        reach = self.half + self.enclosure
        for low, high in n_strips:
            self.canvas.box("Activ.drawing", low - reach, self.n_low, high + reach, self.n_high)
        for low, high in p_strips:
            self.canvas.box("Activ.drawing", low - reach, self.p_low, high + reach, self.p_high)

        # Wider devices grow their strip away from the well edge, Act_c past the gate each side
        grow = self.length // 2 + kit.rule_nm("Act_c")
        for x, pmos, nmos in self.columns:
            if nmos and self.widths[nmos] > self.parameters["n_width"]:
                self.canvas.box("Activ.drawing", x - grow, self.n_high - self.widths[nmos],
                                x + grow, self.n_low)
            if pmos and self.widths[pmos] > self.parameters["p_width"]:
                self.canvas.box("Activ.drawing", x - grow, self.p_high,
                                x + grow, self.p_low + self.widths[pmos])

    def contacts(self, n_contacts, p_contacts, bare_n=(), bare_p=()):
        """Source and drain contacts, each with a Metal1 patch capped along x unless bare,
        and a strap to the rail for each VSS and VDD contact

        A bare contact gets its Metal1 from the recipe, which draws a landing over it.
        """
        half = self.half
        for x in n_contacts:
            self.canvas.contact(x, self.n_contact_y)
            if x not in bare_n:
                self.m1(x - 130, self.n_contact_y - half, x + 130, self.n_contact_y + half)
        for x in p_contacts:
            self.canvas.contact(x, self.p_contact_y)
            if x not in bare_p:
                self.m1(x - 130, self.p_contact_y - half, x + 130, self.p_contact_y + half)

        # Rail straps
        for x, net in n_contacts.items():
            if net == "VSS":
                self.strap(x, self.template.vss_rail[0], self.n_contact_y + half)
        for x, net in p_contacts.items():
            if net == "VDD":
                self.strap(x, self.p_contact_y - half, self.template.vdd_rail[1])

    # Gates
    def pad(self, x, y):
        """Pad on the gate's own column; the gate grows to reach it"""
        self.canvas.gate_pad(x, y)
        self.gates[x][0] = min(self.gates[x][0], y - self.pad_half)
        self.gates[x][1] = max(self.gates[x][1], y + self.pad_half)

    def pad_beside(self, pad_x, y, x):
        """Pad off the gate's column, joined by a poly stub along y"""
        self.canvas.gate_pad(pad_x, y)
        reach = x + self.length // 2 if pad_x < x else x - self.length // 2
        self.poly(pad_x, y - self.pad_half, reach, y + self.pad_half)
        self.gates[x][0] = min(self.gates[x][0], y - self.pad_half)
        self.gates[x][1] = max(self.gates[x][1], y + self.pad_half)

    def draw_gates(self):
        """Gates reach Gat_c past each strip they cross and on to their pads"""
        for x, (bottom, top) in self.gates.items():
            self.poly(x - self.length // 2, bottom, x + self.length // 2, top)
