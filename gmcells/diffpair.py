# =============================================================================
# diffpair.py : common-centroid differential pair with end dummies
# =============================================================================

from gmcells import devices, guardring, kit, route
from gmcells.netlist import Device

PITCH = 0.6             # track pitch, um
TRACK_GAP = 0.6         # device edge or gate bar to the first track, um
UNIT_GAP = 0.42         # Activ space between units, um
SIDE_GAP = 0.6          # end dummy to the side buses, um
BAR_NEAR = 0.20         # gate bar edges below the Activ, um
BAR_FAR = 0.46
IMPLANT_MARGIN = 0.3    # pSD beyond the pmos row ends, um
IMPLANT_COVER = 0.6     # pSD beyond the pmos Activ over the gate contacts, um


class DiffPair:
    """Two matched devices A and B in a 1-D row or a 2-D cross of units.

    rows holds the pattern top row first, such as ["ABBA"] or ["ABBA", "BAAB"].
    Each letter is one unit of `fingers` gates (even, so that the drain lies
    inside and the unit is symmetric about its own centre). nets maps A and B
    to their drain, gate and source nets.
    """

    def __init__(self, name, kind, w, l, rows, nets, bulk, fingers=2):
        if kind not in devices.MOS_MODELS:
            raise devices.ParameterError("kind %r is not nmos or pmos" % (kind,))
        if fingers < 2 or fingers % 2:
            raise devices.ParameterError("fingers=%r must be even" % (fingers,))
        if not rows or len(rows) > 2 or len({len(row) for row in rows}) != 1:
            raise devices.ParameterError("rows must be one or two rows of equal length")
        for row in rows:
            if set(row) - {"A", "B"} or not row:
                raise devices.ParameterError("row %r holds letters other than A and B" % row)
        for letter in "AB":
            if set(nets.get(letter, {})) != {"d", "g", "s"}:
                raise devices.ParameterError("nets[%s] must name d, g and s" % letter)
        self.name = name
        self.kind = kind
        self.w = w
        self.l = l
        self.rows = list(rows)
        self.nets = nets
        self.bulk = bulk
        self.fingers = fingers
        self.devices = []
        self.groups = []
        self.ports = []
        self.rings = []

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
    # Drawing
    # -------------------------------------------------------------------------

    def draw(self, layout, cell):
        import klayout.db as db

        top = route.Drawer(layout, cell)
        self.body = guardring.KINDS["ptap1" if self.kind == "nmos" else "ntap1"]["body"]
        unit = self._unit(layout)
        finger = self.w
        slots = len(self.rows[0]) + 2
        step = self.unit_width + UNIT_GAP
        xs = [index * step for index in range(slots)]
        first, last = xs[1], xs[-2] + self.unit_width
        two_rows = len(self.rows) == 2
        nets = self.nets
        bulk = self.bulk

        # vertical plan: the top row points its drains up, the bottom row down
        # gate tracks sit between bulk shields so that both see the same neighbours
        if two_rows:
            bottom_anchor = 0.0
            middle = [bottom_anchor + BAR_FAR + TRACK_GAP + index * PITCH for index in range(4)]
            top_row = middle[-1] + TRACK_GAP + BAR_FAR
            gate_tracks = {nets["B"]["g"]: middle[1], nets["A"]["g"]: middle[2]}
            shields = [middle[0], middle[3]]
        else:
            top_row = 0.0
            below = [top_row - BAR_FAR - TRACK_GAP - index * PITCH for index in range(3)]
            gate_tracks = {nets["A"]["g"]: below[1], nets["B"]["g"]: below[2]}
            shields = [below[0]]
        drain_stack = [nets["A"]["s"], nets["A"]["d"], nets["B"]["d"], nets["B"]["s"]]
        rows = [(self.rows[0], "up", top_row, drain_stack)]
        if two_rows:
            swapped = [nets["B"]["s"], nets["B"]["d"], nets["A"]["d"], nets["A"]["s"]]
            rows.append((self.rows[1], "down", bottom_anchor, swapped))

        self.devices = []
        tracks = []
        count = 0
        for pattern, direction, anchor, stack in rows:
            sign = 1 if direction == "up" else -1
            row = top.moved(db.Trans(db.Trans.R0 if sign > 0 else db.Trans.M0,
                                     0, route.dbu(anchor)))
            drain_y = [finger + TRACK_GAP + index * PITCH for index in range(len(stack))]
            for index, net in enumerate(stack):
                tracks.append((net, anchor + sign * drain_y[index]))
            strip_top = drain_y[-1] + route.PAD / 2

            for slot, letter in enumerate("D" + pattern + "D"):
                x = xs[slot]
                row.place(unit, x, 0)
                if letter == "D":
                    self._dummy(row, x, slot == 0, finger)
                    terminals = [bulk] * 3 + [self.body]
                else:
                    device = nets[letter]
                    terminals = [device["d"], device["g"], device["s"], self.body]
                    self._wire_unit(row, x, finger, strip_top, device, stack, drain_y,
                                    sign, gate_tracks, anchor, two_rows)
                count += 1
                self.devices.append(Device("%d" % count, devices.MOS_MODELS[self.kind],
                                           terminals, dict(self.params, m="1")))

        for net, y in gate_tracks.items():
            tracks.append((net, y))
        for y in shields:
            tracks.append((bulk, y))

        # outer bulk tracks, so that the outer gate and drain tracks have a
        # bulk neighbour like the inner ones
        levels = [y for _, y in tracks]
        tracks += [(bulk, min(levels) - PITCH), (bulk, max(levels) + PITCH)]

        # implants
        if self.kind == "pmos":
            for _, direction, anchor, _ in rows:
                y1 = anchor if direction == "up" else anchor - finger
                top.box("pSD.drawing", xs[0] - IMPLANT_MARGIN, y1 - IMPLANT_COVER,
                        xs[-1] + self.unit_width + IMPLANT_MARGIN, y1 + finger + IMPLANT_COVER)

        # signal tracks and side buses, then the ring around all of it
        self._tracks(top, [item for item in tracks if item[0] != bulk], first, last,
                     xs[0] - SIDE_GAP, xs[-1] + self.unit_width + SIDE_GAP)
        kind = "ptap1" if self.kind == "nmos" else "ntap1"
        self.ring = guardring.GuardRing(self.name + ".ring", kind, guardring.clear_box(cell),
                                        bulk, label=False)
        self.ring.draw(layout, cell, top)
        self.devices += self.ring.devices
        self.rings = self.ring.rings

        # dummies and bulk shields tie to the ring's sides
        left, right = self.ring.centre[0], self.ring.centre[2]
        for _, direction, anchor, _ in rows:
            sign = 1 if direction == "up" else -1
            y1, y2 = anchor - sign * BAR_FAR, anchor + sign * (finger + BAR_FAR)
            top.box("Metal1.drawing", left, y1, xs[0] + self.strips[0], y2)
            top.box("Metal1.drawing", xs[-1] + self.strips[-1], y1, right, y2)
        for index, (net, y) in enumerate(item for item in tracks if item[0] == bulk):
            top.via1(left, y)
            top.via1(right, y)
            top.box("Metal2.drawing", left - route.PAD / 2, y - route.TRACK / 2,
                    right + route.PAD / 2, y + route.TRACK / 2)
            if index == 0:
                top.label("Metal2", bulk, (first + last) / 2, y)

        self.ports = []
        for letter in "AB":
            for key in "dgs":
                if nets[letter][key] not in self.ports:
                    self.ports.append(nets[letter][key])
        self.ports.append(bulk)
        self.groups = [{"name": "%s.%s" % (self.name, letter), "type": self.kind,
                        "terminals": {"G": nets[letter]["g"], "D": nets[letter]["d"],
                                      "S": nets[letter]["s"]}} for letter in "AB"]
        self.matched = [["%s.A" % self.name, "%s.B" % self.name]]
        return self

    def _wire_unit(self, row, x, finger, strip_top, device, stack, drain_y, sign,
                   gate_tracks, anchor, two_rows):
        # drain and source strips run to the outer track, so every strip has one length
        for index, strip in enumerate(self.strips):
            net = device["d"] if index % 2 else device["s"]
            row.box("Metal1.drawing", x + strip - self.strip_half, finger,
                    x + strip + self.strip_half, strip_top)
            for track, track_net in enumerate(stack):
                if track_net == net:
                    row.via1(x + strip, drain_y[track])

        # gate stubs likewise run to the far gate track; in a cross the two rows
        # take opposite end gates, so that their stubs never meet
        self._gate_bar(row, x)
        if two_rows:
            stub_x = x + (self.gates[0] if sign > 0 else self.gates[-1])
        else:
            stub_x = x + (self.gates[0] + self.gates[-1]) / 2
        local = {net: (y - anchor) * sign for net, y in gate_tracks.items()}
        far = min(local.values())
        row.box("Metal1.drawing", stub_x - route.PAD / 2, -BAR_NEAR,
                stub_x + route.PAD / 2, far - route.PAD / 2)
        row.via1(stub_x, local[device["g"]])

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

    def _tracks(self, top, tracks, first, last, left_edge, right_edge):
        nets = self.nets
        buses = {}
        if len(self.rows) == 2:
            # nets with tracks above and below the array meet on Metal3 at the sides
            left = [nets["A"]["d"], nets["A"]["s"]]
            right = [nets["B"]["d"], nets["B"]["s"]]
            for index, net in enumerate(left):
                buses.setdefault(net, []).append(left_edge - index * PITCH)
            for index, net in enumerate(right):
                buses.setdefault(net, []).append(right_edge + index * PITCH)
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
