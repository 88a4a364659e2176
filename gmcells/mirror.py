# =============================================================================
# mirror.py : ratioed current mirror with interleaved legs and end dummies
# =============================================================================

from gmcells import devices, guardring, route
from gmcells.netlist import Device
from gmcells.unitrow import BAR_FAR, PITCH, SIDE_GAP, TRACK_GAP, UNIT_GAP, UnitRow

REFERENCE = "R"


def interleave(counts, reference=REFERENCE):
    """One row of letters holding each letter's count of units, mirrored
    about its centre, so that every letter's units share one centroid.

    At most one count may be odd, and one unit of it takes the centre. The
    reference's other units sit next to the centre, and the legs are spread
    evenly from the row ends inward.
    """
    if reference not in counts:
        raise devices.ParameterError("counts name no reference %r" % reference)
    for letter, count in counts.items():
        if len(letter) != 1 or not letter.isalpha():
            raise devices.ParameterError("leg name %r is not one letter" % (letter,))
        if not isinstance(count, int) or count < 1:
            raise devices.ParameterError("leg %s: count %r is not a whole number of units"
                                         % (letter, count))
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise devices.ParameterError("legs %s have odd counts and only one can take the "
                                     "centre; double every count" % ", ".join(odd))

    halves = {letter: count // 2 for letter, count in counts.items()}
    legs = {letter: half for letter, half in halves.items() if letter != reference and half}
    order = sorted(legs, key=lambda name: (-legs[name], name))
    total = sum(legs.values())
    placed = dict.fromkeys(legs, 0)
    side = []
    for index in range(total):
        # the leg furthest behind its even share of the places so far, the
        # larger leg first on a tie, so that the order of counts does not matter
        behind = {name: legs[name] * (index + 1) - placed[name] * total for name in order}
        letter = max(order, key=lambda name: behind[name])
        placed[letter] += 1
        side.append(letter)
    side += [reference] * halves[reference]
    left = "".join(side)
    return left + "".join(odd) + left[::-1]


class Mirror(UnitRow):
    """Legs of integer ratios to a diode reference, in one row of units.

    row is a pattern such as "AARAA", one letter a unit of `fingers` gates,
    with an end dummy added at each end. nets maps each letter to the drain,
    gate and source nets of its leg, and the reference letter is the diode
    (its drain on its gate). Every leg shares the reference's source. The
    legs on the reference's gate are matched to it, and at most one leg may
    have a gate of its own, for a switch or a single device in the row.
    """

    def __init__(self, name, kind, w, l, row, nets, bulk, fingers=2, reference=REFERENCE,
                 source_tracks=1):
        if kind not in devices.MOS_MODELS:
            raise devices.ParameterError("kind %r is not nmos or pmos" % (kind,))
        if fingers < 2 or fingers % 2:
            raise devices.ParameterError("fingers=%r must be even" % (fingers,))
        if not isinstance(source_tracks, int) or source_tracks < 1:
            raise devices.ParameterError("source_tracks=%r must be a whole number of one or more"
                                         % (source_tracks,))
        if not isinstance(row, str) or not row:
            raise devices.ParameterError("row must be a pattern of one or more letters")
        if set(row) - set(nets):
            raise devices.ParameterError("row %r holds letters that nets does not name" % row)
        for letter in nets:
            if letter not in row:
                raise devices.ParameterError("leg %s has no unit in row %r" % (letter, row))
            if set(nets[letter]) != {"d", "g", "s"}:
                raise devices.ParameterError("nets[%s] must name d, g and s" % letter)
        if reference not in nets:
            raise devices.ParameterError("nets name no reference %r" % reference)
        diode = nets[reference]
        if diode["d"] != diode["g"]:
            raise devices.ParameterError("reference %s must be a diode, drain on gate"
                                         % reference)
        for letter, leg in nets.items():
            if leg["s"] != diode["s"]:
                raise devices.ParameterError("leg %s has source %s, not the reference's %s"
                                             % (letter, leg["s"], diode["s"]))
            if leg["d"] in (diode["s"], bulk):
                raise devices.ParameterError("leg %s has its drain on the source or the bulk"
                                             % letter)
        own = [letter for letter, leg in nets.items() if leg["g"] != diode["g"]]
        if len(own) > 1:
            raise devices.ParameterError("legs %s have gates of their own; at most one may"
                                         % ", ".join(own))
        if len(nets) - len(own) < 2:
            raise devices.ParameterError("no leg mirrors the reference")

        # a switch may share a drain, such as one that pulls the gate line to
        # the rail, but two mirrored legs on one drain would be one leg
        drains = [leg["d"] for letter, leg in nets.items() if letter not in own]
        if len(set(drains)) != len(drains):
            raise devices.ParameterError("mirrored legs must have drains of their own")
        self.name = name
        self.kind = kind
        self.w = w
        self.l = l
        self.row = row
        self.nets = nets
        self.bulk = bulk
        self.fingers = fingers
        self.reference = reference
        self.source_tracks = source_tracks
        self.letters = [reference] + [letter for letter in nets if letter != reference]
        self.own = own[0] if own else None
        self.devices = []
        self.groups = []
        self.matched = []
        self.ports = []
        self.rings = []

    def ratio(self):
        """Units of each leg, reference first."""
        return [self.row.count(letter) for letter in self.letters]

    # -------------------------------------------------------------------------
    # Drawing
    # -------------------------------------------------------------------------

    def draw(self, layout, cell):
        top = route.Drawer(layout, cell)
        self.body = guardring.KINDS["ptap1" if self.kind == "nmos" else "ntap1"]["body"]
        unit = self._unit(layout)
        finger = self.w
        slots = len(self.row) + 2
        step = self.unit_width + UNIT_GAP
        xs = [index * step for index in range(slots)]
        first, last = xs[1], xs[-2] + self.unit_width
        nets = self.nets
        bulk = self.bulk
        source = nets[self.reference]["s"]
        gate = nets[self.reference]["g"]

        # source and drain tracks above the row, gate tracks below a bulk shield
        stack = [source] * self.source_tracks
        for letter in self.letters:
            if nets[letter]["d"] not in stack:
                stack.append(nets[letter]["d"])
        drain_y = [finger + TRACK_GAP + index * PITCH for index in range(len(stack))]
        strip_top = drain_y[-1] + route.PAD / 2
        below = [-BAR_FAR - TRACK_GAP - index * PITCH for index in range(3)]
        gate_tracks = {gate: below[1]}
        if self.own:
            gate_tracks[nets[self.own]["g"]] = below[2]

        self.devices = []
        for slot, letter in enumerate([None] + list(self.row) + [None]):
            x = xs[slot]
            top.place(unit, x, 0)
            if letter is None:
                self._dummy(top, x, slot == 0, finger)
                terminals = [bulk] * 3 + [self.body]
            else:
                leg = nets[letter]
                terminals = [leg["d"], leg["g"], leg["s"], self.body]
                self._strips(top, x, finger, strip_top, leg["d"], leg["s"], stack, drain_y)
                self._gate_bar(top, x)
                self._gate_stub(top, x + (self.gates[0] + self.gates[-1]) / 2, gate_tracks,
                                leg["g"])
            self.devices.append(Device("%d" % (slot + 1), devices.MOS_MODELS[self.kind],
                                       terminals, dict(self.params, m="1")))

        # the source track comes first, so that it takes the bulk's label when
        # the two are one net
        tracks = list(zip(stack, drain_y)) + [(net, y) for net, y in gate_tracks.items()]
        tracks.append((bulk, below[0]))
        levels = [y for _, y in tracks]
        tracks += [(bulk, min(levels) - PITCH), (bulk, max(levels) + PITCH)]

        self._implant(top, [("up", 0.0)], xs, finger)

        # several source tracks merge into one wide band, which lowers the drop
        # that the legs far from the port see against the reference
        if self.source_tracks > 1:
            top.box("Metal2.drawing", first - route.PAD / 2, drain_y[0] - route.TRACK / 2,
                    last + route.PAD / 2, drain_y[self.source_tracks - 1] + route.TRACK / 2)

        # a net on both sides of the row, such as the diode's, meets on Metal3 left of the row
        left_edge = xs[0] - SIDE_GAP
        buses = {}
        for net in gate_tracks:
            if net in stack and net != bulk:
                buses[net] = [left_edge - len(buses) * PITCH]
        self._signal_tracks(top, [item for item in tracks if item[0] != bulk], first, last,
                            buses)
        self._ring(layout, cell, top, [("up", 0.0)], xs, finger,
                   [y for net, y in tracks if net == bulk], first, last)

        self.ports = []
        for net in [nets[letter]["d"] for letter in self.letters] + \
                [nets[letter]["g"] for letter in self.letters] + [source, bulk]:
            if net not in self.ports:
                self.ports.append(net)
        self.groups = [{"name": "%s.%s" % (self.name, letter), "type": self.kind,
                        "terminals": {"G": nets[letter]["g"], "D": nets[letter]["d"],
                                      "S": nets[letter]["s"]}} for letter in self.letters]
        self.matched = [["%s.%s" % (self.name, letter) for letter in self.letters
                         if letter != self.own]]
        return self
