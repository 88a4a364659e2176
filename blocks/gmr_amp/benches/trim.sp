* trim : gain of gmr_amp after the trim search

.include fixture.inc

.control
.include search.inc
echo "trim_code = $code"
echo "gain_vv = $trimmed"
.endc

.end
