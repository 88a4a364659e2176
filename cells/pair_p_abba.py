# =============================================================================
# pair_p_abba.py : PMOS pair test cell, ABBA row
# =============================================================================

from gmcells.build import write_cell
from gmcells.diffpair import DiffPair

nets = {"A": {"d": "OUTN", "g": "INP", "s": "TAIL"},
        "B": {"d": "OUTP", "g": "INN", "s": "TAIL"}}
pair = DiffPair("pair_p_abba", "pmos", w=2.0, l=0.5, rows=["ABBA"], nets=nets, bulk="VDD")
write_cell(pair, out, "PMOS pair, ABBA row of two-gate units")
