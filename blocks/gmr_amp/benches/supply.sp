* supply : average VDD current of gmr_amp at 100 MHz

.include fixture.inc

* Ten periods from the first rising edge at 1 ns, the input changing in each
* CLK-low phase, with the run's trim code.

.control
.include search.inc
alterparam mode = 1
reset
option temp = $runtemp
tran 20p 101n 0 20p
meas tran current avg i(vsup) from=1n to=101n
let microamps = -1e6 * current
echo "trim_code = $code"
echo "idd_avg_ua = $&microamps"
.endc

.end
