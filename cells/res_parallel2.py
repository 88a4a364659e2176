# =============================================================================
# res_parallel2.py : rppd array test cell, two units in parallel
# =============================================================================

from gmcells.build import write_cell
from gmcells.resarray import ResistorArray

nets = {"A": ("RA1", "RA2"), "B": ("RB1", "RB2")}
array = ResistorArray("res_parallel2", w=2.0, l=4.0, pattern="ABBA", nets=nets, bulk="VSS",
                      connection="parallel")
write_cell(array, out, "rppd W 2 L 4, ABBA, two units in parallel")
