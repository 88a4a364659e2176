# =============================================================================
# ring_n_large.py : n+ ring in NWell test cell, large
# =============================================================================

from gmcells.build import write_cell
from gmcells.guardring import GuardedDevice

cell = GuardedDevice("ring_n_large", "pmos", w=2.0, l=0.5, bulk="VDD", clear=(20.0, 8.0))
write_cell(cell, out, "n+ ring in NWell around one pmos, 20 um by 8 um clear")
