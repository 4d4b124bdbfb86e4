* last entry of a current into its final value plus or minus 1 % of the step
* The caller sets settle_t and settle_i to the time and current of a transient that starts at
* rest before the edge, settle_edge to the 50 % point of the edge, and settle_from and settle_to
* to the window whose mean is the final value. It reads settle_ps, from settle_edge to the last
* entry into the band up to settle_to. A missing vector, a window out of order, no step or a
* current still outside the band at settle_to end the run with an error, so that no figure is printed.
unlet settle_ps
let settle_valid = 0
let settle_valid = (length(settle_t) gt 1) and (length(settle_t) eq length(settle_i))
if settle_valid eq 0
  echo "Error: settle.inc needs settle_t and settle_i of one length, with two points or more"
  quit 1
end

let settle_count = length(settle_t)
let settle_valid = 0
let settle_valid = (settle_t[0] lt settle_edge) and (settle_edge lt settle_from) and (settle_from lt settle_to) and (settle_to le settle_t[settle_count - 1])
if settle_valid eq 0
  echo "Error: settle.inc needs the edge, then settle_from before settle_to, within the run"
  quit 1
end

* final value, the time-weighted mean over the window
let settle_area = 0
let settle_k = 1
while settle_k lt settle_count
  let settle_start = settle_t[settle_k - 1]
  let settle_stop = settle_t[settle_k]
  if settle_start lt settle_from
    let settle_start = settle_from
  end
  if settle_stop gt settle_to
    let settle_stop = settle_to
  end
  if settle_stop gt settle_start
    let settle_slope = (settle_i[settle_k] - settle_i[settle_k - 1]) / (settle_t[settle_k] - settle_t[settle_k - 1])
    let settle_middle = settle_i[settle_k - 1] + settle_slope * ((settle_start + settle_stop) / 2 - settle_t[settle_k - 1])
    let settle_area = settle_area + (settle_stop - settle_start) * settle_middle
  end
  let settle_k = settle_k + 1
end
let settle_final = settle_area / (settle_to - settle_from)

* step from the first point
let settle_step = settle_final - settle_i[0]
if abs(settle_step) le 1e-9 * (abs(settle_final) + abs(settle_i[0]))
  echo "Error: settle.inc found no step between the first point and the final value"
  quit 1
end

* last point outside the band between the edge and settle_to
let settle_band = 0.01 * abs(settle_step)
let settle_index = vector(settle_count) + 1
let settle_outside = (abs(settle_i - settle_final) gt settle_band) and (settle_t ge settle_edge) and (settle_t le settle_to)
let settle_last = vecmax(settle_outside * settle_index) - 1
let settle_end = vecmax((settle_t le settle_to) * settle_index) - 1
if settle_last lt 0
  echo "Error: settle.inc found the current inside the band from the edge on"
  quit 1
end
if settle_last ge settle_end
  echo "Error: settle.inc found the current outside the band at settle_to"
  quit 1
end

* entry between that point and the next, on the side it left from
let settle_level = settle_final - settle_band
if settle_i[settle_last] gt settle_final
  let settle_level = settle_final + settle_band
end
let settle_t0 = settle_t[settle_last]
let settle_t1 = settle_t[settle_last + 1]
let settle_i0 = settle_i[settle_last]
let settle_i1 = settle_i[settle_last + 1]
let settle_ps = (settle_t0 + (settle_t1 - settle_t0) * (settle_level - settle_i0) / (settle_i1 - settle_i0) - settle_edge) * 1e12
