* startup : start-up of gmr_amp from a 1 us supply ramp

* Every node starts at 0 V and VDD ramps to {vdd} in 1 us, with CLK and
* TRIM3 tied to VDD (code 8) and both inputs at the common mode scaled to
* the ramp. The start-up time runs from the end of the ramp until the
* current of the follower MFP stays within 1 % of its value at 3 us. A
* second run, started from the operating point at full supply, gives the
* running current IB. The run fails, by printing a start-up time past any
* limit, unless the settled current agrees with IB within 1 % and IB lies
* within a factor of 2 of its design value. The current is read from the
* schematic's device, so the bench runs on the schematic only.

.param ramp = 1

.param vcm = 0.717
vsup VDD 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})
bclk CLK 0 v = v(VDD)
btrim TRIM3 0 v = v(VDD)
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0
bcm INP 0 v = {vcm / vdd} * v(VDD)
vsame INN INP 0
xdut VDD 0 INP INN OUTP OUTN CLK TRIM3 TRIM2 TRIM1 TRIM0 gmr_amp
cp OUTP 0 200f
cn OUTN 0 200f

.control
save @n.xdut.xmfp.nsg13_lv_nmos[ids]
tran 1n 3u 0 2n uic
linearize @n.xdut.xmfp.nsg13_lv_nmos[ids]
let current = @n.xdut.xmfp.nsg13_lv_nmos[ids]
let index = vector(length(current))
let settled = current[length(current) - 1]
let after = index ge floor(1e-6 / 1e-9 + 0.5)
let away = abs(current - settled) gt 0.01 * abs(settled)
let outside = vecmax(away * after * index)
let start = 0
if outside ge floor(1e-6 / 1e-9 + 0.5)
  let start = (outside + 1) - 1000
end
set settled = $&settled
set start = $&start
destroy all

alterparam ramp = 0
reset
save @n.xdut.xmfp.nsg13_lv_nmos[ids]
tran 1n 100n 0 2n
meas tran running find @n.xdut.xmfp.nsg13_lv_nmos[ids] at=100n
* IB at tt, 27 C, 1.2 V, code 8, from this bench's running point
let design = running / 39.5e-6
let ratio = $settled / running
let start = $start
let microamps = 1e6 * running
echo "ib_running_ua = $&microamps"
echo "ib_ratio_to_running = $&ratio"
echo "ib_ratio_to_design = $&design"
if abs(ratio - 1) > 0.01
  echo "start-up settled away from the running point"
  let start = 1e6
end
if (design < 0.5) | (design > 2)
  echo "running current far from its design value"
  let start = 1e6
end
echo "t_start_ns = $&start"
.endc

.end
