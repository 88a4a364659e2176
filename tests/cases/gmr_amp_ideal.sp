* =============================================================================
* gmr_amp_ideal.sp : behavioural gmr_amp for the bench tests
* =============================================================================
* The gain is gain0 + gainstep * code, scaled by tc per C from 27 C and by
* sc per V from 1.2 V, with a cubic term cubic * vd^3, while CLK is high;
* while CLK is low both outputs rest at 0.8 V. The drain node DN sits a fixed
* 20 mV below OUTN. VDD draws 100 uA at
* 1.2 V through a resistor and 200 uA more while CLK is high. At each rising
* edge PB steps up by 5 mV after a positive input and by 10 mV after a
* negative one, and XP and XN step by 20 mV and 10 mV through 0.2 ns.

.subckt gmr_amp VDD VSS INP INN OUTP OUTN CLK TRIM3 TRIM2 TRIM1 TRIM0
.param gain0 = 3.6 gainstep = 0.05 tc = 0 sc = 0 cubic = 0

bcode code VSS v = 8 * u(v(TRIM3) - v(VDD) / 2) + 4 * u(v(TRIM2) - v(VDD) / 2)
+ + 2 * u(v(TRIM1) - v(VDD) / 2) + u(v(TRIM0) - v(VDD) / 2)
bvd vd VSS v = v(INP) - v(INN)
bdiff diff VSS v = (gain0 + gainstep * v(code)) * (1 + tc * (temper - 27))
+ * (1 + sc * (v(VDD) - 1.2)) * v(vd) + cubic * v(vd) * v(vd) * v(vd)

bhigh high VSS v = u(v(CLK) - v(VDD) / 2)
bp OUTP VSS v = 0.8 + v(high) * v(diff) / 2
bn OUTN VSS v = 0.8 - v(high) * v(diff) / 2
bd DN VSS v = v(OUTN) - 0.02

bpb PB VSS v = 0.6 + v(high) * (0.01 - 0.005 * u(v(vd)))
bxp xps VSS v = 0.3 + 0.02 * v(high)
bxn xns VSS v = 0.3 + 0.01 * v(high)
rxp xps XP 1k
rxn xns XN 1k
cxp XP VSS 0.2p
cxn XN VSS 0.2p

rbias VDD VSS 12k
bclock VDD VSS i = 200u * u(v(CLK) - v(VDD) / 2)
.ends
