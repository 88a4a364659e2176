# =============================================================================
# ring_n_small.py : n+ ring in NWell test cell, small
# =============================================================================

from gmcells.build import write_cell
from gmcells.guardring import GuardedDevice

cell = GuardedDevice("ring_n_small", "pmos", w=2.0, l=0.5, bulk="VDD")
write_cell(cell, out, "n+ ring in NWell around one pmos, smallest clear box")
