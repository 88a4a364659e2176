# =============================================================================
# kit.py : SG13G2 layers, rules and paths from the PDK
# =============================================================================

import json
import os
import xml.etree.ElementTree as ElementTree

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class KitError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Paths
# -----------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return root


def kit_path(*parts, kit=KIT):
    path = os.path.join(pdk_root(), kit, *parts)
    if not os.path.exists(path):
        raise KitError("kit file missing: %s" % path)
    return path


def klayout_dir(kit=KIT):
    return kit_path("libs.tech", "klayout", kit=kit)


# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------

_cache = {}


def rules(kit=KIT):
    key = ("rules", kit)
    if key not in _cache:
        path = kit_path("libs.tech", "klayout", "python", "sg13g2_pycell_lib",
                        "sg13g2_tech.json", kit=kit)
        with open(path) as handle:
            _cache[key] = json.load(handle)["techParams"]
    return _cache[key]


def rule(name, kit=KIT):
    table = rules(kit)
    if name not in table:
        raise KitError("rule %s is not in the kit's technology file" % name)
    return table[name]


def grid(kit=KIT):
    return rule("grid", kit)


# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

def layers(kit=KIT):
    key = ("layers", kit)
    if key not in _cache:
        path = kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp", kit=kit)
        table = {}
        for entry in ElementTree.parse(path).getroot().iter("properties"):
            name = entry.findtext("name") or ""
            source = entry.findtext("source") or ""
            if "@" in source:
                source = source.split("@")[0]
            if "/" not in source or " " in name:
                continue
            layer, datatype = source.strip().split("/")
            table[name.strip()] = (int(layer), int(datatype))
        _cache[key] = table
    return _cache[key]


def layer(name, kit=KIT):
    """(layer, datatype) of a name such as 'Metal1.drawing' or 'Metal2.pin'."""
    table = layers(kit)
    if name not in table:
        raise KitError("layer %s is not in the kit's layer properties" % name)
    return table[name]
