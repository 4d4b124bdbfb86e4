* time-weighted mean of a waveform over a window
* The caller sets mean_t and mean_y to the time and value of a transient, and mean_from and
* mean_to to the window, whole periods where the waveform is periodic. It reads mean_value. A
* missing or garbled input or a window outside the run ends the run with an error.
unlet mean_value
let mean_valid = 0
let mean_valid = (length(mean_t) gt 1) and (length(mean_y) eq length(mean_t))
if mean_valid eq 0
  echo "Error: mean.inc needs mean_t and mean_y of one length, with two points or more"
  quit 1
end

let mean_valid = 0
let mean_valid = (length(mean_from) eq 1) and (length(mean_to) eq 1)
if mean_valid eq 0
  echo "Error: mean.inc needs mean_from and mean_to, one value each"
  quit 1
end

let mean_count = length(mean_t)
let mean_t0 = mean_t[0, mean_count - 2]
let mean_t1 = mean_t[1, mean_count - 1]
if vecmin(mean_t1 - mean_t0) lt 0
  echo "Error: mean.inc needs mean_t in time order"
  quit 1
end

let mean_valid = 0
let mean_valid = (mean_t[0] le mean_from) and (mean_from lt mean_to) and (mean_to le mean_t[mean_count - 1])
if mean_valid eq 0
  echo "Error: mean.inc needs mean_from before mean_to, within the run"
  quit 1
end

* trapezoids of every segment, clipped to the window
let mean_width = mean_t1 - mean_t0
let mean_width = mean_width + (mean_width eq 0)
let mean_start = mean_t0 + (mean_from - mean_t0) * (mean_from gt mean_t0)
let mean_stop = mean_t1 + (mean_to - mean_t1) * (mean_to lt mean_t1)
let mean_span = (mean_stop - mean_start) * (mean_stop gt mean_start)
let mean_y0 = mean_y[0, mean_count - 2]
let mean_slope = (mean_y[1, mean_count - 1] - mean_y0) / mean_width
let mean_middle = mean_y0 + mean_slope * ((mean_start + mean_stop) / 2 - mean_t0)
let mean_area = mean(mean_span * mean_middle) * (mean_count - 1)
let mean_value = mean_area / (mean_to - mean_from)
