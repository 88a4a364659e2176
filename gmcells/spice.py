# =============================================================================
# spice.py : one-thread ngspice runs on the kit's models
# =============================================================================

import os
import re
import shutil
import subprocess

from gmcells import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# iteration counts, ngspice's own defaults written out
LIMITS = {"itl1":      100,     # operating point
          "itl2":      50,      # each point of a DC sweep
          "itl4":      10,      # each transient time point
          "gminsteps": 1,
          "srcsteps":  1}


class SimulationError(RuntimeError):
    pass


def models(corner="mos_tt", resistors="res_typ"):
    """Header lines that load the kit's MOS and resistor models at one corner."""
    kit.kit_path("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    kit.kit_path("libs.tech", "ngspice", "models", "cornerRES.lib")
    return ".lib cornerMOSlv.lib %s\n.lib cornerRES.lib %s\n" % (corner, resistors)


def limited(deck):
    """The deck with the iteration counts set just below its title line."""
    title, _, body = deck.partition("\n")
    options = " ".join("%s=%d" % item for item in LIMITS.items())
    return "%s\n.options %s\n%s" % (title, options, body)


def run(deck, folder, name="deck.sp"):
    """Runs one deck in batch mode in its own folder and returns its output."""
    os.makedirs(folder, exist_ok=True)
    init = kit.kit_path("libs.tech", "ngspice", ".spiceinit")
    with open(init) as handle:
        text = handle.read()

    # One thread a run, so that parallel workers share the cores fairly. The
    # work is bounded by the iteration counts and the transient's own maximum
    # step; a run that hangs is left to CI's budget for the whole run.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(text + "\nset num_threads=1\n")
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(limited(deck))

    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    environment = dict(os.environ, PDK=kit.KIT)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.out"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise SimulationError("ngspice exited %d on %s" % (result.returncode, path))
    for line in output.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "no such vector" in line:
            raise SimulationError("ngspice reported '%s' on %s" % (line.strip(), path))
    return output


def figures(output):
    """Every 'name = number' line, in order; a garbled number raises."""
    found = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        value = match.group(2)
        if not NUMBER.match(value):
            raise SimulationError("figure %s has no number: %r" % (match.group(1), value))
        found.append((match.group(1), float(value)))
    return found
