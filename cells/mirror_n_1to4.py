# =============================================================================
# mirror_n_1to4.py : NMOS 1:4 mirror test cell
# =============================================================================

from gmcells.build import write_cell
from gmcells.mirror import Mirror, interleave

nets = {"R": {"d": "IN", "g": "IN", "s": "VSS"},
        "A": {"d": "OUT", "g": "IN", "s": "VSS"}}
mirror = Mirror("mirror_n_1to4", "nmos", w=0.8, l=0.5, row=interleave({"R": 1, "A": 4}),
                nets=nets, bulk="VSS")
write_cell(mirror, out, "NMOS 1:4 mirror, AARAA row of two-gate units")
