"""klayout.db canvas on the row template"""

import klayout.db as db

from adtally import kit
from adtally.layout import DrawError


def inside(inner, outer):
    """True when `inner` lies in `outer`, edges shared or not"""
    return (outer.left <= inner.left and inner.right <= outer.right
            and outer.bottom <= inner.bottom and inner.top <= outer.top)


class Canvas:
    def __init__(self, name, template, width, rows=1):
        if not template.is_width(width):
            raise DrawError(f"{name}: width {width} nm is not a whole number of sites")
        if rows < 1 or rows != int(rows):
            raise DrawError(f"{name}: {rows} rows is not a whole number of rows")
        self.name = name
        self.template = template
        self.width = width
        self.height = int(rows) * template.height
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._layers = {}
        self._drawn = {}
        self.contact_size = kit.rule_nm("Cnt_a")
        self.contact_space = kit.rule_nm("Cnt_b")
        self.contact_enclosure = kit.rule_nm("Cnt_c")

    def _layer(self, name):
        if name not in self._layers:
            layer, datatype = kit.layer(name)
            self._layers[name] = self.layout.layer(layer, datatype)
        return self._layers[name]

    def box(self, layer, x1, y1, x2, y2):
        # Refuse a repeat or a shape inside another of its layer, because deleting the inner
        # one would change nothing and a deletion fault there could never be caught
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        drawn = self._drawn.setdefault(layer, [])
        for other in drawn:
            if other == shape:
                raise DrawError(f"{self.name}: {layer} {shape} is drawn twice")
            if inside(shape, other):
                raise DrawError(f"{self.name}: {layer} {shape} lies inside {other}")
            if inside(other, shape):
                raise DrawError(f"{self.name}: {layer} {shape} holds {other}")
        drawn.append(shape)
        self.cell.shapes(self._layer(layer)).insert(shape)

    def contact(self, x, y):
        half = self.contact_size // 2
        self.box("Cont.drawing", x - half, y - half, x + half, y + half)

    def gate_pad(self, x, y):
        """Poly pad with one contact centred at x, y"""
        half = self.contact_size // 2 + kit.rule_nm("Cnt_d")
        self.box("GatPoly.drawing", x - half, y - half, x + half, y + half)
        self.contact(x, y)

    def via1(self, x, y):
        half = kit.rule_nm("V1_a") // 2
        self.box("Via1.drawing", x - half, y - half, x + half, y + half)

    def contacts_along(self, low, high, at, vertical=True):
        """Centres of the most contacts that fit in low..high with their Activ enclosure"""
        size, space = self.contact_size, self.contact_space
        span = high - low - 2 * self.contact_enclosure
        count = max(1, (span + space) // (size + space))
        used = count * size + (count - 1) * space
        first = low + (high - low - used) // 2 + size // 2
        centres = [first + i * (size + space) for i in range(count)]
        for centre in centres:
            if vertical:
                self.contact(at, centre)
            else:
                self.contact(centre, at)
        return centres

    def pin(self, net, x1, y1, x2, y2):
        self.box("Metal1.drawing", x1, y1, x2, y2)
        self.label(net, x1, y1, x2, y2)

    def label(self, net, x1, y1, x2, y2):
        """Pin shape and text over Metal1 drawn already"""
        self.box("Metal1.pin", x1, y1, x2, y2)
        text = db.Text(net, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
        self.cell.shapes(self._layer("Metal1.text")).insert(text)

    # Template frame
    def frame(self, psd=True):
        template = self.template
        self.box("prBoundary.boundary", 0, 0, self.width, self.height)
        self.pin("VSS", 0, template.vss_rail[0], self.width, template.vss_rail[1])
        self.pin("VDD", 0, template.vdd_rail[0], self.width, template.vdd_rail[1])
        self.box("NWell.drawing", 0, template.nwell[0], self.width, template.nwell[1])
        if psd:
            self.box("pSD.drawing", 0, template.psd[0], self.width, template.psd[1])

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
