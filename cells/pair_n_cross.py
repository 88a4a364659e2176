# =============================================================================
# pair_n_cross.py : NMOS pair test cell, 2-D cross
# =============================================================================

from gmcells.build import write_cell
from gmcells.diffpair import DiffPair

nets = {"A": {"d": "OUTN", "g": "INP", "s": "TAIL"},
        "B": {"d": "OUTP", "g": "INN", "s": "TAIL"}}
pair = DiffPair("pair_n_cross", "nmos", w=1.0, l=0.5, rows=["ABBA", "BAAB"], nets=nets,
                bulk="VSS")
write_cell(pair, out, "NMOS pair, ABBA over BAAB of two-gate units")
