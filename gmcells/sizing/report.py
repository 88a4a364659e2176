# =============================================================================
# report.py : runs the study and writes doc/sizing.rst
# =============================================================================

import dataclasses
import pathlib
from concurrent import futures

from gmcells import spice
from gmcells.sizing import circuit, corners, devices, mismatch, study

FULL_SEEDS    = tuple(range(1, 101))
REDUCED_SEEDS = tuple(range(1, 21))
TABLE_GM      = 1e-3        # S, gm held over temperature in the device table
TABLE_CURRENT = 100e-6      # A, current of the gm coefficient

REASONS = {
    2: "Not simulated. It frees headroom on RL but leaves the constant-gm bias, so the "
       "overdrive and the current still swing with mobility, and the trade of section 1 "
       "stays.",
    3: "Not simulated. The replica that makes VC independent of the supply is not drawn in "
       "the study circuit. Any bias that holds gm x RL of a square-law squarer must raise "
       "the overdrive as mobility falls, by the current ratio of section 4, so the trade "
       "of section 1 stays.",
    4: "Not simulated. A PMOS core still holds gm constant, so the squarer's overdrive and "
       "current swing as with the NMOS core, and design review B2 finds a mobility-ratio "
       "residue of 3 to 6 % on top.",
    5: "Not simulated. A PTAT share raises the current at 100 C, where supply current "
       "already fails, and a VT/R share covers about 1.6 % of drift (design review B3).",
}


def summary(candidate, count):
    return ("%d candidates. The best fails %d of %d conditions with a shortfall of %.2f, "
            "and its smallest margin is %+.2f (%s)."
            % (count, len(candidate.failing), len(candidate.rows), candidate.shortfall,
               candidate.margin, smallest_margin_name(candidate)))


def fallbacks(result):
    """State of each fallback of the plan, in its order."""
    short = result.best_at(0.13)
    if short:
        state = ("Part of the search at 0.13 um, the kit's shortest lv length. "
                 + summary(short, sum(1 for candidate in result.found
                                      if candidate.choice["squarer_l"] == 0.13)))
    elif not result.reduced and 0.13 in study.LEFT_OUT.get("squarer_l", ()):
        state = "Left out of this search at 0.13 um, for its offset (section 6)."
    else:
        state = "No candidate at 0.13 um."
    rows = [["1", "shorter squarer devices", state],
            ["2", "PMOS sources for part of the load current", REASONS[2]],
            ["3", "VC - VTH(T) bias with a replica", REASONS[3]],
            ["4", "PMOS beta multiplier with cascoded mirrors", REASONS[4]],
            ["5", "fixed PTAT share of IB", REASONS[5]],
            ["6", "resistor-degenerated follower pair",
             "Evaluated. " + summary(study.best(result.fallback), len(result.fallback))]]
    return rows


@dataclasses.dataclass
class Study:
    found:        list          # candidates of the plan's squarer
    failed:       list
    fallback:     list          # candidates of fallback 6
    coefficients: dict
    ratios:       dict
    gm_changes:   dict
    resistors:    dict
    trim_step:    dict
    runs:         int
    reduced:      bool

    @property
    def best(self):
        return study.best(self.found)

    def best_at(self, length):
        chosen = [candidate for candidate in self.found
                  if candidate.choice["squarer_l"] == length]
        return study.best(chosen) if chosen else None


def smallest_margin_name(candidate):
    return study.smallest_margin(candidate.rows).name


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(folder, reduced=False):
    folder = pathlib.Path(folder)
    corner_list = corners.corners()
    typical = corners.corner("tt")
    lengths = (0.13, 1.0) if reduced else devices.LENGTHS
    seeds = REDUCED_SEEDS if reduced else FULL_SEEDS
    temperatures = corners.TEMPERATURES

    tables = devices.tables(("nmos",), lengths, [typical], temperatures, folder / "devices")
    ratios, gm_changes = {}, {}
    for length in lengths:
        by_temp = tables[("nmos", length, "tt")]
        ratios[length] = devices.current_ratio_for_gm(by_temp, TABLE_GM, -20, 100)
        gm_changes[length] = devices.gm_tc(by_temp, TABLE_CURRENT, -20, 100)
    resistors = {corner.name: devices.rppd(corner, temperatures, folder / "rppd" / corner.name,
                                           circuit.UNIT_W, circuit.UNIT_L)
                 for corner in corner_list}

    coefficients = {kind: result.value for kind, result in
                    mismatch.coefficients(folder / "mismatch", seeds).items()}

    def sigma_of(sizes, results):
        return study.offset_sigma(study.pelgrom(sizes, results["tt"], coefficients))

    plan = study.REDUCED if reduced else study.GRID
    degenerated = study.REDUCED_DEGENERATED if reduced else study.DEGENERATED
    choices = list(study.candidates(plan)) + list(study.candidates(degenerated))
    found, failed, fallback = [], [], []
    with futures.ThreadPoolExecutor(corners.workers()) as pool:
        jobs = [(choice, pool.submit(study.assess, choice, folder / "search" / tag(choice),
                                     corner_list, sigma_of))
                for choice in choices]
        for choice, job in jobs:
            try:
                candidate = job.result()
            except (corners.SizingError, spice.SimulationError) as error:
                failed.append((choice, str(error).splitlines()[0]))
                continue
            squarer = candidate.sizes.transconductor == circuit.SQUARER
            (found if squarer else fallback).append(candidate)
    if not found or not fallback:
        raise corners.SizingError("every candidate of an architecture failed; first: %s"
                                  % (failed[0][1] if failed else "none"))

    best = study.best(found)
    first, second = study.TRIM_STEP
    trim_step = {name: result.at("ib", 27, 1.2, second) / result.at("ib", 27, 1.2, first)
                 for name, result in best.results.items()}
    return Study(found, failed, fallback, coefficients, ratios, gm_changes, resistors, trim_step,
                 corners.runs(), reduced)


def tag(choice):
    return "_".join("%s%s" % (key, value) for key, value in choice.items())


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return lines + [""]


def heading(text, mark="="):
    return [text, mark * len(text), ""]


def describe(choice):
    cascode = "self-cascode x%d" % choice["cascode"] if choice["cascode"] else "no cascode"
    shift = "shift %d units" % choice["shift"] if choice["shift"] else "no shift"
    if choice.get("transconductor", circuit.SQUARER) == circuit.SQUARER:
        return ("L %g um, core L %g um, K %d, VOV0 %g V, MS/MA %g, %s, %s, switch %g um"
                % (choice["squarer_l"], choice["core_l"], choice["ratio"], choice["overdrive"],
                   choice["shunt"], cascode, shift, choice["switch"]))
    return ("MF W %g L %g um, MS W %g L %g um, RS %d units, core L %g um, %s, %s"
            % (choice["follower_w"], choice["squarer_l"], choice["shunt_w"], choice["shunt_l"],
               choice["degeneration"], choice["core_l"], cascode, shift))


def window(candidate):
    """First-order VCM window at 1.08 V over every corner and temperature.
    X follows VCM, so the shunt device's margin grows with it while the
    squarer device's and the followers' shrink."""
    rising = [name for name in ("map", "mfp", "mfn") if name in circuit.margins(candidate.sizes)]
    low, high = [], []
    for result in candidate.results.values():
        for temp in corners.TEMPERATURES:
            low.append(candidate.vcm - result.at("sat_msn", temp, study.LOW_SUPPLY))
            high.append(candidate.vcm + min(result.at("sat_" + name, temp, study.LOW_SUPPLY)
                                            for name in rising))
    return max(low), min(high)


def window_text(candidate):
    low, high = window(candidate)
    if low > high:
        return "empty (%.3f V needed below %.3f V)" % (low, high)
    return "%.3f to %.3f V" % (low, high)


def overdrive_ends(candidate):
    """VOV0 where the bias makes it smallest and largest, as (where, value)."""
    return [study.overdrive_end(candidate.results, end) for end in (study.COLD_END,
                                                                     study.HOT_END)]


def end_name(end):
    return "VOV0, %s, %g C" % end


GRID_NAMES = {"squarer_l": "squarer length", "core_l": "core length"}
LEFT_OUT_REASONS = [
    "At squarer lengths of 0.13 and 0.3 um the offset reached 32 and 18 mV at",
    "3 sigma in the earlier search, against 7 mV, and a VOV0 held at the cold",
    "corner makes the squarer pair narrower still. A core at 0.13 um leaves the",
    "largest supply term of the drift (design review B5), and none was among",
    "the ten best of the earlier search.",
]


def left_out():
    """Paragraph on the grid values that this search leaves out."""
    if not study.LEFT_OUT:
        return []
    values = ["%s %s um" % (GRID_NAMES[key], " and ".join("%g" % value for value in values))
              for key, values in study.LEFT_OUT.items()]
    return (["The grid leaves out %s, which the earlier search covered, to hold the"
             % " and ".join(values),
             "run of the gated circuit near 30 minutes."] + LEFT_OUT_REASONS + [""])


def condition_rows(candidate, rows=None):
    """Printed rows of a candidate's conditions, or of the rows given."""
    printed = []
    for row in candidate.rows if rows is None else rows:
        sense = "<=" if row.upper else ">="
        printed.append([row.name, row.where, "%.4g %s" % (row.value * row.scale, row.unit),
                        "%s %.4g %s" % (sense, row.limit * row.scale, row.unit),
                        "%+.2f" % row.margin])
    return printed


def drift_rows(candidate):
    rows = []
    for name, result in candidate.results.items():
        cells = [name, str(result.code)]
        for temp in corners.TEMPERATURES:
            for vdd in corners.SUPPLIES:
                cells.append("%+.1f" % result.drift(temp, vdd))
        rows.append(cells)
    return rows


def write(result, command):
    best = result.best
    holds = best.margin >= 0
    sizes = best.sizes
    lines = [".. Generated by %s (python -m gmcells.sizing); edit the generator, not this file."
             % command, ""]
    lines += ["=" * 26, "gmr_amp: sizing study", "=" * 26, ""]

    lines += heading("1. Result")
    if holds:
        lines += ["The sizes below meet every feasibility condition at its worst corner,",
                  "temperature and supply, with a smallest margin of %+.2f (%s)."
                  % (best.margin, smallest_margin_name(best)), ""]
    else:
        lines += ["No candidate of the search meets every feasibility condition. The",
                  "pick is the candidate that fails the fewest conditions and, of those,",
                  "misses them by the least, which is the sum of the failing conditions'",
                  "relative margins (its shortfall). It fails %d of %d conditions with a"
                  % (len(best.failing), len(best.rows)),
                  "shortfall of %.2f, and its smallest margin is %+.2f (%s). The failing"
                  % (best.shortfall, best.margin, smallest_margin_name(best)),
                  "conditions are listed below at their worst case.", ""]
        lines += table(["Condition", "Worst case", "Predicted", "Limit", "Margin"],
                       condition_rows(best, best.failing), [30, 25, 15, 15, 15])
        lines += ["The fallbacks of section 7 are therefore open, and the block's",
                  "architecture is not settled by this study.", ""]
    degenerated = study.best(result.fallback)
    if not holds:
        lines += ["The first fallback that the study evaluates in full, the degenerated",
                  "follower pair, %s (section 7)." % (
                      "meets every condition" if not degenerated.failing else
                      "fails too, %d of %d conditions with a shortfall of %.2f"
                      % (len(degenerated.failing), len(degenerated.rows),
                         degenerated.shortfall)), ""]

    (cold_where, cold), (hot_where, hot) = overdrive_ends(best)
    lines += ["The squarer-on condition asks for VOV0 of %.2f V or more at %s and %g C,"
              % ((study.SQUARER_ON,) + study.COLD_END),
              "where the bias makes it smallest. At %s and %g C, where it is largest,"
              % study.HOT_END,
              "the same bias raises it by the ratio below, and the squarer device and the",
              "shunt device must find room for it at 1.08 V. Each value is the extreme over",
              "the three supplies.", ""]
    lines += table([end_name(study.COLD_END), end_name(study.HOT_END), "Ratio"],
                   [["%.1f mV (%s)" % (1e3 * cold, cold_where.rsplit(", ", 1)[1]),
                     "%.1f mV (%s)" % (1e3 * hot, hot_where.rsplit(", ", 1)[1]),
                     "%.2f" % (hot / cold)]])
    where, drop = study.switch_drop(best.results)
    lines += ["With its gate held %.1f VDD above its source, the drain switch of the"
              % circuit.BOOTSTRAP,
              "loaded side drops at most %.1f mV at full scale (%s). The drop has no"
              % (1e3 * drop, where),
              "limit of its own, and it is taken from the squarer device's headroom.", ""]

    lines += ["The pick's sizes are listed below. Widths and lengths are in um, and",
              "every MOS device is an lv device.", ""]
    lines += table(["Part", "Size"], [
        ["MA, MB (squarer)", "W %.2f, L %g" % (sizes.squarer_w, sizes.squarer_l)],
        ["MF (follower)", "W %.2f, L %g" % (sizes.follower, sizes.squarer_l)],
        ["MS (shunt)", "W %.2f, L %g" % (sizes.shunt_w, sizes.shunt_l)],
        ["Drain switches", "W %g, L %g" % (sizes.switch_w, circuit.SWITCH_L)],
        ["RL", "%d rppd units of W %g, L %g in series" % (sizes.load_series, circuit.UNIT_W,
                                                          circuit.UNIT_L)],
        ["M1, M2 (core)", "W %.3f and %d x, L %g" % (sizes.core_w, sizes.ratio, sizes.core_l)],
        ["RB", "%d rppd units in series" % sizes.bias_series],
        ["PMOS mirror unit", "W %g, L %g, %d units a core branch" % (
            sizes.mirror_w, sizes.mirror_l, sizes.core_units)],
        ["Trim legs", "base %d units, legs %s, code %d nominal" % (
            circuit.BASE, ", ".join(str(leg) for leg in circuit.LEGS), circuit.NOMINAL_CODE)],
        ["Leg cascodes", "W %g, L %g a unit, as many units as the leg, gate on PC" % (
            sizes.mirror_w, sizes.leg_cascode_l)],
        ["PC diode", "W %g, L %g, fed by a copy of M1" % (sizes.mirror_w, sizes.bias_diode_l)],
        ["Self-cascode", ("upper devices %d times wider in the core and the follower "
                          "sources" % sizes.cascode) if sizes.cascode else "none"],
        ["Level shift", ("%d rppd units from the follower drain to the shunt gate, sink "
                         "%d core diodes" % (sizes.shift, circuit.SINK)) if sizes.shift
         else "none"],
        ["VCM", "%.3f V, window %s" % (best.vcm, window_text(best))],
    ], [30, 70])

    lines += ["The squarer's length sets the trade below, shown by the best candidate at",
              "each length with VOV0 at both ends and its count of failing conditions.",
              "Holding the gm of one device from -20 to 100 C takes %.2f"
              % result.ratios[min(result.ratios)],
              "times the current at %g um and %.2f times at %g um (section 4), whatever"
              " the bias."
              % (min(result.ratios), result.ratios[max(result.ratios)], max(result.ratios)),
              "Short devices keep that swing small but have too little area for the",
              "offset at the current they carry, and long devices meet the offset but",
              "swing the overdrive and the current over temperature.", ""]
    trade = ["offset, 3 sigma", "supply current", "linearity", "drift, lowest",
             "drift, highest"]
    rows = []
    for length in sorted({candidate.choice["squarer_l"] for candidate in result.found}):
        candidate = result.best_at(length)
        named = {row.name: row for row in candidate.rows}
        rows.append(["%g" % length]
                    + ["%.4g mV" % (1e3 * value) for _, value in overdrive_ends(candidate)]
                    + ["%.4g %s" % (named[name].value * named[name].scale, named[name].unit)
                       for name in trade]
                    + ["%d" % len(candidate.failing)])
    lines += table(["L (um)", end_name(study.COLD_END), end_name(study.HOT_END)] + trade
                   + ["Failing"], rows)

    lines += heading("2. Feasibility conditions")
    lines += ["Each condition is taken at its worst corner, temperature and supply over",
              "the five corners, -20, 27 and 100 C, and 1.08, 1.2 and 1.32 V, except the",
              "squarer-on condition, which is taken at %s and %g C only. Margins are"
              % study.COLD_END,
              "relative to the limit, and a saturation margin is taken against the",
              "100 mV full-scale input.", "",
              "The drain switches are closed for every figure but the supply current,",
              "which averages a full-scale operating point with them closed and one with",
              "them open, half of the cycle each. The squarer device's headroom is taken",
              "from its own drain, behind the switch, to X. The follower source and its",
              "cascode are taken on the falling side, where the shunt gate sits highest",
              "at full scale.", ""]
    lines += table(["Condition", "Worst case", "Predicted", "Limit", "Margin"],
                   condition_rows(best), [30, 25, 15, 15, 15])

    lines += heading("3. Drift of bias core and squarer")
    lines += ["The drift is the trimmed gain against its value at 27 C and 1.2 V, in",
              "percent, with the core, its PMOS mirror and the trim legs simulated",
              "together with the squarer. The code is the one the trim search keeps at",
              "27 C and 1.2 V. Columns give the temperature in C and the supply in V.", ""]
    columns = ["Corner", "Code"] + ["%g C, %.2f V" % (temp, vdd) for temp in corners.TEMPERATURES
                                    for vdd in corners.SUPPLIES]
    for length in sorted({candidate.choice["squarer_l"] for candidate in result.found}):
        candidate = result.best_at(length)
        lines += ["The best candidate at a squarer length of %g um (%s) drifts as below."
                  % (length, describe(candidate.choice)), ""]
        lines += table(columns, drift_rows(candidate))
    twin = [candidate for candidate in result.found
            if candidate.choice == dict(best.choice, cascode=0)]
    if best.choice["cascode"] and twin:
        lines += ["The supply term is the drift at 27 C and 1.08 or 1.32 V. The self-cascode of",
                  "the core and the follower sources lowers it as below, for the best",
                  "candidate and the same choice without it.", ""]
        lines += table(["Corner", "Without, 1.08 V", "Without, 1.32 V", "With, 1.08 V",
                        "With, 1.32 V"],
                       [[name, "%+.1f" % twin[0].results[name].drift(27, 1.08),
                         "%+.1f" % twin[0].results[name].drift(27, 1.32),
                         "%+.1f" % result.drift(27, 1.08), "%+.1f" % result.drift(27, 1.32)]
                        for name, result in best.results.items()])
        lines += ["With it, the follower source keeps %.0f mV above its saturation voltage"
                  % (1e3 * best.results["ss"].at("sat_mln0", -20, 1.08)),
                  "at ss, -20 C and 1.08 V.", ""]
    lines += ["Moving the code from %d to %d scales the follower current at 27 C and"
              % study.TRIM_STEP,
              "1.2 V by %s, against %d/%d for the units alone."
              % (", ".join("%.4f (%s)" % (value, name) for name, value in result.trim_step.items()),
                 circuit.trim_units(study.TRIM_STEP[1]),
                 circuit.trim_units(study.TRIM_STEP[0])), ""]
    if sizes.shift:
        lines += ["The level shift's sink is a fixed copy of the core that the trim legs also",
                  "feed, so the follower current moves by more than the units do, and the",
                  "code changes the sink's share of the leg current.", ""]

    lines += heading("4. Devices")
    lines += ["One sg13_lv_nmos of W = 10 um at tt and |VDS| = 0.6 V needs the current",
              "ratio below to hold gm at 1 mS from -20 to 100 C, and its gm at a",
              "constant 100 uA changes by the amount given.", ""]
    lines += table(["L (um)", "Current ratio", "gm change at 100 uA"],
                   [["%g" % length, "%.3f" % result.ratios[length],
                     "%+.1f %%" % (100 * result.gm_changes[length])] for length in result.ratios])
    lines += ["One rppd unit (W %g um, L %g um) measures as below." % (circuit.UNIT_W, circuit.UNIT_L),
              ""]
    lines += table(["Corner"] + ["%g C" % temp for temp in corners.TEMPERATURES],
                   [[name] + ["%.1f ohm" % ohms[temp] for temp in corners.TEMPERATURES]
                    for name, ohms in result.resistors.items()])

    lines += heading("5. Mismatch")
    seeds = len(REDUCED_SEEDS if result.reduced else FULL_SEEDS)
    lines += ["The coefficients are those of a pair difference, from %d seeded runs of" % seeds,
              "the kit's mismatch sections, one ngspice run a seed. The offset row sums",
              "the squarer pair, the follower pair, the follower sources and the loads,",
              "and for fallback 6 the output mirror in place of the squarer pair. The",
              "drain switches and the leg cascodes are left out, because each sits in",
              "series with a device that sets its current.", ""]
    lines += table(["Device", "Coefficient"],
                   [["sg13_lv_nmos", "%.2f mV um" % result.coefficients["nmos"]],
                    ["sg13_lv_pmos", "%.2f mV um" % result.coefficients["pmos"]],
                    ["rppd", "%.2f %% um" % result.coefficients["rppd"]]])

    lines += heading("6. Search")
    lines += ["The search calibrated and evaluated %d candidates, of which %d failed to"
              % (len(result.found) + len(result.failed), len(result.failed)),
              "calibrate or simulate. The candidates are ranked by the count of failing",
              "conditions, then by the shortfall, and the first ten are listed.", ""]
    ranked = sorted(result.found, key=lambda candidate: candidate.rank)[:10]
    lines += table(["Choice", "Failing conditions", "Shortfall", "Smallest margin"],
                   [[describe(candidate.choice), str(len(candidate.failing)),
                     "%.2f" % candidate.shortfall,
                     "%+.2f (%s)" % (candidate.margin, smallest_margin_name(candidate))]
                    for candidate in ranked], [45, 15, 10, 30])
    for choice, reason in result.failed:
        lines += ["* %s: %s" % (describe(choice), reason)]
    if result.failed:
        lines.append("")
    if not result.reduced:
        lines += left_out()

    lines += heading("7. Fallbacks")
    lines += ["The fallbacks are taken in the order of the architecture plan (section 3.6).", ""]
    lines += table(["No.", "Fallback", "State"], fallbacks(result), [5, 30, 65])
    degenerated = study.best(result.fallback)
    lines += ["The best candidate of fallback 6 (%s) is judged as below. Its"
              % describe(degenerated.choice),
              "trim switches binary legs of the output mirror, because the follower",
              "current no longer sets the gain, and the squarer-on condition becomes the",
              "shunt current that RS leaves on the rising side at full scale.", ""]
    lines += table(["Condition", "Worst case", "Predicted", "Limit", "Margin"],
                   condition_rows(degenerated), [30, 25, 15, 15, 15])
    lines += ["It drifts as below, in the columns of section 3.", ""]
    lines += table(columns, drift_rows(degenerated))

    lines += heading("8. Run")
    lines += ["This report was written by ``%s``, which made %d ngspice runs, each"
              % (command, result.runs),
              "with one thread, and bounded by counts, never by time.", ""]
    return "\n".join(lines)
