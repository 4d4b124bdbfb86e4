* departure of a node at one instant from its value at a later, settled one
* The caller sets departure_t and departure_v to the time and voltage of a transient, departure_at
* to the instant of the departure and departure_ref to a later instant where the node counts as
* settled. It reads departure_mv, the difference of the two values in mV, without its sign, each
* value placed by linear interpolation. A missing or garbled input, an instant outside the run or
* the two instants out of order end the run with an error.
unlet departure_mv
let departure_valid = 0
let departure_valid = (length(departure_t) gt 1) and (length(departure_v) eq length(departure_t))
if departure_valid eq 0
  echo "Error: departure.inc needs departure_t and departure_v of one length, with two points or more"
  quit 1
end

let departure_valid = 0
let departure_valid = (length(departure_at) eq 1) and (length(departure_ref) eq 1)
if departure_valid eq 0
  echo "Error: departure.inc needs departure_at and departure_ref, one value each"
  quit 1
end

let departure_count = length(departure_t)
let departure_t0 = departure_t[0, departure_count - 2]
let departure_t1 = departure_t[1, departure_count - 1]
if vecmin(departure_t1 - departure_t0) lt 0
  echo "Error: departure.inc needs departure_t in time order"
  quit 1
end

let departure_valid = 0
let departure_valid = (departure_t[0] le departure_at) and (departure_at lt departure_ref) and (departure_ref le departure_t[departure_count - 1])
if departure_valid eq 0
  echo "Error: departure.inc needs departure_at before departure_ref, within the run"
  quit 1
end

* each instant on the last segment that starts at or before it
let departure_index = vector(departure_count - 1)
let departure_width = departure_t1 - departure_t0
let departure_width = departure_width + (departure_width eq 0)
let departure_v0 = departure_v[0, departure_count - 2]
let departure_slope = (departure_v[1, departure_count - 1] - departure_v0) / departure_width
let departure_k = vecmax((departure_t0 le departure_at) * departure_index)
let departure_moved = departure_v0[departure_k] + departure_slope[departure_k] * (departure_at - departure_t0[departure_k])
let departure_k = vecmax((departure_t0 le departure_ref) * departure_index)
let departure_settled = departure_v0[departure_k] + departure_slope[departure_k] * (departure_ref - departure_t0[departure_k])
let departure_mv = abs(departure_moved - departure_settled) * 1e3
