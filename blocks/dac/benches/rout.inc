* least dV/dI between adjacent steps of a driven pin
* The caller sets rout_v to the pin voltage at each step and rout_i to the current into
* the pin, and reads rout_kohm. A missing or short vector, steps that do not rise or two
* equal currents end the run with an error, so that a broken sweep prints no figure.
unlet rout_kohm
let rout_valid = 0
let rout_valid = (length(rout_v) gt 1) and (length(rout_v) eq length(rout_i))
if rout_valid eq 0
  echo "Error: rout.inc needs rout_v and rout_i of one length, with two steps or more"
  quit 1
end

let rout_least = 0
let rout_step = 1
while rout_step lt length(rout_v)
  let rout_dv = rout_v[rout_step] - rout_v[rout_step - 1]
  let rout_di = rout_i[rout_step] - rout_i[rout_step - 1]
  if rout_dv le 0
    echo "Error: rout.inc needs rising voltage steps"
    quit 1
  end
  if rout_di eq 0
    echo "Error: rout.inc found no current change between two steps"
    quit 1
  end
  let rout_r = rout_dv / rout_di / 1e3
  if (rout_step eq 1) or (rout_r lt rout_least)
    let rout_least = rout_r
  end
  let rout_step = rout_step + 1
end
let rout_kohm = rout_least
