# =============================================================================
# resarray.py : interdigitated rppd unit-resistor array with end dummies
# =============================================================================

from dataclasses import dataclass

from gmcells import devices, guardring, kit, route
from gmcells.netlist import Device

UNIT_GAP    = 0.9       # poly space between units, keeps SalBlocks apart (Sal.b), um
TRACK_WIDTH = 0.8       # Metal2 track, holds two rows of Via1, um
TRACK_GAP   = 0.3       # Metal2 space between tracks, um
PAD_GAP     = 0.3       # unit pad to the nearest track, um
VIA_SPACE   = kit.rule("V1_b")

CONNECTIONS = ("series", "parallel")


@dataclass
class Track:
    net: str
    letter: str
    side: str           # "bottom" or "top"
    row: int            # 0 is the row next to the units
    taps: list          # slots whose pad on this side joins the track
    start: float        # ends in slots, label included
    end: float
    label: float = None


class ResistorArray:
    """Resistors of equal rppd units interleaved in one row, dummies at both ends.

    pattern gives the row, one letter a unit, such as "ABBA". nets maps each
    letter to the two port nets of its resistor. connection is "series" or
    "parallel" for every resistor. l is the body length of every unit, and
    dummies the number of dummy units at each end, tied to bulk.
    """

    def __init__(self, name, w, l, pattern, nets, bulk, connection="series", dummies=1):
        if connection not in CONNECTIONS:
            raise devices.ParameterError("connection %r is not series or parallel"
                                         % (connection,))
        if not pattern or set(pattern) - set(nets):
            raise devices.ParameterError("pattern %r holds letters without nets" % (pattern,))
        if set(nets) - set(pattern):
            raise devices.ParameterError("nets name resistors that pattern %r leaves out"
                                         % (pattern,))
        ports = []
        for letter in sorted(nets):
            if len(nets[letter]) != 2:
                raise devices.ParameterError("nets[%s] must name two port nets" % letter)
            ports += list(nets[letter])
        if len(set(ports)) != len(ports) or bulk in ports:
            raise devices.ParameterError("port nets %s and bulk %s must all differ"
                                         % (" ".join(ports), bulk))
        if not isinstance(dummies, int) or dummies < 1:
            raise devices.ParameterError("dummies=%r must be at least 1 at each end"
                                         % (dummies,))
        self.params = {"w": devices.length(w), "l": devices.length(l), "b": "0", "m": "1"}
        devices.check("rppd", self.params)

        self.name = name
        self.w = w
        self.l = l
        self.pattern = pattern
        self.letters = sorted(nets)
        self.nets = {letter: tuple(nets[letter]) for letter in self.letters}
        self.bulk = bulk
        self.connection = connection
        self.dummies = dummies
        self.row = "D" * dummies + pattern + "D" * dummies
        self.ports = ports + [bulk]
        self.body = guardring.KINDS["ptap1"]["body"]
        self.ends, self.tracks = self.plan()
        self.devices = []
        self.groups = []
        self.matched = []
        self.rings = []

    # -------------------------------------------------------------------------
    # Nets and tracks
    # -------------------------------------------------------------------------

    def plan(self):
        """Bottom and top net of every active slot, and the tracks that join them.

        Every resistor has one track row on each side. Its bottom row is the
        mirror of its top row in the order of rows, so that the stubs from the
        pads to the rows add up to one length for every resistor. Series
        ports sit over the end dummies and parallel ports in the middle, so
        that every resistor has the same length of track as well.
        """
        active = [slot for slot, item in enumerate(self.row) if item != "D"]
        middle = (active[0] + active[-1]) / 2
        left, right = self.dummies - 1, len(self.row) - self.dummies
        count = len(self.letters)
        ends = {}
        tracks = []
        for index, letter in enumerate(self.letters):
            first, second = self.nets[letter]
            slots = [slot for slot in active if self.row[slot] == letter]
            rows = {"bottom": index, "top": count - 1 - index}

            if self.connection == "parallel":
                for slot in slots:
                    ends[slot] = (first, second)
                for net, side in ((first, "bottom"), (second, "top")):
                    tracks.append(Track(net, letter, side, rows[side], slots,
                                        active[0], active[-1], middle))
                continue

            # one chain in row order, turning at alternate ends
            chain = [first] + ["%s_%d" % (letter, step) for step in range(1, len(slots))]
            chain.append(second)
            for step, slot in enumerate(slots):
                pair = (chain[step], chain[step + 1])
                ends[slot] = pair[::-1] if step % 2 else pair
            for step, net in enumerate(chain):
                taps = slots[max(step - 1, 0):step + 1]
                side = "top" if step % 2 else "bottom"
                points = list(taps)
                label = None
                if step in (0, len(chain) - 1):
                    label = left if step == 0 else right
                    points.append(label)
                tracks.append(Track(net, letter, side, rows[side], taps, min(points),
                                    max(points), label))
        return ends, tracks

    def wiring(self):
        """Each resistor's taps, rows summed over its taps, and track length in slots."""
        totals = {letter: {"taps": 0, "rows": 0, "slots": 0.0} for letter in self.letters}
        for track in self.tracks:
            total = totals[track.letter]
            total["taps"] += len(track.taps)
            total["rows"] += track.row * len(track.taps)
            total["slots"] += track.end - track.start
        return totals

    # -------------------------------------------------------------------------
    # Unit geometry
    # -------------------------------------------------------------------------

    def _unit(self, layout):
        cell = devices.pcell(layout, "rppd", self.params)
        body = devices.shapes(layout, cell, "PolyRes.drawing").bbox()
        pads = sorted((shape.bbox() for shape in
                       devices.shapes(layout, cell, "Metal1.drawing").each()),
                      key=lambda box: box.bottom)
        if body.left != 0 or body.bottom != 0:
            raise kit.KitError("rppd PCell no longer has its body at the origin")
        if len(pads) != 2:
            raise kit.KitError("rppd PCell drew %d Metal1 pads, not 2" % len(pads))
        self.pads = {side: (box.left / 1000, box.bottom / 1000, box.right / 1000,
                            box.top / 1000) for side, box in zip(("bottom", "top"), pads)}
        return cell

    # -------------------------------------------------------------------------
    # Drawing
    # -------------------------------------------------------------------------

    def draw(self, layout, cell):
        top = route.Drawer(layout, cell)
        unit = self._unit(layout)
        pitch = self.w + UNIT_GAP

        self.devices = []
        for slot, item in enumerate(self.row):
            top.place(unit, slot * pitch, 0)
            pins = [self.bulk, self.bulk] if item == "D" else list(self.ends[slot])
            self.devices.append(Device("%d" % (slot + 1), "rppd", pins + [self.body],
                                       dict(self.params), kind="res"))

        for track in self.tracks:
            y = self._row_y(track.side, track.row)
            for slot in track.taps:
                self._stub(top, slot * pitch, y, track.side)
            half = (self.pads["bottom"][2] - self.pads["bottom"][0]) / 2
            x1 = track.start * pitch + self.w / 2 - half
            x2 = track.end * pitch + self.w / 2 + half
            top.box("Metal2.drawing", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
            if track.label is not None:
                top.label("Metal2", track.net, track.label * pitch + self.w / 2, y)

        # ring round the array, then the dummies tied to its left and right sides
        guardring.enclose(self, layout, cell, top, "ptap1", self.bulk)
        last_left = (self.dummies - 1) * pitch
        first_right = (len(self.row) - self.dummies) * pitch
        for x1, y1, x2, y2 in self.pads.values():
            top.box("Metal1.drawing", self.ring.centre[0], y1, last_left + x2, y2)
            top.box("Metal1.drawing", first_right + x1, y1, self.ring.centre[2], y2)

        self.groups = [{"name": "%s.%s" % (self.name, letter), "type": "rppd",
                        "terminals": {"A": self.nets[letter][0], "B": self.nets[letter][1]}}
                       for letter in self.letters]
        if len(self.letters) > 1:
            self.matched = [["%s.%s" % (self.name, letter) for letter in self.letters]]
        return self

    def _row_y(self, side, row):
        step = TRACK_WIDTH + TRACK_GAP
        if side == "bottom":
            return self.pads["bottom"][1] - PAD_GAP - TRACK_WIDTH / 2 - row * step
        return self.pads["top"][3] + PAD_GAP + TRACK_WIDTH / 2 + row * step

    def _stub(self, top, x, y, side):
        # Metal1 from the pad across the track, with a Via1 array inside the track
        x1, y1, x2, y2 = self.pads[side]
        if side == "bottom":
            top.box("Metal1.drawing", x + x1, y - TRACK_WIDTH / 2, x + x2, y2)
        else:
            top.box("Metal1.drawing", x + x1, y1, x + x2, y + TRACK_WIDTH / 2)

        size = route.VIA
        spacing = size + VIA_SPACE
        margin = 2 * route.VIA_ENCLOSURE
        columns = int((x2 - x1 - margin + VIA_SPACE) / spacing + 1e-9)
        rows = int((TRACK_WIDTH - margin + VIA_SPACE) / spacing + 1e-9)
        if columns < 1:
            raise devices.ParameterError("rppd pad %g um wide holds no Via1" % (x2 - x1))
        centre = x + (x1 + x2) / 2
        for column in range(columns):
            for row in range(rows):
                top.square("Via1.drawing", centre + (column - (columns - 1) / 2) * spacing,
                           y + (row - (rows - 1) / 2) * spacing, size)
