# =============================================================================
# caparray.py : cap_cmim unit array inside a ring of dummy units
# =============================================================================

from gmcells import devices, guardring, kit, route
from gmcells.netlist import Device

PLATE_MARGIN = kit.rule("Mim_c")        # Metal5 bottom plate beyond the MIM, um
MIM_SPACE    = kit.rule("Mim_b")
TRACK_OFFSET = round((route.PAD + route.MN_SPACE) / 2, 3)   # gap centre to a track
BUS_PITCH    = 0.6                      # Metal3 buses under the bottom dummy row, um
TIE_WIDTH    = 1.0                      # Metal5 from the dummy ring to the guard ring, um

# smallest unit whose PCell top plate holds two columns of Vmim, and so TM1.a
MIN_SIZE = round(2 * kit.rule("TV1_a") + 2 * kit.rule("TV1_d") + 2 * kit.rule("Mim_d"), 3)

LETTERS = "AB"


class CapacitorArray:
    """Equal square cap_cmim units in a core pattern, inside a ring of dummy units.

    rows holds the core pattern top row first, such as ["AB", "BA"], and each
    letter is one unit of size x size um. nets maps A (and B) to the net of its
    top plates. Every core unit has its bottom plate on `bottom`. The dummy
    units have both plates on `ground`, the net of the guard ring around them.

    A taps its top plate to the right and B to the left, so that a pattern which
    swaps A and B under a mirror about the vertical axis gives both capacitors
    mirror images of one another's wiring.
    """

    def __init__(self, name, rows, nets, bottom="BOT", ground="VSS", size=5.0):
        if not rows or not all(rows) or len({len(row) for row in rows}) != 1:
            raise devices.ParameterError("rows must be rows of units of equal length")
        if not nets or set(nets) - set(LETTERS):
            raise devices.ParameterError("nets must map A, or A and B, to top plate nets")
        for row in rows:
            if set(row) - set(nets):
                raise devices.ParameterError("row %r holds letters without a net" % (row,))
        used = set("".join(rows))
        if used != set(nets):
            raise devices.ParameterError("letters %s have no unit"
                                         % ", ".join(sorted(set(nets) - used)))
        names = list(nets.values()) + [bottom, ground]
        if len(set(names)) != len(names):
            raise devices.ParameterError("top plate, bottom plate and ground nets must differ")
        side = devices.length(size)
        devices.check_cmim({"w": side, "l": side})
        if size < MIN_SIZE - 1e-9:
            raise devices.ParameterError("size %g um is below %g um, where the top plate "
                                         "is narrower than TM1.a" % (size, MIN_SIZE))

        # each capacitor's units must have their centroid at the array's centre
        height, width = len(rows), len(rows[0])
        for letter in sorted(nets):
            x = sum(2 * column - (width - 1) for row in rows
                    for column, found in enumerate(row) if found == letter)
            y = sum(2 * index - (height - 1) for index, row in enumerate(rows)
                    for found in row if found == letter)
            if x or y:
                raise devices.ParameterError("units of %s are not centred on the array "
                                             "(offset %g, %g units)" % (letter, x / 2, y / 2))

        self.name = name
        self.rows = list(rows)
        self.nets = dict(nets)
        self.bottom = bottom
        self.ground = ground
        self.size = size
        self.params = {"w": side, "l": side, "m": "1"}
        self.ports = [nets[letter] for letter in sorted(nets)] + [bottom, ground]
        self.groups = [{"name": "%s.%s" % (name, letter), "type": "cmim",
                        "terminals": {"T": nets[letter], "B": bottom}}
                       for letter in sorted(nets)]
        self.matched = [["%s.%s" % (name, letter) for letter in sorted(nets)]] \
            if len(nets) == 2 else []
        self.devices = []
        self.rings = []

    # -------------------------------------------------------------------------
    # Unit geometry
    # -------------------------------------------------------------------------

    def _unit(self, layout):
        cell = devices.pcell(layout, "cmim", {"w": self.params["w"], "l": self.params["l"]})
        mim = devices.shapes(layout, cell, "MIM.drawing").bbox()
        plate = devices.shapes(layout, cell, "TopMetal1.drawing").bbox()
        if mim.left != 0 or mim.bottom != 0:
            raise kit.KitError("cmim PCell no longer has its MIM at the origin")
        size = self.size
        self.plate = tuple(value / 1000 for value in
                           (plate.left, plate.bottom, plate.right, plate.top))
        left, bottom, right, top = self.plate
        if right - left < route.TM1_WIDTH - 1e-9:
            raise devices.ParameterError("cmim top plate of %g um is below TM1.a" % (right - left))

        # the channel above each unit holds its top plate's tab, TopVia1 and strap
        self.strap_bottom = size + PLATE_MARGIN + route.MN_WIDE_SPACE
        self.strap_top = self.strap_bottom + route.TOP_VIA_M5_PAD
        self.via_y = (self.strap_bottom + self.strap_top) / 2
        self.tab_top = self.via_y + route.TOP_VIA_TM1_PAD / 2
        self.pitch_y = guardring.snap(max(self.tab_top + route.TM1_SPACE - bottom,
                                          self.tab_top + kit.rule("Mim_e"),
                                          self.strap_top + route.MN_WIDE_SPACE + PLATE_MARGIN),
                                      True)
        self.pitch_x = guardring.snap(max(right - left + route.TM1_SPACE, size + MIM_SPACE,
                                          size + 2 * PLATE_MARGIN + route.MN_WIDE_SPACE), True)
        self.gap = (self.pitch_x - size) / 2
        return cell

    def origin(self, row, column):
        return column * self.pitch_x, row * self.pitch_y

    def track_x(self, letter, column):
        """x of the Metal4 track that a unit of this letter and column taps."""
        x, _ = self.origin(0, column)
        if letter == "A":
            return round(x + self.size + self.gap - TRACK_OFFSET, 3)
        return round(x - self.gap + TRACK_OFFSET, 3)

    # -------------------------------------------------------------------------
    # Drawing
    # -------------------------------------------------------------------------

    def draw(self, layout, cell):
        top = route.Drawer(layout, cell)
        unit = self._unit(layout)
        height, width = len(self.rows), len(self.rows[0])
        size = self.size
        letters = sorted(self.nets)

        # core rows counted from the bottom, with a dummy ring around them
        core = {}
        for index, row in enumerate(self.rows):
            for column, letter in enumerate(row):
                core[(height - 1 - index, column)] = letter
        slots = [(row, column) for row in range(height, -2, -1)
                 for column in range(-1, width + 1)]

        # core units first in the views, then the dummies
        plates = []
        for row, column in slots:
            x, y = self.origin(row, column)
            top.place(unit, x, y)
            letter = core.get((row, column))
            if letter:
                self._tap(top, letter, row, column)
                top.via4(x + size / 2, y + size / 2)
                plates.append((0, [self.nets[letter], self.bottom]))
            else:
                self._dummy(top, row, column, height, width)
                plates.append((1, [self.ground, self.ground]))
        self.devices = [Device("%d" % (index + 1), "cap_cmim", pins, dict(self.params), kind="cap")
                        for index, (_, pins) in enumerate(sorted(plates, key=lambda item: item[0]))]

        self._buses(top, core, letters, height, width)

        # guard ring, then the dummy ring's ties to its left and right sides
        guardring.enclose(self, layout, cell, top, "ptap1", self.ground)
        self._ties(top, height, width)
        return self

    def _tap(self, top, letter, row, column):
        # TopMetal1 tab at the plate's end, TopVia1 onto a Metal5 strap, Via4 onto the track
        x, y = self.origin(row, column)
        left, _, right, plate_top = self.plate
        tab = max(route.TOP_VIA_TM1_PAD, route.TM1_WIDTH)
        if letter == "A":
            x1, x2 = right - tab, right
        else:
            x1, x2 = left, left + tab
        via_x = (x1 + x2) / 2
        top.box("TopMetal1.drawing", x + x1, y + plate_top - tab, x + x2, y + self.tab_top)
        top.top_via1(x + via_x, y + self.via_y)

        track = self.track_x(letter, column)
        half = route.TOP_VIA_M5_PAD / 2
        ends = (via_x + x - half, track + route.PAD / 2) if letter == "A" \
            else (track - route.PAD / 2, via_x + x + half)
        top.box("Metal5.drawing", ends[0], y + self.strap_bottom, ends[1], y + self.strap_top)
        top.via4(track, y + self.via_y)

    def _dummy(self, top, row, column, height, width):
        # both plates on ground: the tab's TopVia1 lands on the unit's own plate
        x, y = self.origin(row, column)
        size = self.size
        middle = x + size / 2
        half = route.TM1_WIDTH / 2
        top.box("TopMetal1.drawing", middle - half, y + self.plate[3] - route.TM1_WIDTH,
                middle + half, y + self.tab_top)
        top.top_via1(middle, y + self.via_y)
        half = route.TOP_VIA_M5_PAD / 2
        top.box("Metal5.drawing", middle - half, y + size, middle + half, y + self.strap_top)

        # plates of the ring's sides join across the gaps and channels between them
        plate_bottom, plate_top = y - PLATE_MARGIN, y + size + PLATE_MARGIN
        side = column in (-1, width)
        if side and row < height:
            top.box("Metal5.drawing", x - PLATE_MARGIN, plate_top - PLATE_MARGIN,
                    x + size + PLATE_MARGIN, y + self.pitch_y)
        if row in (-1, height) and column < width:
            top.box("Metal5.drawing", x + size, plate_bottom, x + self.pitch_x, plate_top)

    def _buses(self, top, core, letters, height, width):
        # Metal4 tracks and straps run down under the bottom dummy row to Metal3
        # buses, each net's bus between two bottom plate buses of equal length
        size = self.size
        _, base = self.origin(-1, 0)
        order = [self.bottom]
        for letter in letters:
            order += [self.nets[letter], self.bottom]
        middle = base + size / 2
        levels = [round(middle + (len(order) - 1) / 2 * BUS_PITCH - index * BUS_PITCH, 3)
                  for index in range(len(order))]
        summit = (height - 1) * self.pitch_y + self.via_y + route.PAD / 2
        half = route.PAD / 2

        # bottom plate straps under every core column, and the bottom buses' ends
        left_end = self.origin(0, -1)[0] + size / 2
        right_end = self.origin(0, width)[0] + size / 2
        for column in range(width):
            x = self.origin(0, column)[0] + size / 2
            top.box("Metal4.drawing", x - half, levels[0] - half, x + half,
                    (height - 1) * self.pitch_y + size / 2 + half)
            top.via3(x, levels[0])
        for x in (left_end, right_end):
            top.box("Metal4.drawing", x - half, levels[-1] - half, x + half, levels[0] + half)
            for level, net in zip(levels, order):
                if net == self.bottom:
                    top.via3(x, level)
        for level, net in zip(levels, order):
            if net == self.bottom:
                top.box("Metal3.drawing", left_end - half, level - half, right_end + half,
                        level + half)
        top.label("Metal3", self.bottom, (left_end + right_end) / 2, levels[0])

        # every track runs down to the lowest signal bus, so that each crosses
        # the other net's bus once and all have one length
        lowest = levels[-2]
        for letter in letters:
            net = self.nets[letter]
            level = levels[order.index(net)]
            columns = sorted({column for (_, column), found in core.items() if found == letter})
            tracks = [self.track_x(letter, column) for column in columns]
            for x in tracks:
                top.box("Metal4.drawing", x - half, lowest - half, x + half, summit)
                top.via3(x, level)
            top.box("Metal3.drawing", min(tracks) - half, level - half, max(tracks) + half,
                    level + half)
            top.label("Metal3", net, (min(tracks) + max(tracks)) / 2, level)

    def _ties(self, top, height, width):
        # the dummy ring's Metal5 reaches the ring's left and right sides at every
        # core row, stacked down to the ring's Metal1
        x1, _, x2, _ = self.ring.centre
        left = self.origin(0, -1)[0] - PLATE_MARGIN
        right = self.origin(0, width)[0] + self.size + PLATE_MARGIN
        for row in range(height):
            y = self.origin(row, 0)[1] + self.size / 2
            for outer, inner in ((x1, left), (x2, right)):
                top.box("Metal5.drawing", outer, y - TIE_WIDTH / 2, inner,
                        y + TIE_WIDTH / 2)
                top.stack(outer, y, "Metal1", "Metal5")

