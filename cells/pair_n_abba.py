# =============================================================================
# pair_n_abba.py : NMOS pair test cell, ABBA row
# =============================================================================

from gmcells.build import write_cell
from gmcells.diffpair import DiffPair

nets = {"A": {"d": "OUTN", "g": "INP", "s": "TAIL"},
        "B": {"d": "OUTP", "g": "INN", "s": "TAIL"}}
pair = DiffPair("pair_n_abba", "nmos", w=1.0, l=0.5, rows=["ABBA"], nets=nets, bulk="VSS")
write_cell(pair, out, "NMOS pair, ABBA row of two-gate units")
