# =============================================================================
# corners.py : process corners and conditions of the study
# =============================================================================

import dataclasses
import os
import pathlib
import threading
import tomllib
from concurrent import futures

from gmcells import kit, spice

ROOT   = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "gmr_amp.limits.toml"

TEMPERATURES = (-20, 27, 100)       # C
STRETCH      = (-40, 125)           # C, stretch row only
SUPPLIES     = (1.08, 1.2, 1.32)    # V
NOMINAL      = (27, 1.2)


class SizingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    res:     str = "typ"
    cap:     str = "typ"

    def header(self, mismatch=False):
        """Model lines of this corner, with the mismatch sections if asked."""
        tail = "_mismatch" if mismatch else ""
        return spice.models("mos_%s%s" % (self.process, tail), "res_%s%s" % (self.res, tail))


# -----------------------------------------------------------------------------
# Specification corners
# -----------------------------------------------------------------------------

def corners(path=LIMITS, expect=kit.KIT):
    """Corners of the specification file, which must name the kit in use."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizingError("limits file missing: %s" % path)
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError("limits file %s does not parse: %s" % (path, error))
    if table.get("kit") != expect:
        raise SizingError("limits file %s is for kit %r, the study runs on %r"
                          % (path, table.get("kit"), expect))
    found = []
    for entry in table.get("corner", []):
        if entry.get("process") not in ("tt", "ff", "ss"):
            raise SizingError("corner %r has no known process" % entry.get("name"))
        found.append(Corner(entry["name"], entry["process"],
                            entry.get("res", "typ"), entry.get("cap", "typ")))
    if not found:
        raise SizingError("limits file %s lists no corner" % path)
    return found


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SizingError("no corner %r in %s" % (name, path))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def read(output, names):
    """Every figure of one run by name; each name asked for must be printed
    exactly once."""
    found = {}
    for name, value in spice.figures(output):
        if name in found and name in names:
            raise SizingError("figure %s is printed twice" % name)
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError("ngspice output lacks %s" % ", ".join(missing[:4]))
    return found


# -----------------------------------------------------------------------------
# Parallel runs
# -----------------------------------------------------------------------------

def workers():
    return int(os.environ.get("SIZING_WORKERS", os.cpu_count() or 1))


# one slot a core, shared by every pool of the process
_slots = threading.BoundedSemaphore(workers())


_count = [0]
_count_lock = threading.Lock()


def _run(deck, folder):
    with _slots:
        with _count_lock:
            _count[0] += 1
        return spice.run(deck, folder)


def runs():
    """ngspice runs made by this process through run_all."""
    return _count[0]


def run_all(jobs, folder):
    """Runs (name, deck) jobs, each in a folder of its own, and returns the
    outputs by name. The first failed run raises once all have ended."""
    folder = pathlib.Path(folder)
    with futures.ThreadPoolExecutor(workers()) as pool:
        pending = {name: pool.submit(_run, deck, str(folder / name))
                   for name, deck in jobs}
        return {name: job.result() for name, job in pending.items()}
