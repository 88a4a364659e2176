* offset : input-referred offset of gmr_amp after the trim search

.include fixture.inc

* The offset is the input at which the best-fit line through the staircase
* crosses zero, with the code that the search kept in this sample.

.control
.include search.inc
.include staircase.inc
let millivolts = -1000 * mean(samples) / slope
echo "trim_code = $code"
echo "vos_mv = $&millivolts"
.endc

.end
