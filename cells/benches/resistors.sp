* resistors : ratio error of the interdigitated rppd array test cells

* Both resistors of a cell are driven from the same two nodes, so that they
* see the same voltages to the substrate and the ratio holds no bias term.
* Tolerances are tightened so that the solver's own error stays far below
* the ratio errors of the series cells, which are near 1e-6 %.

.options reltol=1e-9 abstol=1e-18 vntol=1e-12
.param vdrop = 0.1

vhigh high 0 {vdd}
vlow  low  0 {vdd - vdrop}

* -----------------------------------------------------------------------------
* Arrays: RA1 RA2 RB1 RB2 VSS
* -----------------------------------------------------------------------------

vs2a high s2a 0
vs2b high s2b 0
xs2 s2a low s2b low 0 res_series2

vs4a high s4a 0
vs4b high s4b 0
xs4 s4a low s4b low 0 res_series4

vp2a high p2a 0
vp2b high p2b 0
xp2 p2a low p2b low 0 res_parallel2

.control
op
let drop = v(high) - v(low)

foreach cell s2 s4 p2
  let ra = drop / v{$cell}a#branch
  let rb = drop / v{$cell}b#branch
  let error = 100 * (ra / rb - 1)
  let ohms = vector(2)
  let ohms[0] = ra
  let ohms[1] = rb
  echo "ratio_error_pct = $&error"
  echo $cell RA RB ohm $&ohms
end
.endc

.end
