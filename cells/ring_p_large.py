# =============================================================================
# ring_p_large.py : p+ ring test cell, large
# =============================================================================

from gmcells.build import write_cell
from gmcells.guardring import GuardedDevice

cell = GuardedDevice("ring_p_large", "nmos", w=1.0, l=0.5, bulk="VSS", clear=(20.0, 8.0))
write_cell(cell, out, "p+ ring around one nmos, 20 um by 8 um clear")
