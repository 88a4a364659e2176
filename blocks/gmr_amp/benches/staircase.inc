* =============================================================================
* staircase.inc : gain and deviation over the input staircase
* =============================================================================
* Leaves slope (V/V), deviation (% of the output swing) and drop (V, the drain
* switch of OUTN at +100 mV) in the plot of the run. Each level is sampled
* 50 ps before its end, on a 50 ps grid.
*
* The first level is read 20.95 ns after CLK rises, past the 20 ns at which
* the settling row takes its settled value, because a reading taken while the
* output still recovers from the turn-on edge bends the fit at -100 mV.

tran 50p 62n 0 100p
linearize v(outp) v(outn) v(xdut.dn)
let out = v(outp) - v(outn)
let inputs = -0.1 + 0.01 * vector(21)
let samples = vector(21)
let level = 0
while level < 21
  let point = floor((21.95e-9 + 2e-9 * level) / 50e-12 + 0.5)
  let samples[level] = out[point]
  let level = level + 1
end
let centred = inputs - mean(inputs)
let slope = mean(centred * (samples - mean(samples))) / mean(centred ^ 2)
let fit = mean(samples) + slope * centred
let deviation = 100 * vecmax(abs(samples - fit)) / (vecmax(samples) - vecmin(samples))
let drain = v(outn) - v(xdut.dn)
let drop = drain[point]
