# =============================================================================
# mirror_p_1to4.py : PMOS 1:4 mirror test cell
# =============================================================================

from gmcells.build import write_cell
from gmcells.mirror import Mirror, interleave

nets = {"R": {"d": "IN", "g": "IN", "s": "VDD"},
        "A": {"d": "OUT", "g": "IN", "s": "VDD"}}
mirror = Mirror("mirror_p_1to4", "pmos", w=2.0, l=1.0, row=interleave({"R": 1, "A": 4}),
                nets=nets, bulk="VDD")
write_cell(mirror, out, "PMOS 1:4 mirror, AARAA row of two-gate units")
