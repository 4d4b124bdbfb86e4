* NRZ hold of a gate pair over a window
* The caller sets hold_t, hold_p and hold_n to the time and the two gate voltages of a transient,
* hold_vdd to the supply, and hold_from and hold_to to a window in which the gates should hold. It
* reads hold_mv, the largest deviation in the window of the higher gate from hold_vdd and of the
* lower gate from 0. The higher gate is taken at hold_from. A missing or garbled input, a window
* outside the run, equal gates at hold_from or gates that swap inside the window end the run with
* an error.
unlet hold_mv
let hold_valid = 0
let hold_valid = (length(hold_t) gt 1) and (length(hold_p) eq length(hold_t)) and (length(hold_n) eq length(hold_t))
if hold_valid eq 0
  echo "Error: hold.inc needs hold_t, hold_p and hold_n of one length, with two points or more"
  quit 1
end

let hold_valid = 0
let hold_valid = (length(hold_vdd) eq 1) and (length(hold_from) eq 1) and (length(hold_to) eq 1)
if hold_valid eq 0
  echo "Error: hold.inc needs hold_vdd, hold_from and hold_to, one value each"
  quit 1
end
if hold_vdd le 0
  echo "Error: hold.inc needs a positive hold_vdd"
  quit 1
end

let hold_count = length(hold_t)
let hold_t0 = hold_t[0, hold_count - 2]
let hold_t1 = hold_t[1, hold_count - 1]
if vecmin(hold_t1 - hold_t0) lt 0
  echo "Error: hold.inc needs hold_t in time order"
  quit 1
end

let hold_valid = 0
let hold_valid = (hold_t[0] le hold_from) and (hold_from lt hold_to) and (hold_to le hold_t[hold_count - 1])
if hold_valid eq 0
  echo "Error: hold.inc needs hold_from before hold_to, within the run"
  quit 1
end

* both ends of every segment that touches the window, clipped to it
* The waveforms are linear between points, so the extremes lie on these ends.
let hold_touch = (hold_t1 ge hold_from) and (hold_t0 le hold_to)
let hold_width = hold_t1 - hold_t0
let hold_width = hold_width + (hold_width eq 0)
let hold_start = hold_t0 + (hold_from - hold_t0) * (hold_from gt hold_t0)
let hold_stop = hold_t1 + (hold_to - hold_t1) * (hold_to lt hold_t1)
let hold_a = (hold_start - hold_t0) / hold_width
let hold_b = (hold_stop - hold_t0) / hold_width
let hold_dp = hold_p[1, hold_count - 1] - hold_p[0, hold_count - 2]
let hold_dn = hold_n[1, hold_count - 1] - hold_n[0, hold_count - 2]
let hold_pa = hold_p[0, hold_count - 2] + hold_dp * hold_a
let hold_pb = hold_p[0, hold_count - 2] + hold_dp * hold_b
let hold_na = hold_n[0, hold_count - 2] + hold_dn * hold_a
let hold_nb = hold_n[0, hold_count - 2] + hold_dn * hold_b

* higher gate at hold_from, which is the start of the first touching segment
let hold_index = vector(hold_count - 1)
let hold_first = vecmin(hold_touch * hold_index + (1 - hold_touch) * hold_count)
let hold_side = hold_pa[hold_first] - hold_na[hold_first]
if hold_side eq 0
  echo "Error: hold.inc found both gates at one level at hold_from"
  quit 1
end
let hold_side = 1 - 2 * (hold_side lt 0)

let hold_kept = hold_touch * ((hold_pa - hold_na) * hold_side gt 0) * ((hold_pb - hold_nb) * hold_side gt 0)
if vecmin(hold_kept + (1 - hold_touch)) eq 0
  echo "Error: hold.inc found the gates swapped inside the window"
  quit 1
end

* deviation of the high gate from hold_vdd and of the low gate from 0
let hold_high_a = (hold_pa + hold_na) / 2 + hold_side * (hold_pa - hold_na) / 2
let hold_high_b = (hold_pb + hold_nb) / 2 + hold_side * (hold_pb - hold_nb) / 2
let hold_low_a = (hold_pa + hold_na) / 2 - hold_side * (hold_pa - hold_na) / 2
let hold_low_b = (hold_pb + hold_nb) / 2 - hold_side * (hold_pb - hold_nb) / 2
let hold_worst = abs(hold_high_a - hold_vdd)
let hold_next = abs(hold_high_b - hold_vdd)
let hold_worst = hold_worst + (hold_next - hold_worst) * (hold_next gt hold_worst)
let hold_next = abs(hold_low_a)
let hold_worst = hold_worst + (hold_next - hold_worst) * (hold_next gt hold_worst)
let hold_next = abs(hold_low_b)
let hold_worst = hold_worst + (hold_next - hold_worst) * (hold_next gt hold_worst)
let hold_mv = vecmax(hold_worst * hold_touch) * 1e3
