* latest less earliest of a set of switching instants
* The caller sets spread_instants to two or more instants in seconds, and reads spread_ps. Fewer
* than two instants end the run with an error.
unlet spread_ps
let spread_valid = 0
let spread_valid = length(spread_instants) gt 1
if spread_valid eq 0
  echo "Error: spread.inc needs spread_instants, two instants or more"
  quit 1
end
let spread_ps = (vecmax(spread_instants) - vecmin(spread_instants)) * 1e12
