# =============================================================================
# unitrow.py : rows of PCell units with dummies, tracks and a ring
# =============================================================================

from gmcells import devices, guardring, kit, route

PITCH = 0.6             # track pitch, um
TRACK_GAP = 0.6         # device edge or gate bar to the first track, um
UNIT_GAP = 0.42         # Activ space between units, um
SIDE_GAP = 0.6          # end dummy to the side buses, um
BAR_NEAR = 0.20         # gate bar edges below the Activ, um
BAR_FAR = 0.46
IMPLANT_MARGIN = 0.3    # pSD beyond the pmos row ends, um
IMPLANT_COVER = 0.6     # pSD beyond the pmos Activ over the gate contacts, um


class UnitRow:
    """Shared drawing of primitives built from rows of one MOS unit.

    A unit is one PCell of `fingers` gates (even, so that the drain lies
    inside). Each unit's strips run up to the outermost track above the row,
    its gates meet in a bar below it, and an end dummy tied to the bulk is
    placed at each row end. The subclass sets name, kind, w, l, fingers and
    bulk before drawing.
    """

    # -------------------------------------------------------------------------
    # Unit geometry
    # -------------------------------------------------------------------------

    def _unit(self, layout):
        params = {"w": devices.length(self.w * self.fingers), "l": devices.length(self.l),
                  "ng": str(self.fingers)}
        cell = devices.pcell(layout, self.kind, params)
        active = devices.shapes(layout, cell, "Activ.drawing").bbox()
        strip_boxes = [shape.bbox() for shape in
                       devices.shapes(layout, cell, "Metal1.drawing").each()]
        gate_boxes = [shape.bbox() for shape in
                      devices.shapes(layout, cell, "GatPoly.drawing").each()]
        strips = sorted(box.center().x / 1000 for box in strip_boxes)
        gates = sorted(box.center().x / 1000 for box in gate_boxes)
        if active.left != 0 or active.bottom != 0:
            raise kit.KitError("%s PCell no longer has its Activ at the origin" % self.kind)
        if len(strips) != self.fingers + 1 or len(gates) != self.fingers:
            raise kit.KitError("%s PCell drew %d strips and %d gates for ng=%d"
                               % (self.kind, len(strips), len(gates), self.fingers))
        self.unit_width = active.width() / 1000
        self.strips = strips
        self.strip_half = min(box.width() for box in strip_boxes) / 2000
        self.gates = gates
        self.gate_bottom = min(box.bottom for box in gate_boxes) / 1000
        self.params = params
        return cell

    # -------------------------------------------------------------------------
    # Units and dummies
    # -------------------------------------------------------------------------

    def _strips(self, row, x, finger, strip_top, drain, source, stack, drain_y):
        # drain and source strips run to the outer track, so every strip has one length
        for index, strip in enumerate(self.strips):
            net = drain if index % 2 else source
            row.box("Metal1.drawing", x + strip - self.strip_half, finger,
                    x + strip + self.strip_half, strip_top)
            for track, track_net in enumerate(stack):
                if track_net == net:
                    row.via1(x + strip, drain_y[track])

    def _gate_stub(self, row, stub_x, local, gate):
        # every stub runs to the far gate track, so every stub has one length
        far = min(local.values())
        row.box("Metal1.drawing", stub_x - route.PAD / 2, -BAR_NEAR,
                stub_x + route.PAD / 2, far - route.PAD / 2)
        row.via1(stub_x, local[gate])

    def _gate_bar(self, row, x):
        middle = -(BAR_NEAR + BAR_FAR) / 2
        for gate in self.gates:
            row.box("GatPoly.drawing", x + gate - self.l / 2, self.gate_bottom,
                    x + gate + self.l / 2, middle)
            row.poly_contact(x + gate, middle, self.l)
        row.box("Metal1.drawing", x + self.gates[0] - route.CONT_PAD / 2, -BAR_FAR,
                x + self.gates[-1] + route.CONT_PAD / 2, -BAR_NEAR)

    def _dummy(self, row, x, left, finger):
        # gate, drain and source of an end dummy all go to the tap
        half = self.strip_half
        self._gate_bar(row, x)
        row.box("Metal1.drawing", x + self.strips[0] - half, -BAR_FAR,
                x + self.strips[-1] + half, -BAR_NEAR)
        for strip in self.strips:
            row.box("Metal1.drawing", x + strip - half, finger, x + strip + half,
                    finger + BAR_FAR)
        row.box("Metal1.drawing", x + self.strips[0] - half, finger + BAR_NEAR,
                x + self.strips[-1] + half, finger + BAR_FAR)
        edge = self.strips[0] if left else self.strips[-1]
        row.box("Metal1.drawing", x + edge - half, -BAR_FAR, x + edge + half,
                finger + BAR_FAR)

    # -------------------------------------------------------------------------
    # Implant, tracks and ring
    # -------------------------------------------------------------------------

    def _implant(self, top, rows, xs, finger):
        if self.kind != "pmos":
            return
        for direction, anchor in rows:
            y1 = anchor if direction == "up" else anchor - finger
            top.box("pSD.drawing", xs[0] - IMPLANT_MARGIN, y1 - IMPLANT_COVER,
                    xs[-1] + self.unit_width + IMPLANT_MARGIN, y1 + finger + IMPLANT_COVER)

    def _signal_tracks(self, top, tracks, first, last, buses):
        """Metal2 tracks over the units, each labelled once, and Metal3 buses
        that join the tracks of a net at the given x positions."""
        labelled = set()
        for net, y in tracks:
            xs = [first, last] + buses.get(net, [])
            top.box("Metal2.drawing", min(xs) - route.PAD / 2, y - route.TRACK / 2,
                    max(xs) + route.PAD / 2, y + route.TRACK / 2)
            for bus in buses.get(net, []):
                top.via2(bus, y)
            if net not in labelled:
                labelled.add(net)
                top.label("Metal2", net, (first + last) / 2, y)
        for net, positions in buses.items():
            ys = [y for track_net, y in tracks if track_net == net]
            for bus in positions:
                top.box("Metal3.drawing", bus - route.PAD / 2, min(ys) - route.PAD / 2,
                        bus + route.PAD / 2, max(ys) + route.PAD / 2)

    def _ring(self, layout, cell, top, rows, xs, finger, bulk_tracks, first, last):
        """Ring around all that is drawn, with the dummies and the bulk tracks
        tied to its left and right sides, so that an open top side leaves
        them tied."""
        kind = "ptap1" if self.kind == "nmos" else "ntap1"
        guardring.enclose(self, layout, cell, top, kind, self.bulk, label=False)

        left, right = self.ring.centre[0], self.ring.centre[2]
        for direction, anchor in rows:
            sign = 1 if direction == "up" else -1
            y1, y2 = anchor - sign * BAR_FAR, anchor + sign * (finger + BAR_FAR)
            top.box("Metal1.drawing", left, y1, xs[0] + self.strips[0], y2)
            top.box("Metal1.drawing", xs[-1] + self.strips[-1], y1, right, y2)
        for index, y in enumerate(bulk_tracks):
            top.via1(left, y)
            top.via1(right, y)
            top.box("Metal2.drawing", left - route.PAD / 2, y - route.TRACK / 2,
                    right + route.PAD / 2, y + route.TRACK / 2)
            if index == 0:
                top.label("Metal2", self.bulk, (first + last) / 2, y)
