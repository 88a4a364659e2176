* capacitors : ratio of the two halves of the cap_cmim array test cells

* Ratio errors are rounded to 1e-4 %.
* Every top plate net is measured in its own copy of the cell, so that the
* AC drive of one half leaves the other at AC ground and their coupling
* counts once on each side. The bottom plate is held at the supply, the top
* plates and VSS at 0 V.

vbot bot 0 {vdd}

* -----------------------------------------------------------------------------
* Arrays: CA CB BOT VSS
* -----------------------------------------------------------------------------

vs1 s1 0 dc 0 ac 1
vs2 s2 0 dc 0 ac 1
xs1 s1 0 bot 0 cap_2x2
xs2 0 s2 bot 0 cap_2x2

vl1 l1 0 dc 0 ac 1
vl2 l2 0 dc 0 ac 1
xl1 l1 0 bot 0 cap_4x4
xl2 0 l2 bot 0 cap_4x4

.control
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6

foreach cell s l
  let ca = abs(imag(v{$cell}1#branch)) / omega
  let cb = abs(imag(v{$cell}2#branch)) / omega
  let error = floor(1e6 * (ca / cb - 1) + 0.5) / 1e4
  let caps = vector(2)
  let caps[0] = ca * 1e15
  let caps[1] = cb * 1e15
  echo "ratio_error_pct = $&error"
  echo $cell CA CB fF $&caps
end
.endc

.end
