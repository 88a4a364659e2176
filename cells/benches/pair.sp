* pair : gate and drain capacitance imbalance of the pair test cells

* Imbalances are rounded to 1e-4 %, the resolution of the AC current.
* Every net is measured in its own copy of the cell, so that the AC drive
* of one net leaves its partner at AC ground and their coupling counts once
* on each side. Gates are biased for saturation, drains at the supply rail.

.param vgn   = 0.75
.param vgp   = {vdd - 0.75}

vsup sup 0 {vdd}
vbn  gbn 0 {vgn}
vbp  gbp 0 {vgp}

* -----------------------------------------------------------------------------
* NMOS pairs: OUTN INP TAIL OUTP INN VSS
* -----------------------------------------------------------------------------

vna1 na1 gbn dc 0 ac 1
vna2 na2 gbn dc 0 ac 1
vna3 na3 sup dc 0 ac 1
vna4 na4 sup dc 0 ac 1
xna1 sup na1 0 sup gbn 0 pair_n_abba
xna2 sup gbn 0 sup na2 0 pair_n_abba
xna3 na3 gbn 0 sup gbn 0 pair_n_abba
xna4 sup gbn 0 na4 gbn 0 pair_n_abba

vnc1 nc1 gbn dc 0 ac 1
vnc2 nc2 gbn dc 0 ac 1
vnc3 nc3 sup dc 0 ac 1
vnc4 nc4 sup dc 0 ac 1
xnc1 sup nc1 0 sup gbn 0 pair_n_cross
xnc2 sup gbn 0 sup nc2 0 pair_n_cross
xnc3 nc3 gbn 0 sup gbn 0 pair_n_cross
xnc4 sup gbn 0 nc4 gbn 0 pair_n_cross

vns1 ns1 gbn dc 0 ac 1
vns2 ns2 gbn dc 0 ac 1
vns3 ns3 sup dc 0 ac 1
vns4 ns4 sup dc 0 ac 1
xns1 sup ns1 0 sup gbn 0 pair_n_short
xns2 sup gbn 0 sup ns2 0 pair_n_short
xns3 ns3 gbn 0 sup gbn 0 pair_n_short
xns4 sup gbn 0 ns4 gbn 0 pair_n_short

* -----------------------------------------------------------------------------
* PMOS pair: OUTN INP TAIL OUTP INN VDD
* -----------------------------------------------------------------------------

vpa1 pa1 gbp dc 0 ac 1
vpa2 pa2 gbp dc 0 ac 1
vpa3 pa3 0 dc 0 ac 1
vpa4 pa4 0 dc 0 ac 1
xpa1 0 pa1 sup 0 gbp sup pair_p_abba
xpa2 0 gbp sup 0 pa2 sup pair_p_abba
xpa3 pa3 gbp sup 0 gbp sup pair_p_abba
xpa4 0 gbp sup pa4 gbp sup pair_p_abba

.control
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6

foreach cell na nc ns pa
  let c1 = abs(imag(v{$cell}1#branch)) / omega
  let c2 = abs(imag(v{$cell}2#branch)) / omega
  let c3 = abs(imag(v{$cell}3#branch)) / omega
  let c4 = abs(imag(v{$cell}4#branch)) / omega
  let gate = floor(2e6 * abs(c1 - c2) / (c1 + c2) + 0.5) / 1e4
  let drain = floor(2e6 * abs(c3 - c4) / (c3 + c4) + 0.5) / 1e4
  let caps = vector(4)
  let caps[0] = c1 * 1e15
  let caps[1] = c2 * 1e15
  let caps[2] = c3 * 1e15
  let caps[3] = c4 * 1e15
  echo "gate_cap_imbalance_pct = $&gate"
  echo "drain_cap_imbalance_pct = $&drain"
  echo $cell INP INN OUTN OUTP fF $&caps
end
.endc

.end
