* =============================================================================
* search.inc : trim code search at 27 C and 1.2 V
* =============================================================================
* Binary search of four steps on the staircase gain, then the kept code and
* its upper neighbour compared, the one closer to 4 V/V kept (the lower on a
* tie). Leaves the code in $code and its gain in $trimmed, and restores the
* run's temperature and supply.
*
* The kept code is the last trial at or below 4 V/V and its upper neighbour
* the last trial above (-1 while there is none), so the comparison needs no run of its own unless no
* trial lands at or below 4 V/V. A reset takes the temperature back to the
* deck's, so it is set again after each one.

set runtemp = $temp
let runvdd = @vsup[dc]
set runvdd = $&runvdd
alterparam vdd = 1.2

set code = 0
set trimmed = -1
set above = -1
foreach bit 8 4 2 1
  let trial = $code + $bit
  set trial = $&trial
  alterparam code = $trial
  reset
  option temp = 27
  .include staircase.inc
  if slope <= 4.0
    set code = $trial
    set trimmed = $&slope
  else
    set above = $&slope
  end
  destroy all
end

* no trial at or below 4 V/V: code 0 is measured
if $trimmed < 0
  alterparam code = 0
  reset
  option temp = 27
  .include staircase.inc
  set trimmed = $&slope
  destroy all
end

if $above > 0
  let upper = $code + 1
  if abs($above - 4.0) < abs($trimmed - 4.0)
    set code = $&upper
    set trimmed = $above
  end
end

alterparam code = $code
alterparam vdd = $runvdd
reset
option temp = $runtemp
