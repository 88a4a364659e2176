* headroom : saturation margins of gmr_amp at full scale

.include fixture.inc

* VDS - VDSsat of every device of the signal path and the follower sources
* at +100 mV (the staircase's last level), after the trim search, and the
* squarer's overdrive 2 ID / gm at 0 mV (its middle level). Device names are
* the schematic's, so the bench runs on the schematic only. The follower
* source and its cascode are read on the N side, whose shunt gate, and so
* whose follower drain, sits highest at +100 mV.

.control
.include search.inc
save v(outp) v(outn) v(xdut.dn) v(xdut.dp) v(xdut.xp) v(xdut.xn) v(xdut.fp) v(xdut.fn)
+ v(xdut.lsp) v(xdut.lsn) v(vdd)
+ @n.xdut.xma.nsg13_lv_nmos[vdss] @n.xdut.xmb.nsg13_lv_nmos[vdss]
+ @n.xdut.xmsp.nsg13_lv_nmos[vdss] @n.xdut.xmsn.nsg13_lv_nmos[vdss]
+ @n.xdut.xmfp.nsg13_lv_nmos[vdss] @n.xdut.xmfn.nsg13_lv_nmos[vdss]
+ @n.xdut.xmlp0.nsg13_lv_pmos[vdss] @n.xdut.xmln0.nsg13_lv_pmos[vdss]
+ @n.xdut.xmcp.nsg13_lv_pmos[vdss] @n.xdut.xmcn.nsg13_lv_pmos[vdss]
+ @n.xdut.xma.nsg13_lv_nmos[ids] @n.xdut.xma.nsg13_lv_nmos[gm]
tran 50p 62n 0 100p
let squarer = v(xdut.dn) - v(xdut.xn) - @n.xdut.xma.nsg13_lv_nmos[vdss]
let squarer_low = v(xdut.dp) - v(xdut.xp) - @n.xdut.xmb.nsg13_lv_nmos[vdss]
let shunt = v(xdut.xn) - @n.xdut.xmsn.nsg13_lv_nmos[vdss]
let shunt_low = v(xdut.xp) - @n.xdut.xmsp.nsg13_lv_nmos[vdss]
let follower_rising = v(xdut.fp) - v(xdut.xp) - @n.xdut.xmfp.nsg13_lv_nmos[vdss]
let follower_falling = v(xdut.fn) - v(xdut.xn) - @n.xdut.xmfn.nsg13_lv_nmos[vdss]
let source = v(vdd) - v(xdut.lsn) - abs(@n.xdut.xmln0.nsg13_lv_pmos[vdss])
let cascode = v(xdut.lsn) - v(xdut.fn) - abs(@n.xdut.xmcn.nsg13_lv_pmos[vdss])
let overdrive = 2 * @n.xdut.xma.nsg13_lv_nmos[ids] / @n.xdut.xma.nsg13_lv_nmos[gm]
foreach name squarer squarer_low shunt shunt_low follower_rising follower_falling source cascode
  meas tran margin find $name at=61.95n
  let millivolts = 1000 * margin
  echo "{$name}_mv = $&millivolts"
end
meas tran middle find overdrive at=41.95n
let millivolts = 1000 * middle
echo "vov0_mv = $&millivolts"
.endc

.end
