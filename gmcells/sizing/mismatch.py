# =============================================================================
# mismatch.py : Pelgrom coefficients from the kit's mismatch models
# =============================================================================
"""Pelgrom coefficients measured on seeded Monte Carlo pairs.

Every coefficient is that of a pair difference, A = sigma(X1 - X2) * sqrt(W L)
with the drawn W and L of one device. X is the gate-source voltage of a
diode-connected MOS device on a fixed current (source-gate for pmos), or the
resistance of an rppd unit relative to the pair's mean. The kit's card gives
delvto_mm per device (3.9 mV um nmos, 2.2 mV um pmos), so the pair figure is
sqrt(2) times that, plus the small factuo, dw and dl terms.

With 200 seeds at COEFFICIENT_SIZES the coefficients come out at 5.41 mV um
(nmos), 3.22 mV um (pmos) and 2.62 % um (rppd), each with a statistical
uncertainty of 5 %. A hand calculation from the cards at the same bias gives
5.54 mV um, 3.16 mV um and 2.46 % um.

The kit draws the rppd factors nsmm_rsh, nsmm_w and nsmm_l with gauss(1, 1, 1),
which has a mean of one, so every unit in the mismatch section sits about
0.5 % above its typical value at 1 um by 4 um. The shift cancels in a pair.
"""

import dataclasses
import math
import pathlib

from gmcells.sizing import corners
from gmcells.sizing.corners import SizingError

KINDS       = ("nmos", "pmos", "rppd")
TEMPERATURE = 27            # C
SUPPLY      = 1.2           # V, pmos sources
RPPD_BIAS   = 0.1           # V across each rppd unit
SEEDS       = tuple(range(1, 201))


@dataclasses.dataclass(frozen=True)
class Size:
    width:   float          # um
    length:  float          # um
    current: float = 0.0    # A, MOS only


# moderate inversion, gm/ID near 17 /V (nmos) and 15 /V (pmos)
COEFFICIENT_SIZES = {"nmos": Size(4.0, 1.0, 5e-6),
                     "pmos": Size(4.0, 1.0, 2e-6),
                     "rppd": Size(1.0, 4.0)}


@dataclasses.dataclass(frozen=True)
class Coefficient:
    kind:        str
    value:       float      # mV um (MOS) or % um (rppd)
    uncertainty: float      # one sigma of the estimate, same unit
    count:       int
    sigma:       float      # of the pair difference, V or fraction
    width:       float      # um
    length:      float      # um

    @property
    def unit(self):
        return "% um" if self.kind == "rppd" else "mV um"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def preamble(title, seed):
    # The draws are made while the netlist is read, so the seed goes in as an
    # option of the deck. A rndseed set in the .control block comes too late.
    check_seeds([seed])
    return [title, ".options seed=%d" % seed, ".temp %g" % TEMPERATURE,
            corners.corner("tt").header(mismatch=True)]


def pair_deck(kind, width, length, seed, current):
    """Two diode-connected devices on equal currents. Prints dv, and gm and
    ids of the first device."""
    if kind not in ("nmos", "pmos"):
        raise SizingError("no MOS pair of kind %r" % kind)
    if current <= 0:
        raise SizingError("pair current must be positive, not %g" % current)
    device = "w=%gu l=%gu ng=1" % (width, length)
    instance = "@n.xm1.nsg13_lv_%s" % kind
    if kind == "nmos":
        pair = ["ib1 0 g1 %g" % current,
                "ib2 0 g2 %g" % current,
                "xm1 g1 g1 0 0 sg13_lv_nmos %s" % device,
                "xm2 g2 g2 0 0 sg13_lv_nmos %s" % device]
        difference = "v(g1) - v(g2)"
    else:
        pair = ["vdd s 0 %g" % SUPPLY,
                "ib1 g1 0 %g" % current,
                "ib2 g2 0 %g" % current,
                "xm1 g1 g1 s s sg13_lv_pmos %s" % device,
                "xm2 g2 g2 s s sg13_lv_pmos %s" % device]
        difference = "v(g2) - v(g1)"
    title = "* %s mismatch pair, seed %d" % (kind, seed)
    return "\n".join(preamble(title, seed) + pair + [
        ".control", "op",
        "let dv = %s" % difference,
        "let gm = %s[gm]" % instance,
        "let ids = abs(%s[ids])" % instance,
        "print dv gm ids", ".endc", ".end", ""])


def rppd_pair_deck(width, length, seed):
    """Two rppd units across one voltage. Prints dr, their resistance
    difference over the pair's mean."""
    title = "* rppd mismatch pair, seed %d" % seed
    return "\n".join(preamble(title, seed) + [
        "v1 a1 0 %g" % RPPD_BIAS,
        "v2 a2 0 %g" % RPPD_BIAS,
        "xr1 a1 0 0 rppd w=%gu l=%gu" % (width, length),
        "xr2 a2 0 0 rppd w=%gu l=%gu" % (width, length),
        ".control", "op",
        "let r1 = %g / abs(i(v1))" % RPPD_BIAS,
        "let r2 = %g / abs(i(v2))" % RPPD_BIAS,
        "let dr = 2 * (r1 - r2) / (r1 + r2)",
        "print dr r1 r2", ".endc", ".end", ""])


# -----------------------------------------------------------------------------
# Samples
# -----------------------------------------------------------------------------

def figure(output, name):
    """The one figure of that name in an ngspice output."""
    return corners.read(output, [name])[name]


def deck(kind, size, seed):
    if kind == "rppd":
        return rppd_pair_deck(size.width, size.length, seed)
    return pair_deck(kind, size.width, size.length, seed, size.current)


def resolve(kind, width=None, length=None, current=None):
    if kind not in KINDS:
        raise SizingError("unknown kind %r, expected one of %s" % (kind, ", ".join(KINDS)))
    default = COEFFICIENT_SIZES[kind]
    return Size(default.width if width is None else width,
                default.length if length is None else length,
                default.current if current is None else current)


def check_seeds(seeds):
    seeds = list(seeds)
    for seed in seeds:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise SizingError("seed %r is not a positive integer" % (seed,))
    if len(set(seeds)) != len(seeds):
        raise SizingError("seed list repeats a seed")
    return seeds


def sample(kind, width, length, seeds, folder, current=None):
    """Pair differences, one ngspice run a seed (V for MOS, a fraction for
    rppd). The MOS current defaults to that of COEFFICIENT_SIZES."""
    size = resolve(kind, width, length, current)
    seeds = check_seeds(seeds)
    name = "dr" if kind == "rppd" else "dv"
    jobs = [("seed%d" % seed, deck(kind, size, seed)) for seed in seeds]
    outputs = corners.run_all(jobs, pathlib.Path(folder))
    return [figure(outputs["seed%d" % seed], name) for seed in seeds]


# -----------------------------------------------------------------------------
# Coefficients
# -----------------------------------------------------------------------------

def deviation(values):
    """Sample standard deviation, n - 1 in the denominator."""
    values = list(values)
    if len(values) < 2:
        raise SizingError("a standard deviation needs two samples, got %d" % len(values))
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def coefficient(kind, seeds, folder, width=None, length=None, current=None):
    """Pair-difference Pelgrom coefficient of one kind at one size."""
    size = resolve(kind, width, length, current)
    differences = sample(kind, size.width, size.length, seeds, folder, size.current)
    sigma = deviation(differences)
    count = len(differences)
    scale = 100.0 if kind == "rppd" else 1e3
    value = sigma * scale * math.sqrt(size.width * size.length)
    return Coefficient(kind, value, value / math.sqrt(2 * (count - 1)), count,
                       sigma, size.width, size.length)


def coefficients(folder, seeds=SEEDS):
    """Coefficients of every kind at COEFFICIENT_SIZES, by kind."""
    folder = pathlib.Path(folder)
    return {kind: coefficient(kind, seeds, folder / kind) for kind in KINDS}
