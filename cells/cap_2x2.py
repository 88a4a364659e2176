# =============================================================================
# cap_2x2.py : cap_cmim array test cell, 2 x 2 core
# =============================================================================

from gmcells.build import write_cell
from gmcells.caparray import CapacitorArray

array = CapacitorArray("cap_2x2", ["AB", "BA"], {"A": "CA", "B": "CB"})
write_cell(array, out, "cap_cmim array, AB over BA in a ring of dummy units")
