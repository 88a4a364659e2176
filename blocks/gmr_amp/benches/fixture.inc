* =============================================================================
* fixture.inc : supply, clock, trim, input and loads of gmr_amp
* =============================================================================

* input common mode that the sizing study chose for the drawn candidate (doc/attempts.rst 1.2)
.param vcm = 0.717

* code: trim code, TRIM3 the most significant bit
* mode 0: one long CLK-high phase from 1 ns under the 21-level input staircase
* mode 1: a 100 MHz CLK from 1 ns, the input changing in each CLK-low phase
* mode 2: single edges at 50 and 125 ns after 50 ns of CLK low, at +100 and
*         -100 mV, then ten 100 MHz periods from 160 ns, input alternating
.param code = 8
.param mode = 0
.param staircase = {mode == 0 ? 1 : 0}
.param clocked = {mode == 1 ? 1 : 0}
.param edged = {mode == 2 ? 1 : 0}

vsup VDD 0 {vdd}
vt3 TRIM3 0 {vdd * floor(code / 8)}
vt2 TRIM2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 TRIM1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 TRIM0 0 {vdd * (code - 2 * floor(code / 2))}

* clock shapes of one volt, scaled to the supply. ngspice reads only one
* comparison inside the braces of an expression, so each mode has its own
* parameter.
vlong long 0 pulse(0 1 1n 20p 20p 1u 2u)
vfast fast 0 pulse(0 1 1n 20p 20p 4.98n 10n)
vsingle single 0 pwl(0 0 50n 0 50.02n 1 75n 1 75.02n 0 125n 0 125.02n 1 150n 1 150.02n 0)
vburst burst 0 pulse(0 1 160n 20p 20p 4.98n 10n)
bclk CLK 0 v = v(VDD) * ({staircase} * v(long) + {clocked} * v(fast)
+ + {edged} * (v(single) + v(burst)))

* differential input: a staircase from -100 to +100 mV in 10 mV levels of
* 2 ns, the first held until 21 ns after CLK rises (mode 0), or +-100 mV
* changing in each CLK-low phase, the first amplify phase at +100 mV (modes 1
* and 2)
vstair stair 0 pwl(
+ 0 -0.1 22n -0.1 22.01n -0.09 24n -0.09 24.01n -0.08 26n -0.08 26.01n -0.07
+ 28n -0.07 28.01n -0.06 30n -0.06 30.01n -0.05 32n -0.05 32.01n -0.04 34n -0.04
+ 34.01n -0.03 36n -0.03 36.01n -0.02 38n -0.02 38.01n -0.01 40n -0.01 40.01n 0
+ 42n 0 42.01n 0.01 44n 0.01 44.01n 0.02 46n 0.02 46.01n 0.03 48n 0.03 48.01n 0.04
+ 50n 0.04 50.01n 0.05 52n 0.05 52.01n 0.06 54n 0.06 54.01n 0.07 56n 0.07
+ 56.01n 0.08 58n 0.08 58.01n 0.09 60n 0.09 60.01n 0.1 62n 0.1 )
vtoggle toggle 0 pulse(0.1 -0.1 8.5n 20p 20p 9.98n 20n)
vedges edges 0 pwl(0 0.1 100n 0.1 100.02n -0.1 157.5n -0.1 157.52n 0.1)
valternate alternate 0 pulse(0 -0.2 167.5n 20p 20p 9.98n 20n)
ed d 0 vol = '{staircase} * v(stair) + {clocked} * v(toggle)
+ + {edged} * (v(edges) + v(alternate))'
vcm cm 0 {vcm}
ep INP cm d 0 0.5
en INN cm d 0 -0.5

xdut VDD 0 INP INN OUTP OUTN CLK TRIM3 TRIM2 TRIM1 TRIM0 gmr_amp

* load of the specification, ideal in the testbench
cp OUTP 0 200f
cn OUTN 0 200f
