* settling, gate crossings, spread and bias departures of the steps from code 0 to 3 and back
* The caller runs codes 0, 3 and 0 from the clock edge at 1 ns, each held three edges, with the
* meters vpinp and vpinn at the pins, and sets step_swp and step_swn to the switch-gate nodes less
* their unit number and step_vb and step_vcas to the bias nodes. It prints the figures. A name left
* unset or naming no vector ends the run with an error, so that no figure is printed.
let step_named = $?step_swp + $?step_swn + $?step_vb + $?step_vcas
if step_named lt 4
  echo "Error: step.inc needs step_swp, step_swn, step_vb and step_vcas, the probed node names"
  quit 1
end

* differential current sunk at the pins, outp less outn
let step_current = i(vpinp) - i(vpinn)
let step_point = vector(length(time))
let step_spread = 0

* the rising code change at 7 ns and the falling one at 13 ns
foreach edge 3 6
  let step_clock = 1n + 2n * $edge

  * gate crossings, each searched from the falling clock edge before to the next rising edge
  * The inputs are cleared first, because a failed let keeps the last unit's gates.
  let spread_instants = vector(3)
  foreach cell 1 2 3
    unlet cross_p cross_n
    let cross_t = time
    let cross_p = v({$step_swp}{$cell})
    let cross_n = v({$step_swn}{$cell})
    let cross_ref = step_clock
    let cross_from = step_clock - 1n
    let cross_to = step_clock + 2n
    .include crossing.inc
    let spread_instants[$cell - 1] = step_clock + cross_ps * 1e-12
  end
  .include spread.inc
  if spread_ps gt step_spread
    let step_spread = spread_ps
  end

  * settling from the clk pin and from the latest crossing
  * settle.inc takes the step from its first point, so the current is cut to start 500 ps before
  * the edge, where it rests on the previous code, and to end at the end of the search.
  let step_first = vecmax((time le step_clock - 500p) * step_point)
  let step_last = vecmin((time ge step_clock + 1.95n) * step_point + (time lt step_clock + 1.95n) * length(time))
  let settle_t = time[step_first, step_last]
  let settle_i = step_current[step_first, step_last]
  let settle_edge = step_clock
  let settle_from = step_clock + 1.6n
  let settle_to = step_clock + 1.95n
  .include settle.inc
  let step_from_clock$edge = settle_ps
  let settle_edge = vecmax(spread_instants)
  .include settle.inc
  let step_from_crossing$edge = settle_ps
end

* bias departure at the edge after each change, against the last edge of the same code
let step_vb_most = 0
let step_vcas_most = 0
foreach edge 3 6
  let departure_t = time
  let departure_at = 1n + 2n * ($edge + 1)
  let departure_ref = 1n + 2n * ($edge + 2)
  unlet departure_v
  let departure_v = v($step_vb)
  .include departure.inc
  if departure_mv gt step_vb_most
    let step_vb_most = departure_mv
  end
  unlet departure_v
  let departure_v = v($step_vcas)
  .include departure.inc
  if departure_mv gt step_vcas_most
    let step_vcas_most = departure_mv
  end
end

let settle_rise_ps = step_from_clock3
let settle_fall_ps = step_from_clock6
let crossing_rise_ps = step_from_crossing3
let crossing_fall_ps = step_from_crossing6
let spread_ps = step_spread
let vb_departure_mv = step_vb_most
let vcas_departure_mv = step_vcas_most
print settle_rise_ps settle_fall_ps
print crossing_rise_ps crossing_fall_ps
print spread_ps
print vb_departure_mv vcas_departure_mv
