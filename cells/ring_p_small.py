# =============================================================================
# ring_p_small.py : p+ ring test cell, small
# =============================================================================

from gmcells.build import write_cell
from gmcells.guardring import GuardedDevice

cell = GuardedDevice("ring_p_small", "nmos", w=1.0, l=0.5, bulk="VSS")
write_cell(cell, out, "p+ ring around one nmos, smallest clear box")
