# =============================================================================
# pair_n_short.py : NMOS pair test cell at the shortest length
# =============================================================================

from gmcells.build import write_cell
from gmcells.diffpair import DiffPair

nets = {"A": {"d": "OUTN", "g": "INP", "s": "TAIL"},
        "B": {"d": "OUTP", "g": "INN", "s": "TAIL"}}
pair = DiffPair("pair_n_short", "nmos", w=0.5, l=0.13, rows=["ABBAABBA"], nets=nets,
                bulk="VSS", fingers=4)
write_cell(pair, out, "NMOS pair, ABBAABBA row of four-gate units at 0.13 um")
