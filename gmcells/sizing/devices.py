# =============================================================================
# devices.py : single-device sweeps and lookups of the study
# =============================================================================

import math
import pathlib

from gmcells import devices, spice
from gmcells.sizing import corners
from gmcells.sizing.corners import SizingError

LENGTHS = (0.13, 0.3, 0.5, 1.0)     # um
KINDS   = ("nmos", "pmos")
COLUMNS = ("vgs", "id", "gm", "gds", "vth")

VGS_START  = 0.2                    # V, magnitude
VGS_STOP   = 1.2                    # V
VGS_STEP   = 0.01                   # V
POINTS     = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
SUPPLY     = 1.2                    # V, source and bulk of the pmos
RPPD_DRIVE = 0.1                    # V across the rppd unit

SWEEP_HEAD = "sweep_block"
SWEEP_ROW  = "sweep_point"
RPPD_ROW   = "rppd_point"


def _corner(corner):
    if isinstance(corner, str):
        return corners.corner(corner)
    return corner


def _model(kind):
    if kind not in KINDS:
        raise SizingError("device kind %r is not nmos or pmos" % (kind,))
    return devices.MOS_MODELS[kind]


def _number(text, line):
    if not spice.NUMBER.match(text):
        raise SizingError("no number in %r" % line)
    return float(text)


def _temperature_key(token, temperatures, line):
    value = _number(token, line)
    for temperature in temperatures:
        if float(temperature) == value:
            return temperature
    raise SizingError("temperature %s was not asked for: %r" % (token, line))


# -----------------------------------------------------------------------------
# MOS sweep deck
# -----------------------------------------------------------------------------

def sweep_deck(kind, length, corner, temperatures, width=10.0, vds=0.6):
    """Deck that sweeps |VGS| of one device at |VDS| = vds, one block a temperature."""
    model = _model(kind)
    corner = _corner(corner)
    instance = "@n.xm1.n%s" % model
    if kind == "nmos":
        source, gate, drain = "vsup s 0 0", "vg g s dc %g" % VGS_START, "vd d s %g" % vds
    else:
        source, gate, drain = "vsup s 0 %g" % SUPPLY, "vg s g dc %g" % VGS_START, "vd s d %g" % vds

    lines = ["* %s sweep, W = %g um, L = %g um, corner %s" % (model, width, length, corner.name),
             corner.header().rstrip("\n"),
             "xm1 d g s s %s w=%gu l=%gu ng=1" % (model, width, length),
             source, gate, drain,
             ".control",
             "save v(g) v(s) %s" % " ".join("%s[%s]" % (instance, name)
                                            for name in ("ids", "gm", "gds", "vth"))]

    # Magnitudes for both kinds, so that the parser reads one sign convention.
    for temperature in temperatures:
        lines += ["option temp=%g" % temperature,
                  "dc vg %g %g %g" % (VGS_START, VGS_STOP, VGS_STEP),
                  "let vgs = abs(v(g) - v(s))",
                  "let id = abs(%s[ids])" % instance,
                  "let gm = abs(%s[gm])" % instance,
                  "let gds = abs(%s[gds])" % instance,
                  "let vth = abs(%s[vth])" % instance,
                  "let count = length(vgs)",
                  "echo \"%s %g $&count\"" % (SWEEP_HEAD, temperature),
                  "let k = 0",
                  "while k < count",
                  "let a = vgs[k]",
                  "let b = id[k]",
                  "let c = gm[k]",
                  "let d = gds[k]",
                  "let e = vth[k]",
                  "echo \"%s %g $&k $&a $&b $&c $&d $&e\"" % (SWEEP_ROW, temperature),
                  "let k = k + 1",
                  "end"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# MOS sweep output
# -----------------------------------------------------------------------------

def parse_sweep(output, temperatures, points=POINTS):
    """Sweep tables by temperature; a missing block or a bad row raises."""
    declared = {}
    found = {temperature: {name: [] for name in COLUMNS} for temperature in temperatures}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] not in (SWEEP_HEAD, SWEEP_ROW):
            continue
        if fields[0] == SWEEP_HEAD:
            if len(fields) != 3:
                raise SizingError("short sweep header: %r" % line)
            temperature = _temperature_key(fields[1], temperatures, line)
            if temperature in declared:
                raise SizingError("second sweep block at %s C" % fields[1])
            declared[temperature] = _number(fields[2], line)
            continue

        if len(fields) != 3 + len(COLUMNS):
            raise SizingError("sweep row has %d fields, not %d: %r"
                              % (len(fields), 3 + len(COLUMNS), line))
        temperature = _temperature_key(fields[1], temperatures, line)
        table = found[temperature]
        if temperature not in declared or _number(fields[2], line) != len(table["vgs"]):
            raise SizingError("sweep row out of order: %r" % line)
        for name, text in zip(COLUMNS, fields[3:]):
            table[name].append(_number(text, line))

    if not temperatures:
        raise SizingError("no temperature asked for")
    for temperature in temperatures:
        if temperature not in declared:
            raise SizingError("no sweep block at %s C" % temperature)
        rows = len(found[temperature]["vgs"])
        if rows != declared[temperature] or rows != points:
            raise SizingError("sweep at %s C has %d rows, %g declared, %d expected"
                              % (temperature, rows, declared[temperature], points))
    return found


def sweep(kind, length, corner, temperatures, folder, width=10.0, vds=0.6):
    """One device swept at every temperature in a single run."""
    deck = sweep_deck(kind, length, corner, temperatures, width, vds)
    return parse_sweep(spice.run(deck, str(folder)), temperatures)


def tables(kinds, lengths, corner_list, temperatures, folder, width=10.0, vds=0.6):
    """Sweeps of every kind, length and corner, keyed by (kind, length, corner name)."""
    corner_list = [_corner(corner) for corner in corner_list]
    jobs = {}
    for kind in kinds:
        for length in lengths:
            for corner in corner_list:
                name = "%s_l%g_%s" % (kind, length, corner.name)
                deck = sweep_deck(kind, length, corner, temperatures, width, vds)
                jobs[name] = ((kind, length, corner.name), deck)
    outputs = corners.run_all([(name, deck) for name, (_, deck) in jobs.items()],
                              pathlib.Path(folder))
    return {key: parse_sweep(outputs[name], temperatures)
            for name, (key, _) in jobs.items()}


# -----------------------------------------------------------------------------
# Lookups on one temperature's table
# -----------------------------------------------------------------------------

def crossing(xs, ys, target):
    """x at which ys first reaches target, linear between neighbouring points."""
    if len(xs) != len(ys) or len(ys) < 2:
        raise SizingError("lookup needs two or more points of equal length")
    for index in range(len(ys) - 1):
        low, high = ys[index], ys[index + 1]
        if low == high:
            if low == target:
                return xs[index]
            continue
        if min(low, high) <= target <= max(low, high):
            share = (target - low) / (high - low)
            return xs[index] + share * (xs[index + 1] - xs[index])
    raise SizingError("target %g outside the range %g to %g" % (target, min(ys), max(ys)))


def _logs(values, name):
    if any(value <= 0 for value in values):
        raise SizingError("%s must be positive for a lookup" % name)
    return [math.log(value) for value in values]


def _current_axis(table, current):
    currents = table["id"]
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise SizingError("drain current does not rise along the sweep")
    if current <= 0:
        raise SizingError("current %g must be positive" % current)
    return _logs(currents, "id"), math.log(current)


def current_for_gm(table, gm):
    """Drain current at which gm first reaches the target, below the gm peak."""
    peak = table["gm"].index(max(table["gm"]))
    rising = slice(0, peak + 1)
    if gm <= 0:
        raise SizingError("gm %g must be positive" % gm)

    # Log-log between points, exact for both the exponential and the square law.
    logs = crossing(_logs(table["id"][rising], "id"), _logs(table["gm"][rising], "gm"),
                    math.log(gm))
    return math.exp(logs)


def gm_at_current(table, current):
    axis, target = _current_axis(table, current)
    return math.exp(crossing(_logs(table["gm"], "gm"), axis, target))


def vgs_at_current(table, current):
    axis, target = _current_axis(table, current)
    return crossing(table["vgs"], axis, target)


def vth_at_current(table, current):
    axis, target = _current_axis(table, current)
    return crossing(table["vth"], axis, target)


def overdrive_at_current(table, current):
    """Square-law equivalent overdrive, 2 id / gm."""
    return 2 * current / gm_at_current(table, current)


# -----------------------------------------------------------------------------
# Temperature behaviour
# -----------------------------------------------------------------------------

def _table(tables_by_temp, temperature):
    if temperature not in tables_by_temp:
        raise SizingError("no table at %s C" % temperature)
    return tables_by_temp[temperature]


def _ends(tables_by_temp, cold, hot):
    if not tables_by_temp:
        raise SizingError("no tables")
    cold = min(tables_by_temp) if cold is None else cold
    hot = max(tables_by_temp) if hot is None else hot
    return _table(tables_by_temp, cold), _table(tables_by_temp, hot)


def gm_tc(tables_by_temp, current, cold=None, hot=None):
    """Relative change of gm at constant current from cold to hot (coldest and
    hottest table unless given)."""
    cold_table, hot_table = _ends(tables_by_temp, cold, hot)
    start = gm_at_current(cold_table, current)
    return gm_at_current(hot_table, current) / start - 1


def current_ratio_for_gm(tables_by_temp, gm, cold=None, hot=None):
    """Drain current at hot over drain current at cold that hold the same gm."""
    cold_table, hot_table = _ends(tables_by_temp, cold, hot)
    return current_for_gm(hot_table, gm) / current_for_gm(cold_table, gm)


# -----------------------------------------------------------------------------
# rppd unit
# -----------------------------------------------------------------------------

def rppd_deck(corner, temperatures, width=1.0, length=4.0):
    """Deck that drives one rppd unit and prints its resistance at each temperature."""
    corner = _corner(corner)
    lines = ["* rppd unit, W = %g um, L = %g um, corner %s" % (width, length, corner.name),
             corner.header().rstrip("\n"),
             "xr1 a 0 0 rppd w=%gu l=%gu" % (width, length),
             "va a 0 %g" % RPPD_DRIVE,
             ".control"]
    for temperature in temperatures:
        lines += ["option temp=%g" % temperature,
                  "op",
                  "let ohms = %g / abs(i(va))" % RPPD_DRIVE,
                  "echo \"%s %g $&ohms\"" % (RPPD_ROW, temperature)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_rppd(output, temperatures):
    """Ohms by temperature; a missing, repeated or garbled row raises."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != RPPD_ROW:
            continue
        if len(fields) != 3:
            raise SizingError("rppd row has %d fields, not 3: %r" % (len(fields), line))
        temperature = _temperature_key(fields[1], temperatures, line)
        if temperature in found:
            raise SizingError("second rppd row at %s C" % fields[1])
        ohms = _number(fields[2], line)
        if ohms <= 0:
            raise SizingError("rppd resistance %g is not positive" % ohms)
        found[temperature] = ohms

    if not temperatures:
        raise SizingError("no temperature asked for")
    for temperature in temperatures:
        if temperature not in found:
            raise SizingError("no rppd row at %s C" % temperature)
    return found


def rppd(corner, temperatures, folder, width=1.0, length=4.0):
    deck = rppd_deck(corner, temperatures, width, length)
    return parse_rppd(spice.run(deck, str(folder)), temperatures)
