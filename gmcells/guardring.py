# =============================================================================
# guardring.py : closed p+ and n+ tap rings with substrate ties
# =============================================================================

import math

from gmcells import devices, kit, route
from gmcells.netlist import Device

WIDTH        = 0.42     # Activ and Metal1 width of the ring, um
GAP          = 0.6      # ring Activ to the enclosed layout, um
WELL_MARGIN  = 0.31     # NWell beyond the n+ ring, um
STEP         = 0.01     # grid of the ring's edges, um

IMPLANT_MARGIN = kit.rule("pSD_c1")
CONT_PITCH     = round(kit.rule("Cnt_a") + kit.rule("Cnt_b"), 3)

KINDS = {
    "ptap1": {"body": "sub!", "text": "sub!"},
    "ntap1": {"body": "well!", "text": "well"},
}


def clear_box(cell, clear=(0.0, 0.0)):
    """Box in um that a ring must leave clear around all that the cell holds.

    clear is a smallest size (width, height), centred on the cell's content.
    """
    box = cell.bbox()
    x1, y1 = box.left / 1000 - GAP, box.bottom / 1000 - GAP
    x2, y2 = box.right / 1000 + GAP, box.top / 1000 + GAP
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    half_x = max(x2 - x1, clear[0]) / 2
    half_y = max(y2 - y1, clear[1]) / 2
    return (middle_x - half_x, middle_y - half_y, middle_x + half_x, middle_y + half_y)


def snap(value, up):
    steps = value / STEP
    steps = math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)
    return round(steps * STEP, 3)


class GuardRing:
    """Closed tap ring around a clear box, drawn as one kit tap device.

    inner is the box (x1, y1, x2, y2) in um that the ring must leave clear.
    The box is grown until each side of the ring's centre line is a whole
    number of contact pitches, so that contacts sit on every corner and at
    one pitch all the way round.
    """

    def __init__(self, name, kind, inner, net, width=WIDTH, label=True):
        if kind not in KINDS:
            raise devices.ParameterError("ring kind %r is not ptap1 or ntap1" % (kind,))
        x1, y1, x2, y2 = inner
        if x2 <= x1 or y2 <= y1:
            raise devices.ParameterError("ring box %r is empty" % (inner,))
        contact = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
        if width < contact - 1e-9 or abs(snap(width, True) - width) > 1e-9:
            raise devices.ParameterError("ring width %g um must be at least %g um on the "
                                         "%g um step" % (width, contact, STEP))
        self.name = name
        self.kind = kind
        self.net = net
        self.width = width
        self.label = label
        self.body = KINDS[kind]["body"]
        self.inner = self._fit((snap(x1, False), snap(y1, False),
                                snap(x2, True), snap(y2, True)))
        x1, y1, x2, y2 = self.inner
        self.outer = (x1 - width, y1 - width, x2 + width, y2 + width)
        half = width / 2
        self.centre = (x1 - half, y1 - half, x2 + half, y2 + half)
        self.groups = []
        self.matched = []
        self.ports = [net]
        self.devices = [self.device()]

    def _fit(self, box):
        x1, y1, x2, y2 = box
        grown = []
        for low, high in ((x1, x2), (y1, y2)):
            side = high - low + self.width
            pitches = math.ceil(side / CONT_PITCH - 1e-6)
            extra = round(pitches * CONT_PITCH - side, 3)
            before = snap(extra / 2, False)
            grown.append((round(low - before, 3), round(high + extra - before, 3)))
        return (grown[0][0], grown[1][0], grown[0][1], grown[1][1])

    # -------------------------------------------------------------------------
    # Tap device
    # -------------------------------------------------------------------------

    def area(self):
        x1, y1, x2, y2 = self.outer
        u1, v1, u2, v2 = self.inner
        return round((x2 - x1) * (y2 - y1) - (u2 - u1) * (v2 - v1), 6)

    def perimeter(self):
        x1, y1, x2, y2 = self.outer
        u1, v1, u2, v2 = self.inner
        return round(2 * (x2 - x1 + y2 - y1) + 2 * (u2 - u1 + v2 - v1), 6)

    def device(self, name="T1"):
        # the kit's deck extracts the whole ring as one tap with these A and P
        return Device(name, devices.TAP_MODELS[self.kind], [self.net, self.body],
                      {"A": self.area(), "P": self.perimeter()}, kind="tap")

    @property
    def rings(self):
        return [{"name": self.name, "type": self.kind, "net": self.net,
                 "outer": list(self.outer), "width": self.width}]

    # -------------------------------------------------------------------------
    # Drawing
    # -------------------------------------------------------------------------

    def frame(self, drawer, layer, grow=0.0):
        x1, y1, x2, y2 = self.outer
        u1, v1, u2, v2 = self.inner
        x1, y1, x2, y2 = x1 - grow, y1 - grow, x2 + grow, y2 + grow
        u1, v1, u2, v2 = u1 + grow, v1 + grow, u2 - grow, v2 - grow
        drawer.box(layer, x1, y1, x2, v1)
        drawer.box(layer, x1, v2, x2, y2)
        drawer.box(layer, x1, v1, u1, v2)
        drawer.box(layer, u2, v1, x2, v2)

    def contacts(self):
        """Contact centres along the centre line, one pitch apart from a corner."""
        x1, y1, x2, y2 = self.centre
        points = []
        for start, end in (((x1, y1), (x2, y1)), ((x2, y1), (x2, y2)),
                           ((x2, y2), (x1, y2)), ((x1, y2), (x1, y1))):
            length = abs(end[0] - start[0]) + abs(end[1] - start[1])
            count = int(round(length / CONT_PITCH))
            for index in range(count):
                fraction = index / count
                points.append((round(start[0] + (end[0] - start[0]) * fraction, 3),
                               round(start[1] + (end[1] - start[1]) * fraction, 3)))
        return points

    def draw(self, layout, cell, drawer=None):
        top = drawer or route.Drawer(layout, cell)
        self.frame(top, "Activ.drawing")
        self.frame(top, "Metal1.drawing")
        for x, y in self.contacts():
            top.square("Cont.drawing", x, y, kit.rule("Cnt_a"))

        # one marker and one text, so that the kit's deck sees one tap
        x1, y1, x2, y2 = self.centre
        text = KINDS[self.kind]["text"]
        if self.kind == "ptap1":
            self.frame(top, "pSD.drawing", IMPLANT_MARGIN)
            self.frame(top, "Substrate.drawing")
        else:
            x1o, y1o, x2o, y2o = self.outer
            top.box("NWell.drawing", x1o - WELL_MARGIN, y1o - WELL_MARGIN,
                    x2o + WELL_MARGIN, y2o + WELL_MARGIN)
        top.text("TEXT.drawing", text, (x1 + x2) / 2, y1)
        if self.label:
            top.label("Metal1", self.net, (3 * x1 + x2) / 4, y1)
        return self


def enclose(owner, layout, cell, drawer, kind, net, clear=(0.0, 0.0), label=True):
    """Rings all that the owner's cell holds, as owner.ring named NAME.ring,
    and adds the ring's tap device and declaration to the owner's."""
    owner.ring = GuardRing(owner.name + ".ring", kind, clear_box(cell, clear), net,
                           label=label)
    owner.ring.draw(layout, cell, drawer)
    owner.devices += owner.ring.devices
    owner.rings = owner.ring.rings
    return owner.ring


# -----------------------------------------------------------------------------
# Ring test cell
# -----------------------------------------------------------------------------

GATE_CONTACT = 0.46     # gate contact centre above the Activ, um
IMPLANT_COVER = 0.3     # pSD beyond a pmos gate contact, um
GATE_PAD = 0.5          # Metal1 length of the gate pad, for M1.d, um


class GuardedDevice:
    """One MOS device with D, G and S as pins, inside a ring of its own.

    clear is the smallest clear box (width, height) in um inside the ring,
    centred on the device, so that one device can be ringed at several sizes.
    """

    def __init__(self, name, kind, w, l, bulk, clear=(0.0, 0.0), nets=("D", "G", "S")):
        if kind not in devices.MOS_MODELS:
            raise devices.ParameterError("kind %r is not nmos or pmos" % (kind,))
        self.name = name
        self.kind = kind
        self.params = {"w": devices.length(w), "l": devices.length(l), "ng": "1", "m": "1"}
        self.bulk = bulk
        self.clear = clear
        self.nets = list(nets)
        self.ports = self.nets + [bulk]
        self.groups = []
        self.matched = []

    def draw(self, layout, cell):
        top = route.Drawer(layout, cell)
        unit = devices.pcell(layout, self.kind, self.params)
        top.place(unit, 0, 0)
        strips = sorted((box.bbox() for box in
                         devices.shapes(layout, unit, "Metal1.drawing").each()),
                        key=lambda box: box.left)
        gate = devices.shapes(layout, unit, "GatPoly.drawing").bbox()
        width = devices.microns(self.params["w"])
        length = devices.microns(self.params["l"])

        # gate contact above the Activ
        x = gate.center().x / 1000
        y = width + GATE_CONTACT
        top.box("GatPoly.drawing", gate.left / 1000, gate.top / 1000, gate.right / 1000, y)
        top.poly_contact(x, y, length)
        top.box("Metal1.drawing", x - GATE_PAD / 2, y - route.CONT_PAD / 2,
                x + GATE_PAD / 2, y + route.CONT_PAD / 2)
        if self.kind == "pmos":
            active = devices.shapes(layout, unit, "Activ.drawing").bbox()
            top.box("pSD.drawing", active.left / 1000 - IMPLANT_COVER,
                    -IMPLANT_COVER, active.right / 1000 + IMPLANT_COVER,
                    y + route.CONT_PAD / 2 + IMPLANT_COVER)

        # pins on the source and drain strips and the gate pad
        drain, gate_net, source = self.nets
        size = kit.rule("Cnt_a")
        for box, net in ((strips[0], source), (strips[-1], drain)):
            centre = box.center()
            top.label("Metal1", net, centre.x / 1000, centre.y / 1000, size)
        top.label("Metal1", gate_net, x, y, size)

        # ring around the device, or around the clear box if that is larger
        kind = "ptap1" if self.kind == "nmos" else "ntap1"
        self.devices = [Device("1", devices.MOS_MODELS[self.kind],
                               [drain, gate_net, source, KINDS[kind]["body"]],
                               dict(self.params))]
        enclose(self, layout, cell, top, kind, self.bulk, self.clear)
        return self
