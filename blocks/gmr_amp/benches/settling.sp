* settling : settling of gmr_amp from the CLK rising edge

.include fixture.inc

* Each settling time runs from the edge's 50 % point to the last sample,
* before CLK falls, at which the differential output lies more than 0.4 %
* away from its settled value for that input: its value 20 ns after the
* single edge at the same input. The excursions of PB and of XP and XN are
* the largest after any edge, PB's against its value just before the edge
* and X's against its value at the end of that CLK-high phase.

.control
.include search.inc
alterparam mode = 2
reset
option temp = $runtemp
tran 10p 260n 0 50p
linearize v(outp) v(outn) v(xdut.pb) v(xdut.xp) v(xdut.xn)
let out = v(outp) - v(outn)
let bias = v(xdut.pb)
let index = vector(length(out))
let xp = v(xdut.xp)
let xn = v(xdut.xn)

* settled values, 20 ns after the single edges
let step = 10e-12
let positive = out[floor(70.01e-9 / step + 0.5)]
let negative = out[floor(145.01e-9 / step + 0.5)]

* edges: 50 % point, end of the CLK-high phase, settled value
let edges = vector(12)
let ends = vector(12)
let settled = vector(12)
let edges[0] = 50.01e-9
let ends[0] = 74.99e-9
let settled[0] = positive
let edges[1] = 125.01e-9
let ends[1] = 149.99e-9
let settled[1] = negative
let period = 0
while period < 10
  let edges[period + 2] = 160.01e-9 + 10e-9 * period
  let ends[period + 2] = 164.99e-9 + 10e-9 * period
  let odd = period - 2 * floor(period / 2)
  let settled[period + 2] = positive * (1 - odd) + negative * odd
  let period = period + 1
end

let worst_pb = 0
let worst_x = 0
let edge = 0
while edge < 12
  let first = floor(edges[edge] / step + 0.5)
  let last = floor(ends[edge] / step + 0.5)
  let window = (index ge first) * (index le last)
  let away = abs(out - settled[edge]) gt 0.004 * abs(settled[edge])
  let outside = vecmax(away * window * index)
  let settle = 0
  if outside ge first
    let settle = 1e9 * (outside + 1 - first) * step
  end
  echo "t_settle_ns = $&settle"
  let before = bias[first - 10]
  let excursion = vecmax(abs(bias - before) * window)
  if excursion > worst_pb
    let worst_pb = excursion
  end
  let excursion = vecmax(abs(xp - xp[last]) * window)
  if excursion > worst_x
    let worst_x = excursion
  end
  let excursion = vecmax(abs(xn - xn[last]) * window)
  if excursion > worst_x
    let worst_x = excursion
  end
  let edge = edge + 1
end
let pb_mv = 1000 * worst_pb
let x_mv = 1000 * worst_x
echo "pb_excursion_mv = $&pb_mv"
echo "x_excursion_mv = $&x_mv"
.endc

.end
