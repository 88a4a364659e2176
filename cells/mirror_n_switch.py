# =============================================================================
# mirror_n_switch.py : NMOS 1:2 mirror test cell with a power-down switch
# =============================================================================

from gmcells.build import write_cell
from gmcells.mirror import Mirror, interleave

# the switch S pulls the gate line IN to VSS while PD is high
nets = {"R": {"d": "IN", "g": "IN", "s": "VSS"},
        "A": {"d": "OUT", "g": "IN", "s": "VSS"},
        "S": {"d": "IN", "g": "PD", "s": "VSS"}}
row = interleave({"R": 1, "A": 2}) + "S"
mirror = Mirror("mirror_n_switch", "nmos", w=0.5, l=0.13, row=row, nets=nets, bulk="VSS",
                fingers=4)
write_cell(mirror, out, "NMOS 1:2 mirror and power-down switch, %s row of four-gate units"
           % row)
