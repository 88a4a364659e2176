# =============================================================================
# cap_4x4.py : cap_cmim array test cell, 4 x 4 core
# =============================================================================

from gmcells.build import write_cell
from gmcells.caparray import CapacitorArray

rows = ["ABAB", "BABA", "ABAB", "BABA"]
array = CapacitorArray("cap_4x4", rows, {"A": "CA", "B": "CB"})
write_cell(array, out, "cap_cmim array, 4 x 4 checkerboard in a ring of dummy units")
