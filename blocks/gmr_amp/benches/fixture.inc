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
* 2 ns after 3 ns at the first level (mode 0), or +-100 mV changing in each
* CLK-low phase, the first amplify phase at +100 mV (modes 1 and 2)
vstair stair 0 pwl(
+ 0 -0.1 5n -0.1 5.01n -0.09 7n -0.09 7.01n -0.08 9n -0.08 9.01n -0.07 11n -0.07
+ 11.01n -0.06 13n -0.06 13.01n -0.05 15n -0.05 15.01n -0.04 17n -0.04 17.01n -0.03
+ 19n -0.03 19.01n -0.02 21n -0.02 21.01n -0.01 23n -0.01 23.01n 0 25n 0 25.01n 0.01
+ 27n 0.01 27.01n 0.02 29n 0.02 29.01n 0.03 31n 0.03 31.01n 0.04 33n 0.04 33.01n 0.05
+ 35n 0.05 35.01n 0.06 37n 0.06 37.01n 0.07 39n 0.07 39.01n 0.08 41n 0.08 41.01n 0.09
+ 43n 0.09 43.01n 0.1 45n 0.1 )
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
