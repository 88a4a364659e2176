# =============================================================================
# mirror_p_trim.py : PMOS 1:1:2:4:8 trim mirror test cell
# =============================================================================

from gmcells.build import write_cell
from gmcells.mirror import Mirror, interleave

# two units a ratio step, because the reference and the 1 leg both need the centre
nets = {"R": {"d": "IN", "g": "IN", "s": "VDD"},
        "A": {"d": "OUT1", "g": "IN", "s": "VDD"},
        "B": {"d": "OUT2", "g": "IN", "s": "VDD"},
        "C": {"d": "OUT4", "g": "IN", "s": "VDD"},
        "E": {"d": "OUT8", "g": "IN", "s": "VDD"}}
row = interleave({"R": 2, "A": 2, "B": 4, "C": 8, "E": 16})
mirror = Mirror("mirror_p_trim", "pmos", w=2.0, l=1.0, row=row, nets=nets, bulk="VDD",
                source_tracks=3)
write_cell(mirror, out, "PMOS 1:1:2:4:8 mirror, %s" % row)
