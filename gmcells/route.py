# =============================================================================
# route.py : shapes, vias and labels on the kit's layers
# =============================================================================

from gmcells import kit

# wiring sizes in um, from the kit's rules
CONT                  = kit.rule("Cnt_a")
CONT_POLY_ENCLOSURE   = kit.rule("Cnt_d")
VIA                   = kit.rule("V1_a")
VIA2                  = kit.rule("Vn_a")
VIA_ENCLOSURE         = kit.rule("V1_c1")
M1_SPACE              = kit.rule("M1_b")
MN_SPACE              = kit.rule("Mn_b")
MN_WIDE_SPACE         = kit.rule("Mn_e")
TOP_VIA               = kit.rule("TV1_a")
TOP_VIA_M5_ENCLOSURE  = kit.rule("TV1_c")
TOP_VIA_TM1_ENCLOSURE = kit.rule("TV1_d")
TM1_WIDTH             = kit.rule("TM1_a")
TM1_SPACE             = kit.rule("TM1_b")
PAD                   = round(VIA + 2 * VIA_ENCLOSURE, 3)
CONT_PAD              = round(CONT + 2 * VIA_ENCLOSURE, 3)
TRACK                 = round(PAD + 0.01, 3)
TOP_VIA_M5_PAD        = round(TOP_VIA + 2 * TOP_VIA_M5_ENCLOSURE, 3)
TOP_VIA_TM1_PAD       = round(TOP_VIA + 2 * TOP_VIA_TM1_ENCLOSURE, 3)

# a lone pad on Metal2 to Metal5 must hold the least area of Mn.d
STACK_PAD = (int(kit.rule("Mn_d") ** 0.5 * 100 - 1e-6) + 1) / 100

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS   = {"Metal1": ("Via1", VIA), "Metal2": ("Via2", VIA2), "Metal3": ("Via3", VIA2),
          "Metal4": ("Via4", VIA2)}


def dbu(value_um):
    return int(round(value_um * 1000))


class Drawer:
    """Draws into one cell in um, through an optional transformation."""

    def __init__(self, layout, cell, trans=None):
        import klayout.db as db

        self.db = db
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.Trans()
        self._index = {}

    def index(self, name):
        if name not in self._index:
            layer, datatype = kit.layer(name)
            self._index[name] = self.layout.layer(layer, datatype)
        return self._index[name]

    def moved(self, trans):
        other = Drawer(self.layout, self.cell, self.trans * trans)
        other._index = self._index
        return other

    def box(self, name, x1, y1, x2, y2):
        db = self.db
        shape = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)),
                       dbu(max(x1, x2)), dbu(max(y1, y2)))
        self.cell.shapes(self.index(name)).insert(shape.transformed(self.trans))

    def square(self, name, x, y, size):
        half = size / 2
        self.box(name, x - half, y - half, x + half, y + half)

    def place(self, child, x, y, mirror=False):
        db = self.db
        local = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, dbu(x), dbu(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), self.trans * local))

    # -------------------------------------------------------------------------
    # Vias
    # -------------------------------------------------------------------------

    def via(self, lower, x, y, pad=PAD):
        """One cut from a metal to the next above, with square pads on both."""
        cut, size = CUTS[lower]
        self.square(cut + ".drawing", x, y, size)
        self.square(lower + ".drawing", x, y, pad)
        self.square(METALS[METALS.index(lower) + 1] + ".drawing", x, y, pad)

    def via1(self, x, y):
        self.via("Metal1", x, y)

    def via2(self, x, y):
        self.via("Metal2", x, y)

    def via3(self, x, y):
        self.via("Metal3", x, y)

    def via4(self, x, y):
        self.via("Metal4", x, y)

    def top_via1(self, x, y):
        # the TopMetal1 pad is the enclosure only, below TM1.a, so the caller widens it
        self.square("TopVia1.drawing", x, y, TOP_VIA)
        self.square("Metal5.drawing", x, y, TOP_VIA_M5_PAD)
        self.square("TopMetal1.drawing", x, y, TOP_VIA_TM1_PAD)

    def stack(self, x, y, low, high):
        """Vias from one metal up to another at one point, with pads of legal area."""
        first, last = METALS.index(low), METALS.index(high)
        if last <= first:
            raise ValueError("stack from %s up to %s" % (low, high))
        for metal in METALS[first:last]:
            self.via(metal, x, y, STACK_PAD)

    def poly_contact(self, x, y, poly_width):
        pad = CONT + 2 * CONT_POLY_ENCLOSURE
        half = max(pad, poly_width) / 2
        self.box("GatPoly.drawing", x - half, y - pad / 2, x + half, y + pad / 2)
        self.square("Cont.drawing", x, y, CONT)
        self.square("Metal1.drawing", x, y, CONT_PAD)

    # -------------------------------------------------------------------------
    # Ports
    # -------------------------------------------------------------------------

    def text(self, name, text, x, y):
        db = self.db
        where = self.trans * db.Trans(dbu(x), dbu(y))
        self.cell.shapes(self.index(name)).insert(db.Text(text, where))

    def label(self, metal, text, x, y, size=None):
        self.square(metal + ".pin", x, y, size or PAD)
        self.text(metal + ".text", text, x, y)
