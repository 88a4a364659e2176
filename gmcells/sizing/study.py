# =============================================================================
# study.py : trim, corners and feasibility conditions of gmr_amp
# =============================================================================

import dataclasses
import itertools
import math

from gmcells.sizing import circuit, corners

TARGET = 4.0        # V/V

# -----------------------------------------------------------------------------
# Budgets of the feasibility conditions
# -----------------------------------------------------------------------------

FULL_SCALE  = 0.1       # V, differential
SQUARER_ON  = 0.20      # V, VOV0 at its coldest corner
ON_RATIO    = 1.6       # degenerated pair, shunt current as for VOV0 = 1.6 vd
LINEARITY   = 0.25      # %, best-fit deviation
SUPPLY      = 540e-6    # A, average over the clock cycle
DRIFT       = 3.0       # %, trimmed gain against 27 C and 1.2 V
OFFSET      = 7e-3      # V, 3 sigma
SETTLING    = 2.1e-9    # s, 5.5 RL CL plus turn-on
TURN_ON     = 0.3e-9    # s
LOAD        = 200e-15   # F
EXTRACTION  = 1.1       # RL and parasitics after extraction
LOW_SUPPLY  = 1.08      # V
COLD_END    = ("ff_rwcs", -20)      # VOV0 smallest
HOT_END     = ("ss_rbcs", 100)      # VOV0 largest


@dataclasses.dataclass
class Row:
    """One condition at its worst case, with the sense of its limit."""
    name:  str
    where: str
    value: float
    limit: float
    upper: bool         # True when the value must stay at or below the limit
    unit:  str = ""
    scale: float = 1.0  # printed value = value * scale

    def __post_init__(self):
        if not isinstance(self.value, (int, float)) or not math.isfinite(self.value):
            raise corners.SizingError("condition %s has no value: %r" % (self.name, self.value))

    @property
    def margin(self):
        """Relative margin, negative when the condition fails. A limit of
        zero (a saturation margin in V) is taken against the full-scale input."""
        difference = self.limit - self.value if self.upper else self.value - self.limit
        return difference / (abs(self.limit) or FULL_SCALE)

    @property
    def holds(self):
        return self.margin >= 0


def worst(entries, upper):
    """(where, value) with the largest value when the limit is an upper one,
    else the smallest. An empty list raises."""
    entries = list(entries)
    if not entries:
        raise corners.SizingError("no value to pick a worst case from")
    pick = max if upper else min
    return pick(entries, key=lambda entry: entry[1])


# -----------------------------------------------------------------------------
# Trim search
# -----------------------------------------------------------------------------

def trim_search(gain_of, target=TARGET):
    """Binary search of four steps on a gain that rises with the code, then
    the neighbour that lands closer to the target. gain_of(code) is called
    for each code the search visits."""
    code = 0
    for bit in (8, 4, 2, 1):
        if gain_of(code + bit) <= target:
            code += bit
    candidates = [code] + ([code + 1] if code < 15 else [])
    return min(candidates, key=lambda each: (abs(gain_of(each) - target), each))


# -----------------------------------------------------------------------------
# Runs at one corner
# -----------------------------------------------------------------------------

def trim_deck(sizes, corner, vcm):
    conditions = [circuit.Condition(27, 1.2, code, True, False) for code in range(16)]
    return circuit.deck(sizes, corner, conditions, vcm)


TRIM_STEP = (8, 9)      # codes whose follower currents are compared


def condition_deck(sizes, corner, vcm, code, temperatures, supplies):
    conditions = [circuit.Condition(temp, vdd, code, True, True)
                  for temp in temperatures for vdd in supplies]
    conditions += [circuit.Condition(27, 1.2, step, False, True)
                   for step in TRIM_STEP if step != code]
    return circuit.deck(sizes, corner, conditions, vcm)


def evaluate(sizes, vcm, corner_list, folder, temperatures=corners.TEMPERATURES,
             supplies=corners.SUPPLIES):
    """Trim at 27 C and 1.2 V, then every temperature and supply at the code,
    for each corner. Two ngspice runs a corner."""
    jobs = [("trim_%s" % corner.name, trim_deck(sizes, corner, vcm)) for corner in corner_list]
    outputs = corners.run_all(jobs, folder)
    codes = {}
    for corner in corner_list:
        keys = ["gain_" + circuit.Condition(27, 1.2, code).key for code in range(16)]
        figures = corners.read(outputs["trim_%s" % corner.name], keys)
        gains = [figures[key] for key in keys]
        codes[corner.name] = (trim_search(lambda code: gains[code]), gains)

    jobs = [("points_%s" % corner.name,
             condition_deck(sizes, corner, vcm, codes[corner.name][0], temperatures, supplies))
            for corner in corner_list]
    outputs = corners.run_all(jobs, folder)
    results = {}
    for corner in corner_list:
        code, gains = codes[corner.name]
        names = []
        for temp in temperatures:
            for vdd in supplies:
                key = circuit.Condition(temp, vdd, code).key
                names += ["%s_%s" % (name, key) for name in circuit.figures(sizes)]
        figures = corners.read(outputs["points_%s" % corner.name], names)
        results[corner.name] = Corner(corner.name, code, gains, figures)
    return results


@dataclasses.dataclass
class Corner:
    name:    str
    code:    int
    gains:   list
    figures: dict

    def at(self, name, temp, vdd, code=None):
        key = "%s_%s" % (name, circuit.Condition(temp, vdd, self.code if code is None
                                                 else code).key)
        value = self.figures.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise corners.SizingError("corner %s has no number for %s: %r"
                                      % (self.name, key, value))
        return value

    def drift(self, temp, vdd):
        return 100.0 * (self.at("gain", temp, vdd) / self.at("gain", 27, 1.2) - 1.0)

    def average_supply(self, temp, vdd):
        """Half a cycle amplifying at full scale, half with the drain switches
        open, so that only the bias, the followers and the trim legs run."""
        return 0.5 * (self.at("idd", temp, vdd) + self.at("gated", temp, vdd))

    def load(self, temp, vdd):
        """RL from the drop at rest."""
        return (vdd - self.at("outrest", temp, vdd)) / self.at("ia", temp, vdd)


# -----------------------------------------------------------------------------
# Feasibility conditions
# -----------------------------------------------------------------------------

def label(corner, temp, vdd):
    return "%s, %g C, %.2f V" % (corner, temp, vdd)


DEVICES = {"map":  "squarer device",
           "mon0": "output mirror",
           "msn":  "shunt device",
           "mfp":  "follower, rising side",
           "mfn":  "follower, falling side",
           "mln0": "follower source",
           "mcn0": "follower source cascode"}
SHUNT_ON = 1 - 1 / ON_RATIO     # lowest shunt current at full scale, of IB


def overdrive_end(results, end, supplies=corners.SUPPLIES):
    """(where, VOV0) at one end of the range over the supplies: the smallest
    at COLD_END, the largest at HOT_END."""
    name, temp = end
    if name not in results:
        raise corners.SizingError("no corner %s for VOV0 at %g C" % (name, temp))
    return worst(((label(name, temp, vdd), results[name].at("ov", temp, vdd))
                  for vdd in supplies), upper=end == HOT_END)


def squarer_on(results, supplies=corners.SUPPLIES):
    where, value = overdrive_end(results, COLD_END, supplies)
    return Row("squarer on, VOV0", where, value, SQUARER_ON, False, "mV", 1e3)


def switch_drop(results, temperatures=corners.TEMPERATURES, supplies=corners.SUPPLIES):
    """(where, drop) of the loaded side's drain switch at full scale, the
    largest over every corner, temperature and supply."""
    return worst(((label(name, temp, vdd), result.at("drop", temp, vdd))
                  for name, result in results.items() for temp in temperatures
                  for vdd in supplies), upper=True)


def conditions(results, sizes, offset_sigma, temperatures=corners.TEMPERATURES,
               supplies=corners.SUPPLIES):
    """Every condition at its worst corner, temperature and supply."""
    hot = max(temperatures)
    everywhere = [(name, result, temp, vdd) for name, result in results.items()
                  for temp in temperatures for vdd in supplies]
    rows = []

    # headroom: every device in saturation at full scale and the low supply
    for device in circuit.margins(sizes):
        where, value = worst(((label(name, temp, LOW_SUPPLY),
                               result.at("sat_" + device, temp, LOW_SUPPLY))
                              for name, result in results.items() for temp in temperatures),
                             upper=False)
        rows.append(Row("headroom, %s VDS - VDSsat" % DEVICES[device], where, value, 0.0, False,
                        "mV", 1e3))

    # the weaker device keeps conducting at full scale: the squarer's
    # overdrive, or the shunt current that RS leaves on the rising side
    if sizes.transconductor == circuit.SQUARER:
        rows.append(squarer_on(results, supplies))
    else:
        where, value = worst(((label(name, temp, vdd), result.at("weak", temp, vdd))
                              for name, result, temp, vdd in everywhere), upper=False)
        rows.append(Row("shunt on, current at full scale over IB", where, value, SHUNT_ON,
                        False))

    where, value = worst(((label(name, temp, vdd), result.at("dev", temp, vdd))
                          for name, result, temp, vdd in everywhere), upper=True)
    rows.append(Row("linearity", where, value, LINEARITY, True, "%"))

    where, value = worst(((label(name, temp, vdd), result.average_supply(temp, vdd))
                          for name, result, temp, vdd in everywhere), upper=True)
    rows.append(Row("supply current", where, value, SUPPLY, True, "uA", 1e6))

    drifts = [(label(name, temp, vdd), result.drift(temp, vdd))
              for name, result in results.items() for temp in temperatures for vdd in supplies]
    where, value = worst(drifts, upper=True)
    rows.append(Row("drift, highest", where, value, DRIFT, True, "%"))
    where, value = worst(drifts, upper=False)
    rows.append(Row("drift, lowest", where, value, -DRIFT, False, "%"))

    rows.append(Row("offset, 3 sigma", "tt, 27 C, 1.20 V", 3.0 * offset_sigma, OFFSET,
                    True, "mV", 1e3))

    where, value = worst(((label(name, hot, vdd), settling(result, hot, vdd))
                          for name, result in results.items() for vdd in supplies),
                         upper=True)
    rows.append(Row("settling, 5.5 RL CL + turn-on", where, value, SETTLING, True, "ns", 1e9))
    return rows


def settling(result, temp, vdd):
    parasitic = result.at("cout", temp, vdd)
    load = EXTRACTION * result.load(temp, vdd)
    return 5.5 * load * (LOAD + EXTRACTION * parasitic) + TURN_ON


def smallest_margin(rows):
    rows = list(rows)
    if not rows:
        raise corners.SizingError("no condition to take a margin from")
    return min(rows, key=lambda row: row.margin)


def shortfall(rows):
    """How far the failing rows miss, the sum of their relative margins
    taken positive. Zero when every row holds."""
    return -sum(row.margin for row in rows if not row.holds)


def offset_sigma(pairs):
    """Input-referred sigma of the offset from (name, sigma) pairs, in V."""
    pairs = list(pairs)
    if not pairs:
        raise corners.SizingError("no matched pair in the offset sum")
    return math.sqrt(sum(sigma ** 2 for _, sigma in pairs))


# -----------------------------------------------------------------------------
# Calibration and search
# -----------------------------------------------------------------------------

ROUNDS   = 6            # calibration runs per candidate
CENTRED  = 3            # rounds that move VCM
GRID     = {"squarer_l":   (0.5, 1.0),
            "core_l":      (0.5, 1.0),
            "ratio":       (4, 8),
            "load_series": (2,),
            "overdrive":   (0.2, 0.22),
            "shunt":       (0.5, 1.0),
            "cascode":     (0, 8),
            "shift":       (0, 4, 8),
            "switch":      (20.0,)}
REDUCED  = {"squarer_l":   (1.0,),
            "core_l":      (1.0,),
            "ratio":       (4,),
            "load_series": (2,),
            "overdrive":   (0.2,),
            "shunt":       (1.0,),
            "cascode":     (8,),
            "shift":       (4,),
            "switch":      (20.0,)}

# earlier grid values left out, reasons in the report
LEFT_OUT = {"squarer_l": (0.13, 0.3),
            "core_l":    (0.13,)}

# fallback 6: followers across RS with an output mirror
DEGENERATED = {"transconductor": (circuit.DEGENERATED,),
               "squarer_l":      (0.5, 1.0),
               "follower_w":     (25.0, 50.0),
               "shunt_w":        (5.0, 10.0),
               "shunt_l":        (0.13, 0.5),
               "degeneration":   (4, 8),
               "shift":          (8,),
               "range":          (1.7,),
               "core_l":         (0.5,),
               "ratio":          (4,),
               "load_series":    (2,),
               "cascode":        (8,),
               "switch":         (20.0,)}
REDUCED_DEGENERATED = dict(DEGENERATED, squarer_l=(1.0,), follower_w=(50.0,), shunt_w=(10.0,),
                           shunt_l=(0.5,), degeneration=(4,))
VCM      = 0.8          # V, first guess of the input common mode
MIN_W    = 0.15         # um


def calibrate(sizes, target, folder, vcm=VCM):
    """Sets the widths for a gain of 4 at code 8 at tt, 27 C and 1.2 V and
    for the bias target, and centres VCM in the window that the saturation
    margins leave at tt, 27 C and 1.08 V. A fixed count of rounds.

    With the squarer the target is VOV0 at ff_rwcs, -20 C and 1.2 V, where
    it is smallest. With the degenerated pair it is the ratio of IB to the
    RS current at full scale, at tt, 27 C and 1.2 V."""
    typical = corners.corner("tt")
    squarer = sizes.transconductor == circuit.SQUARER
    output = circuit.OUTPUT[sizes.transconductor]
    rest = circuit.Condition(27, 1.2, circuit.NOMINAL_CODE, True, True)
    low = circuit.Condition(27, LOW_SUPPLY, circuit.NOMINAL_CODE, False, True)
    cold = circuit.Condition(COLD_END[1], 1.2, circuit.NOMINAL_CODE, False, True)
    for round_number in range(ROUNDS):
        name = "calibrate_%d" % round_number
        jobs = [(name, circuit.deck(sizes, typical, [rest, low], vcm))]
        if squarer:
            jobs.append((name + "_cold", circuit.deck(sizes, corners.corner(COLD_END[0]),
                                                      [cold], vcm)))
        outputs = corners.run_all(jobs, folder)
        wanted = ["gain_" + rest.key, "weak_" + rest.key]
        wanted += ["sat_%s_%s" % (device, low.key) for device in circuit.margins(sizes)]
        figures = corners.read(outputs[name], wanted)
        if squarer:
            measured = corners.read(outputs[name + "_cold"], ["ov_" + cold.key])["ov_" + cold.key]
        else:
            measured = 1 / (1 - figures["weak_" + rest.key])
        sizes = rescale(sizes, figures["gain_" + rest.key], measured, target)

        rising = [figures["sat_%s_%s" % (device, low.key)] for device in ("mfp", "mfn")]
        if squarer:
            rising.append(figures["sat_%s_%s" % (output, low.key)])
        if round_number < CENTRED:
            vcm = round(vcm + 0.5 * (min(rising) - figures["sat_msn_" + low.key]), 3)
    return sizes, vcm


def rescale(sizes, gain, measured, target):
    """Widths after one calibration round, from the gain and the bias figure
    that the round measured.

    With the squarer the gain goes as the square root of W(MA) over W(M1)
    and VOV0 as one over the root of their product, so both widths move
    together. With the degenerated pair the gain goes with the output
    mirror's width, and the bias figure with the core's."""
    if not gain > 0 or not measured > 0:
        raise corners.SizingError("calibration found gain %g and bias figure %g"
                                  % (gain, measured))

    # steps held within a factor of 2, so that one bad round cannot run away
    gain_step = min(2.0, max(0.5, TARGET / gain))
    bias_step = min(2.0, max(0.5, measured / target))
    if sizes.transconductor == circuit.SQUARER:
        width = sizes.squarer_w * gain_step * bias_step
        return dataclasses.replace(
            sizes, squarer_w=round(width, 2),
            shunt_w=round(sizes.shunt_w / sizes.squarer_w * width, 2),
            core_w=round(max(MIN_W, sizes.core_w * bias_step / gain_step), 3))
    return dataclasses.replace(
        sizes, output_w=round(sizes.output_w * gain_step, 3),
        core_w=round(max(MIN_W, sizes.core_w * bias_step), 3))


@dataclasses.dataclass
class Candidate:
    choice:  dict
    sizes:   circuit.Sizes
    vcm:     float
    results: dict
    rows:    list

    @property
    def margin(self):
        return smallest_margin(self.rows).margin

    @property
    def failing(self):
        return [row for row in self.rows if not row.holds]

    @property
    def shortfall(self):
        return shortfall(self.rows)

    @property
    def rank(self):
        """Fewest failing conditions first, then the smallest shortfall, then
        the largest smallest margin."""
        return len(self.failing), self.shortfall, -self.margin


def candidates(grid):
    keys = list(grid)
    for values in itertools.product(*(grid[key] for key in keys)):
        yield dict(zip(keys, values))


def sizes_of(choice):
    """Starting sizes of one choice of the search."""
    common = dict(squarer_l=choice["squarer_l"], core_l=choice["core_l"], ratio=choice["ratio"],
                  load_series=choice["load_series"], cascode=choice["cascode"],
                  shift=choice["shift"], switch_w=choice["switch"])
    if choice.get("transconductor", circuit.SQUARER) == circuit.SQUARER:
        return circuit.Sizes(shunt_w=10.0 * choice["shunt"], **common)
    units = circuit.trim_units(circuit.NOMINAL_CODE)
    ratio = TARGET * choice["degeneration"] / (2 * choice["load_series"])
    return circuit.Sizes(transconductor=circuit.DEGENERATED, follower_w=choice["follower_w"],
                         shunt_w=choice["shunt_w"], shunt_l=choice["shunt_l"],
                         output_w=round(ratio * choice["shunt_w"] / units, 3),
                         degeneration=choice["degeneration"], **common)


def assess(choice, folder, corner_list, sigma_of, temperatures=corners.TEMPERATURES):
    """Calibrates one choice and evaluates every condition at every corner."""
    sizes = sizes_of(choice)
    target = choice["overdrive"] if sizes.transconductor == circuit.SQUARER else choice["range"]
    sizes, vcm = calibrate(sizes, target, folder)
    results = evaluate(sizes, vcm, corner_list, folder, temperatures)
    rows = conditions(results, sizes, sigma_of(sizes, results), temperatures)
    return Candidate(choice, sizes, vcm, results, rows)


def best(found):
    """The candidate that fails the fewest conditions, and of those the one
    that misses them by the least."""
    found = list(found)
    if not found:
        raise corners.SizingError("no candidate to choose from")
    return min(found, key=lambda candidate: candidate.rank)


# -----------------------------------------------------------------------------
# Offset
# -----------------------------------------------------------------------------

def pelgrom(sizes, result, coefficients):
    """Input-referred sigma of each matched pair at tt, 27 C and 1.2 V, in V.

    Coefficients are those of a pair difference: mV um for MOS and % um for
    rppd. The bias core feeds both sides, so it adds no offset. With the
    squarer the shunt devices only move the follower drains. With the
    degenerated pair the output mirror's error is referred through the drop
    on RL, as the loads are."""
    nmos, pmos, rppd = (coefficients[kind] for kind in ("nmos", "pmos", "rppd"))
    overdrive = result.at("ov", 27, 1.2)
    units = circuit.trim_units(circuit.NOMINAL_CODE)
    current = result.at("gml", 27, 1.2) * pmos * 1e-3 / math.sqrt(
        units * sizes.mirror_w * sizes.mirror_l)
    area = sizes.load_series * sizes.load_shunt * circuit.UNIT_W * circuit.UNIT_L
    drop = 1.2 - result.at("outrest", 27, 1.2)
    pairs = [
        ("follower pair", nmos * 1e-3 / math.sqrt(sizes.follower * sizes.squarer_l)),
        ("follower sources", current * overdrive / 2),
        ("loads", rppd / 100 / math.sqrt(area) * drop / TARGET),
    ]
    if sizes.transconductor == circuit.SQUARER:
        pairs.insert(0, ("squarer pair",
                         nmos * 1e-3 / math.sqrt(sizes.squarer_w * sizes.squarer_l)))
    else:
        mirror = nmos * 1e-3 / math.sqrt(sizes.shunt_w * sizes.shunt_l) * result.at(
            "gms", 27, 1.2)
        pairs.append(("output mirror", mirror * drop / TARGET))
    return pairs
