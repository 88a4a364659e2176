# =============================================================================
# sizing_mismatch_outputs.py : ngspice outputs for the mismatch figure tests
# =============================================================================

HEAD = """
Note: No compatibility mode selected!

Circuit: * nmos mismatch pair, seed 3

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
"""

TAIL = "Note: Simulation executed from .control section \n"

WHOLE    = HEAD + "dv = -1.79567e-03\ngm = 8.391229e-05\nids = 5.000012e-06\n" + TAIL
NO_DV    = HEAD + "gm = 8.391229e-05\nids = 5.000012e-06\n" + TAIL
GARBLED  = HEAD + "dv = -1.7956#e-03\ngm = 8.391229e-05\nids = 5.000012e-06\n" + TAIL
TWICE    = HEAD + "dv = -1.79567e-03\ndv = 6.048179e-04\n" + TAIL
