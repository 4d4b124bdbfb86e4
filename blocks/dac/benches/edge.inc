* first crossing of a level in one direction inside a window
* The caller sets edge_t and edge_v to the time and voltage of a transient, edge_level to the
* level, edge_sense to 1 for a rising or -1 for a falling crossing, edge_ref to the 50 % point of
* the clock edge, and edge_from and edge_to to the window. It reads edge_ps, from edge_ref to the
* first crossing in that direction. A missing or garbled input, a window outside the run or no
* crossing in that direction in the window end the run with an error.
unlet edge_ps
let edge_valid = 0
let edge_valid = (length(edge_t) gt 1) and (length(edge_v) eq length(edge_t))
if edge_valid eq 0
  echo "Error: edge.inc needs edge_t and edge_v of one length, with two points or more"
  quit 1
end

let edge_valid = 0
let edge_valid = (length(edge_level) eq 1) and (length(edge_sense) eq 1) and (length(edge_ref) eq 1) and (length(edge_from) eq 1) and (length(edge_to) eq 1)
if edge_valid eq 0
  echo "Error: edge.inc needs edge_level, edge_sense, edge_ref, edge_from and edge_to, one value each"
  quit 1
end
if (edge_sense ne 1) and (edge_sense ne -1)
  echo "Error: edge.inc needs edge_sense of 1 (rising) or -1 (falling)"
  quit 1
end

let edge_count = length(edge_t)
let edge_t0 = edge_t[0, edge_count - 2]
let edge_t1 = edge_t[1, edge_count - 1]
if vecmin(edge_t1 - edge_t0) lt 0
  echo "Error: edge.inc needs edge_t in time order"
  quit 1
end

let edge_valid = 0
let edge_valid = (edge_t[0] le edge_from) and (edge_from lt edge_to) and (edge_to le edge_t[edge_count - 1])
if edge_valid eq 0
  echo "Error: edge.inc needs edge_from before edge_to, within the run"
  quit 1
end

* crossings in the given direction, each placed by linear interpolation
let edge_past = (edge_v - edge_level) * edge_sense gt 0
let edge_v0 = edge_v[0, edge_count - 2]
let edge_v1 = edge_v[1, edge_count - 1]
let edge_crossing = (edge_past[0, edge_count - 2] eq 0) and edge_past[1, edge_count - 1]
let edge_at = edge_t0 + (edge_t1 - edge_t0) * (edge_level - edge_v0) / (edge_v1 - edge_v0 + (edge_v1 eq edge_v0))
let edge_inside = edge_crossing and (edge_at ge edge_from) and (edge_at le edge_to)
if vecmax(edge_inside) eq 0
  echo "Error: edge.inc found no crossing of edge_level in the edge_sense direction in the window"
  quit 1
end

let edge_index = vector(edge_count - 1)
let edge_k = vecmin(edge_inside * edge_index + (1 - edge_inside) * edge_count)
let edge_ps = (edge_at[edge_k] - edge_ref) * 1e12
