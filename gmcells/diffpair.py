# =============================================================================
# diffpair.py : common-centroid differential pair with end dummies
# =============================================================================

from gmcells import devices, guardring, route
from gmcells.netlist import Device
from gmcells.unitrow import (BAR_FAR, PITCH, SIDE_GAP, TRACK_GAP, UNIT_GAP,
                             UnitRow)


class DiffPair(UnitRow):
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
        self._implant(top, [(direction, anchor) for _, direction, anchor, _ in rows], xs,
                      finger)

        # signal tracks and side buses, then the ring around all of it
        self._tracks(top, [item for item in tracks if item[0] != bulk], first, last,
                     xs[0] - SIDE_GAP, xs[-1] + self.unit_width + SIDE_GAP)
        self._ring(layout, cell, top, [(direction, anchor) for _, direction, anchor, _ in rows],
                   xs, finger, [y for net, y in tracks if net == bulk], first, last)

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
        self._strips(row, x, finger, strip_top, device["d"], device["s"], stack, drain_y)

        # in a cross the two rows take opposite end gates, so that their stubs never meet
        self._gate_bar(row, x)
        if two_rows:
            stub_x = x + (self.gates[0] if sign > 0 else self.gates[-1])
        else:
            stub_x = x + (self.gates[0] + self.gates[-1]) / 2
        local = {net: (y - anchor) * sign for net, y in gate_tracks.items()}
        self._gate_stub(row, stub_x, local, device["g"])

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
        self._signal_tracks(top, tracks, first, last, buses)
