# =============================================================================
# circuit.py : study netlist of bias core and squarer
# =============================================================================

import dataclasses

UNIT_W = 2.0        # um, rppd unit shared by RL and RB
UNIT_L = 4.0        # um
BASE   = 32         # trim base leg, units
LEGS   = (1, 2, 4, 8)
NOMINAL_CODE = 8
SINK   = 2          # level-shift sink, in core diodes
SWITCH_L  = 0.13    # um, drain switch
BOOTSTRAP = 0.9     # switch gate over its source, of VDD


SQUARER     = "squarer"         # the plan's squarer of two followers
DEGENERATED = "degenerated"     # fallback 6, followers across RS


@dataclasses.dataclass(frozen=True)
class Sizes:
    """Free choices of the study, lengths and widths in um. The squarer's
    length is also the follower's."""
    transconductor: str   = SQUARER
    squarer_l:      float = 0.13
    squarer_w:      float = 10.0
    follower_w:     float = 0.0          # 0 gives a quarter of the squarer's width
    shunt_w:        float = 20.0
    shunt_l:        float = 0.13
    output_w:       float = 1.0          # output mirror unit, degenerated pair only
    degeneration:   int   = 0            # RS, rppd units in series
    load_series:    int   = 2            # RL, rppd units in series
    load_shunt:     int   = 1            #     and in parallel
    core_l:         float = 0.13
    core_w:         float = 0.6          # M1; M2 is K of these
    ratio:          int   = 4            # K
    bias_series:    int   = 12           # RB, rppd units in series
    mirror_l:       float = 1.0          # PMOS mirror and trim legs
    mirror_w:       float = 2.0          # one unit
    core_units:     int   = 10           # PMOS units in each core branch
    cascode:        int   = 0            # self-cascode of core and sink, top width ratio
    shift:          int   = 0            # level shift, rppd units in series, 0 for none
    switch_w:       float = 20.0         # drain switch, L 0.13
    leg_cascode_l:  float = 0.5          # PMOS cascode of each leg, a mirror unit wide
    # The PC diode is one unit at half the mirror's length, because at four
    # times that length PC falls so far that the leg cascodes sit in triode.
    bias_diode_l:   float = 0.5          # PMOS diode that sets PC, one unit wide

    @property
    def follower(self):
        return self.follower_w or self.squarer_w / 4


def trim_units(code):
    """PMOS units of one follower leg at a trim code."""
    if not 0 <= code <= 15:
        raise ValueError("trim code %r is outside 0 to 15" % code)
    return BASE + sum(weight for bit, weight in enumerate(LEGS) if code >> bit & 1)


# -----------------------------------------------------------------------------
# Netlist pieces
# -----------------------------------------------------------------------------

def nmos(name, drain, gate, source, width, length, count=1, top=0):
    """One device, or with top > 0 a self-cascode whose upper device is top
    times wider and carries the name, its source on node <name>_m."""
    if top:
        return "\n".join([nmos(name + "_s", name + "_m", gate, source, width, length, count),
                          nmos(name, drain, gate, name + "_m", width * top, length, count)])
    fingers = max(1, int(round(width / 5.0)))
    return "x%s %s %s %s 0 sg13_lv_nmos w=%.3fu l=%.3fu ng=%d m=%d" % (
        name, drain, gate, source, width, length, fingers, count)


def pmos(name, drain, gate, source, width, length, count=1, bulk="vdd", top=0):
    if top:
        return "\n".join([pmos(name + "_s", name + "_m", gate, source, width, length, count),
                          pmos(name, drain, gate, name + "_m", width * top, length, count)])
    fingers = max(1, int(round(width / 5.0)))
    return "x%s %s %s %s %s sg13_lv_pmos w=%.3fu l=%.3fu ng=%d m=%d" % (
        name, drain, gate, source, bulk, width, length, fingers, count)


def resistor(name, first, last, series, shunt=1):
    lines, node = [], first
    for index in range(series):
        following = last if index == series - 1 else "%s_%d" % (name, index)
        lines.append("x%s_%d %s %s 0 rppd w=%gu l=%gu m=%d" % (
            name, index, node, following, UNIT_W, UNIT_L, shunt))
        node = following
    return lines


def core(sizes):
    """Beta multiplier with rppd RB, PMOS mirror and start-up. M1 is the
    diode, M2 is K times wider with RB in its source, and the PMOS diode sits
    over M2."""
    s = sizes
    top = s.cascode
    lines = [
        nmos("m1", "n1", "n1", "0", s.core_w, s.core_l, top=top),
        nmos("m2", "pb", "n1", "rb", s.core_w, s.core_l, s.ratio, top=top),
        pmos("mp1", "n1", "pb", "vdd", s.mirror_w, s.mirror_l, s.core_units, top=top),
        pmos("mp2", "pb", "pb", "vdd", s.mirror_w, s.mirror_l, s.core_units, top=top),
    ]
    lines += resistor("rb", "rb", "0", s.bias_series)

    # cascode bias PC, a PMOS diode on a copy of the core's diode
    lines += [
        pmos("mpc", "pc", "pc", "vdd", s.mirror_w, s.bias_diode_l),
        nmos("mnc", "pc", "n1", "0", s.core_w, s.core_l, top=top),
    ]

    # start-up: a weak PMOS lifts SU, which pulls PB down until the diode M1
    # conducts and takes SU down again
    lines += [
        pmos("ms1", "su", "0", "vdd", 0.15, 4.0),
        nmos("ms2", "pb", "su", "0", 1.0, 0.13),
        nmos("ms3", "su", "n1", "0", 1.0, 0.13),
    ]
    return lines


def leg(side, sizes):
    """PMOS source of one follower and its trim legs, each over a cascode
    on PC. With the degenerated pair the trim moves to the output mirror, and
    the follower source is one leg at the nominal code."""
    s, lines = sizes, []
    switch_w = s.mirror_w * 2
    weights = (BASE,) + LEGS if s.transconductor == SQUARER else (trim_units(NOMINAL_CODE),)
    for index, weight in enumerate(weights):
        name = "%s%d" % (side, index)
        drain = "f" + side if index == 0 else "c" + name
        # no self-cascode here: with the cascode on PC it would stack three
        # devices under VDD and put the legs in triode at 1.08 V
        lines.append(pmos("ml" + name, "l" + name, "pb", "vdd", s.mirror_w, s.mirror_l, weight))
        lines.append(pmos("mc" + name, drain, "pc", "l" + name, s.mirror_w, s.leg_cascode_l,
                          weight))
        if index:
            # trim switch, gate driven from a source referred to VDD
            lines.append(pmos("mt" + name, "f" + side, "g%d" % (index - 1), drain,
                              switch_w, 0.13, weight))
    return lines


def drain_switch(side, sizes):
    """Switch from the load to the squarer's drain, closed while v(clk) is 1."""
    # gate held 0.9 VDD over the source, in place of a cap_cmim precharged to VDD
    return [nmos("md" + side, "out" + side, "bs" + side, "d" + side, sizes.switch_w, SWITCH_L),
            "bbs%s bs%s 0 v = v(clk) * (v(d%s) + %g * v(vdd))" % (side, side, side, BOOTSTRAP)]


def half(side, other, sizes):
    """Follower, shunt device, squarer device or output mirror, and load of
    one side. The load hangs from VDD through a 0 V source that reads its
    current."""
    s = sizes
    lines = leg(side, s)
    gate = "f" + side
    if s.shift:
        # the shunt gate sits a resistor drop below the follower's drain, so
        # that the follower keeps its saturation voltage when X rises (design
        # review S2); a full VGS of shift would starve the PMOS leg at 1.08 V.
        # The sink copies the core's diode, and the leg carries it too
        gate = "g" + side
        lines += resistor("rh" + side, "f" + side, gate, s.shift)
        lines.append(nmos("mk" + side, gate, "n1", "0", s.core_w, s.core_l, SINK,
                          top=s.cascode))
    lines += [
        nmos("mf" + side, "f" + side, "in" + side, "x" + side, s.follower, s.squarer_l),
        nmos("ms" + side, "x" + side, gate, "0", s.shunt_w, s.shunt_l),
    ]
    if s.transconductor == SQUARER:
        lines.append(nmos("ma" + side, "d" + other, "in" + side, "x" + other,
                          s.squarer_w, s.squarer_l))
    else:
        # output mirror of the shunt device, trimmed in binary legs. A
        # positive input lowers the current of MS on the P side, so each
        # mirror drives its own side's output
        for index, weight in enumerate((BASE,) + LEGS):
            name = "mo%s%d" % (side, index)
            if index == 0:
                lines.append(nmos(name, "d" + side, gate, "0", s.output_w,
                                  s.shunt_l, weight))
            else:
                lines.append(nmos(name, name + "_d", gate, "0", s.output_w,
                                  s.shunt_l, weight))
                lines.append(nmos("mr%s%d" % (side, index), "d" + side, "h%d" % (index - 1),
                                  name + "_d", s.output_w * 2, 0.13, weight))
    lines += drain_switch(side, s)
    lines.append("vl%s vdd rt%s 0" % (side, side))
    lines += resistor("rl" + side, "rt" + side, "out" + side, s.load_series, s.load_shunt)
    return lines


def netlist(sizes):
    """Bias core and both halves, with inputs INP, INN and outputs OUTP, OUTN.

    MA's gate is on INP and its source on XN, so its drain DN reaches OUTN
    through the switch MDN, and a positive input lowers OUTN. CLK at 1 closes
    both drain switches and at 0 opens them."""
    lines = core(sizes) + half("p", "n", sizes) + half("n", "p", sizes)
    if sizes.transconductor == DEGENERATED:
        lines += resistor("rs", "xp", "xn", sizes.degeneration)
    lines += ["vg%d g%d vdd 0" % (index, index) for index in range(len(LEGS))]
    lines += ["vh%d h%d 0 0" % (index, index) for index in range(len(LEGS))]
    lines.append("vclk clk 0 1")
    return lines


# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------

STEP     = 0.01     # V, differential input step
SPAN     = 0.1      # V, full scale
MARGINS  = {        # device: high and low terminal at vd = +full scale
    "map":  ("dn", "xn"),       # squarer device, loaded side, behind its switch
    "mon0": ("dn", "0"),        # output mirror, loaded side
    "msn":  ("xn", "0"),        # shunt device, low side
    "mfp":  ("fp", "xp"),       # follower, rising side
    "mfn":  ("fn", "xn"),       # follower, falling side
    "mln0": ("vdd", "ln0"),     # follower source, falling side, source to drain
    "mcn0": ("ln0", "fn"),      # its cascode
}
OUTPUT   = {SQUARER: "map", DEGENERATED: "mon0"}
SWITCH   = ("mdn", "outn", "dn")    # drain switch of the loaded side, drain and source


def margins(sizes):
    other = OUTPUT[DEGENERATED if sizes.transconductor == SQUARER else SQUARER]
    return [name for name in MARGINS if name != other]


def terminals(name, sizes):
    """Terminals of a margin."""
    return MARGINS[name]


@dataclasses.dataclass(frozen=True)
class Condition:
    temp:  float
    vdd:   float
    code:  int  = NOMINAL_CODE
    sweep: bool = True      # gain and linearity from a DC sweep
    point: bool = False     # operating points at full scale and at rest

    @property
    def key(self):
        return "t%s_v%s_c%d" % (("m%g" % -self.temp) if self.temp < 0 else "%g" % self.temp,
                                ("%.2f" % self.vdd).replace(".", ""), self.code)


FIGURES = ("gain", "dev", "ib", "ia", "gm", "ov", "icore", "x", "idd0", "outrest", "cout", "gml",
           "gms",
           "idd", "xhigh", "xlow", "outlow", "weak", "drop", "gated")


def figures(sizes):
    return FIGURES + tuple("sat_" + name for name in margins(sizes))


AREA_CAPACITANCE = 0.09e-15     # F/um2, rppd body to substrate, from the model card


def load_capacitance(sizes):
    """Half the body capacitance of one load resistor, in F."""
    units = sizes.load_series * sizes.load_shunt
    return 0.5 * units * UNIT_W * UNIT_L * AREA_CAPACITANCE


def device(name):
    """Operating-point vector prefix of a device. The follower sources (ml)
    and their cascodes (mc) are the only PMOS devices that the testbench
    reads."""
    kind = "pmos" if name.startswith(("ml", "mc")) else "nmos"
    return "@n.x%s.nsg13_lv_%s" % (name, kind)


def control(condition, sizes):
    c, key, lines = condition, condition.key, []
    leg_device = "mlp0"
    lines += ["option temp=%g" % c.temp, "alter vvdd dc=%g" % c.vdd]
    for bit in range(len(LEGS)):
        on = c.code >> bit & 1
        lines.append("alter vg%d dc=%g" % (bit, -c.vdd if on else 0.0))
        lines.append("alter vh%d dc=%g" % (bit, c.vdd if on else 0.0))
    if c.sweep:
        lines += [
            "dc vd %g %g %g" % (-SPAN, SPAN, STEP),
            "let out = v(outp) - v(outn)",
            "let inp = v(d)",
            "let slope = mean((inp - mean(inp)) * (out - mean(out))) / mean((inp - mean(inp)) ^ 2)",
            "let fit = mean(out) + slope * (inp - mean(inp))",
            "let gain_%s = slope" % key,
            "let dev_%s = 100 * vecmax(abs(out - fit)) / (vecmax(out) - vecmin(out))" % key,
            "print gain_%s dev_%s" % (key, key),
        ]
    if c.point:
        # gm and overdrive of the squarer device, or of the follower when
        # the followers drive RS
        active = "map" if sizes.transconductor == SQUARER else "mfp"
        switch, drain, source = SWITCH
        lines += ["alter vd dc=0", "op",
                  "let ib_%s = %s[ids]" % (key, device("mfp")),
                  "let ia_%s = i(vln)" % key,
                  "let gm_%s = %s[gm]" % (key, device(active)),
                  "let ov_%s = 2 * %s[ids] / gm_%s" % (key, device(active), key),
                  "let icore_%s = %s[ids]" % (key, device("m1")),
                  "let x_%s = v(xp)" % key,
                  "let idd0_%s = -i(vvdd)" % key,
                  "let outrest_%s = v(outn)" % key,
                  "let cout_%s = %s[cjd] + abs(%s[cdd]) + %g" % (
                      key, device(switch), device(switch), load_capacitance(sizes)),
                  "let gml_%s = abs(%s[gm] / %s[ids])" % (key, device(leg_device), device(leg_device)),
                  "let gms_%s = abs(%s[gm] / %s[ids])" % (key, device("msp"), device("msp")),
                  "print ib_%s ia_%s gm_%s ov_%s icore_%s x_%s idd0_%s outrest_%s cout_%s gml_%s"
                  " gms_%s" % ((key,) * 11),
                  "alter vd dc=%g" % SPAN, "op",
                  "let idd_%s = -i(vvdd)" % key,
                  "let xhigh_%s = v(xp)" % key,
                  "let xlow_%s = v(xn)" % key,
                  "let outlow_%s = v(outn)" % key,
                  "let weak_%s = %s[ids] / %s[ids]" % (key, device("msp"), device("mfp")),
                  "let drop_%s = v(%s) - v(%s)" % (key, drain, source)]
        names = ["idd", "xhigh", "xlow", "outlow", "weak", "drop"]
        for name in margins(sizes):
            voltage = "v(%s) - v(%s)" % terminals(name, sizes)
            voltage = voltage.replace("v(0)", "0")
            lines.append("let sat_%s_%s = %s - %s[vdss]" % (name, key, voltage, device(name)))
            names.append("sat_" + name)
        lines.append("print " + " ".join("%s_%s" % (name, key) for name in names))

        # drain switches open: bias, followers and trim legs alone
        lines += ["alter vd dc=0", "alter vclk dc=0", "op",
                  "let gated_%s = -i(vvdd)" % key,
                  "print gated_%s" % key,
                  "alter vclk dc=1"]
    return lines


def deck(sizes, corner, conditions, vcm, title="* gmr_amp sizing study"):
    """One ngspice run of the study circuit at one corner over conditions."""
    lines = [title, corner.header().rstrip()]
    lines += netlist(sizes)
    lines += [
        "vvdd vdd 0 1.2",
        "vcm cm 0 %g" % vcm,
        "vd d 0 0",
        "ep inp cm d 0 0.5",
        "en inn cm d 0 -0.5",
        ".control",
    ]
    for condition in conditions:
        lines += control(condition, sizes)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
