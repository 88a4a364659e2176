* =============================================================================
* fixture.inc : supply, clock, trim, input and loads of gmr_amp
* =============================================================================

* input common mode that the sizing study chose for the drawn candidate (doc/attempts.rst 1.2)
.param vcm = 0.717

* code: trim code, TRIM3 the most significant bit
* stairs: 1 for the 21-level input staircase under one long CLK-high phase,
* 0 for a 100 MHz CLK with the input toggling every period
.param code = 8
.param stairs = 1
.param high = {stairs * 1u + (1 - stairs) * 4.98n}
.param period = {stairs * 2u + (1 - stairs) * 10n}

vsup VDD 0 {vdd}
vclk CLK 0 pulse(0 {vdd} 1n 20p 20p {high} {period})
vt3 TRIM3 0 {vdd * floor(code / 8)}
vt2 TRIM2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 TRIM1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 TRIM0 0 {vdd * (code - 2 * floor(code / 2))}

* differential input: a staircase from -100 to +100 mV in 10 mV levels of
* 2 ns after 3 ns at the first level, or +-100 mV changing in each CLK-low
* phase, the first amplify phase at +100 mV
vstair stair 0 pwl(
+ 0 -0.1 5n -0.1 5.01n -0.09 7n -0.09 7.01n -0.08 9n -0.08 9.01n -0.07 11n -0.07
+ 11.01n -0.06 13n -0.06 13.01n -0.05 15n -0.05 15.01n -0.04 17n -0.04 17.01n -0.03
+ 19n -0.03 19.01n -0.02 21n -0.02 21.01n -0.01 23n -0.01 23.01n 0 25n 0 25.01n 0.01
+ 27n 0.01 27.01n 0.02 29n 0.02 29.01n 0.03 31n 0.03 31.01n 0.04 33n 0.04 33.01n 0.05
+ 35n 0.05 35.01n 0.06 37n 0.06 37.01n 0.07 39n 0.07 39.01n 0.08 41n 0.08 41.01n 0.09
+ 43n 0.09 43.01n 0.1 45n 0.1 )
vtoggle toggle 0 pulse(0.1 -0.1 8.5n 20p 20p 9.98n 20n)
ed d 0 vol = '{stairs} * v(stair) + (1 - {stairs}) * v(toggle)'
vcm cm 0 {vcm}
ep INP cm d 0 0.5
en INN cm d 0 -0.5

xdut VDD 0 INP INN OUTP OUTN CLK TRIM3 TRIM2 TRIM1 TRIM0 gmr_amp

* load of the specification, ideal in the testbench
cp OUTP 0 200f
cn OUTN 0 200f
