* single zero crossing of a differential pair inside a window
* The caller sets cross_t, cross_p and cross_n to the time and the two voltages of a transient,
* cross_ref to the 50 % point of the clock edge, and cross_from and cross_to to the window. It
* reads cross_ps, from cross_ref to the zero crossing of cross_p - cross_n, and cross_v, the common
* level at that instant. A missing or garbled input, a window outside the run, no crossing or more
* than one crossing in the window end the run with an error, so that a glitch prints no figure.
unlet cross_ps
unlet cross_v
let cross_valid = 0
let cross_valid = (length(cross_t) gt 1) and (length(cross_p) eq length(cross_t)) and (length(cross_n) eq length(cross_t))
if cross_valid eq 0
  echo "Error: crossing.inc needs cross_t, cross_p and cross_n of one length, with two points or more"
  quit 1
end

let cross_valid = 0
let cross_valid = (length(cross_ref) eq 1) and (length(cross_from) eq 1) and (length(cross_to) eq 1)
if cross_valid eq 0
  echo "Error: crossing.inc needs cross_ref, cross_from and cross_to, one value each"
  quit 1
end

let cross_count = length(cross_t)
let cross_t0 = cross_t[0, cross_count - 2]
let cross_t1 = cross_t[1, cross_count - 1]
if vecmin(cross_t1 - cross_t0) lt 0
  echo "Error: crossing.inc needs cross_t in time order"
  quit 1
end

let cross_valid = 0
let cross_valid = (cross_t[0] le cross_from) and (cross_from lt cross_to) and (cross_to le cross_t[cross_count - 1])
if cross_valid eq 0
  echo "Error: crossing.inc needs cross_from before cross_to, within the run"
  quit 1
end

* sign changes of p - n, each placed by linear interpolation
let cross_d = cross_p - cross_n
let cross_d0 = cross_d[0, cross_count - 2]
let cross_d1 = cross_d[1, cross_count - 1]
let cross_change = (cross_d0 gt 0) ne (cross_d1 gt 0)
let cross_fraction = cross_d0 / (cross_d0 - cross_d1 + (cross_d0 eq cross_d1))
let cross_at = cross_t0 + (cross_t1 - cross_t0) * cross_fraction
let cross_inside = cross_change and (cross_at ge cross_from) and (cross_at le cross_to)
let cross_found = mean(cross_inside) * length(cross_inside)
if cross_found lt 0.5
  echo "Error: crossing.inc found no zero crossing of cross_p - cross_n in the window"
  quit 1
end
if cross_found gt 1.5
  echo "Error: crossing.inc found $&cross_found zero crossings of cross_p - cross_n in the window, where one is expected"
  quit 1
end

* the one crossing
let cross_index = vector(cross_count - 1) + 1
let cross_k = vecmax(cross_inside * cross_index) - 1
let cross_common = (cross_p + cross_n) / 2
let cross_ps = (cross_at[cross_k] - cross_ref) * 1e12
let cross_v = cross_common[cross_k] + (cross_common[cross_k + 1] - cross_common[cross_k]) * cross_fraction[cross_k]
