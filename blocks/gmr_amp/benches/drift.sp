* drift : gain of gmr_amp at the run's temperature and supply, trim code held

.include fixture.inc

.control
.include search.inc
.include staircase.inc
let drift = 100 * (slope / $trimmed - 1)
echo "trim_code = $code"
echo "gain_vv = $&slope"
echo "drift_pct = $&drift"
.endc

.end
