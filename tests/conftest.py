# =============================================================================
# conftest.py : shared paths and build products for the tests
# =============================================================================

import json
import os
import pathlib
import shutil
import subprocess

import pytest

from gmcells import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GMR_BENCHES = ROOT / "blocks" / "gmr_amp" / "benches"
GMR_NETLIST = BUILD / "gmr_amp" / "gmr_amp.spice"


def make_list(target, folder=ROOT):
    """Words that a print target of the Makefile prints, such as its cell list."""
    done = subprocess.run(["make", "-s", "--no-print-directory", target], cwd=folder,
                          capture_output=True, text=True, check=True)
    return done.stdout.split()


def patched_copy(patch, folder):
    """A copy of the project with a fault patch applied and its cells built."""
    copy = folder / "copy"
    for name in ("cells", "gmcells", "signoff"):
        shutil.copytree(ROOT / name, copy / name)
    shutil.copy(ROOT / "Makefile", copy)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    subprocess.run(["make", "-s", "-j4", "cells"], cwd=copy, check=True)
    return copy


def signoff_items(copy, checks):
    """Status of every item of the given checks, from signoff --only on a copy."""
    result = subprocess.run(["signoff", "run", "signoff/gmcells.toml", "--only",
                             ",".join(checks)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("SIGNOFF PARTIAL")
    report = json.loads((copy / "build" / "signoff" / "gmcells" / "report.json").read_text())
    return {check: {item["name"]: item["status"] for item in report["checks"][check]["items"]}
            for check in checks}


def cell_views(cells, plant=None):
    """SPICE views of the built cells; plant = (cell, edit) alters one view's text."""
    text = ""
    for cell in cells:
        path = BUILD / "spice" / ("%s.spice" % cell)
        assert path.is_file(), "%s is not built; run make first" % path
        body = path.read_text()
        if plant and plant[0] == cell:
            body = plant[1](body)
        text += body
    return text


def inside(line):
    """An edit that adds one card at the end of a subcircuit."""
    return lambda body: body.replace(".ends", line + "\n.ends")


def bench_deck(bench, header, views):
    """The bench (a path or its text) with header lines and the cells' views
    below its title line."""
    text = bench.read_text() if isinstance(bench, pathlib.Path) else bench
    lines = text.splitlines()
    return "\n".join([lines[0]] + header + [views] + lines[1:]) + "\n"


def gmr_models(mismatch=False):
    """Model lines of the typical corner, with the mismatch sections if asked."""
    tail = "_mismatch" if mismatch else ""
    return [spice.models("mos_tt" + tail, "res_typ" + tail).rstrip(),
            ".lib cornerCAP.lib cap_typ" + tail]


def gmr_netlist():
    if not GMR_NETLIST.is_file():
        pytest.fail("%s is missing: run make block first" % GMR_NETLIST)
    return GMR_NETLIST.read_text()


def gmr_run(deck, folder, views, vdd=1.2, temp=27, models=(), benches=GMR_BENCHES):
    """A gmr_amp deck (a bench's path or a text) run in folder beside the
    fragments of benches, with views for the amplifier; every (name, value)
    that it prints, in order."""
    for fragment in benches.glob("*.inc"):
        shutil.copy(fragment, folder)
    header = [".param vdd = %g" % vdd, ".temp %g" % temp] + list(models)
    return spice.figures(spice.run(bench_deck(deck, header, views), str(folder)))


@pytest.fixture
def built():
    """Path of a built view; a missing one fails the test, never skips it."""
    def find(kind, cell):
        path = BUILD / kind / ("%s.%s" % (cell, kind))
        assert path.is_file(), "%s is not built; run make first" % path
        return path
    return find


@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    monkeypatch.setenv("PDK", "ihp-sg13g2")
