* linearity : deviation of gmr_amp from its best-fit line over +-100 mV

.include fixture.inc

.control
.include search.inc
.include staircase.inc
let millivolts = 1000 * drop
echo "trim_code = $code"
echo "gain_vv = $&slope"
echo "deviation_pct = $&deviation"
echo "switch_drop_mv = $&millivolts"
.endc

.end
