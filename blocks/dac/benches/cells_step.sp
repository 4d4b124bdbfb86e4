dac_retiming, dac_core and dac_bias wired as the DAC and stepped through codes 0, 3 and 0, for settling, spread and bias departure

.param vdd=1.8

* supplies and the reference, whose pin is the core's vb
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 10u

* 500 MHz clock, 50 % points of the rising edges at 1 ns + k * 2 ns
vclk clk vss pulse(0 {vdd} 985p 30p 30p 970p 2n)

* codes 0, 3 and 0 on t0 to t2, each taken at three edges from 1 ns
* Each code is complete 200 ps before its edge and turns to its complement 100 ps after it, as in
* the retiming testbench.
vt t vss pwl(0 0 1085p 0 1115p {vdd} 2785p {vdd} 2815p 0 3085p 0 3115p {vdd}
+ 4785p {vdd} 4815p 0 5085p 0 5115p {vdd} 7085p {vdd} 7115p 0 8785p 0 8815p {vdd}
+ 9085p {vdd} 9115p 0 10785p 0 10815p {vdd} 11085p {vdd} 11115p 0 13085p 0 13115p {vdd}
+ 14785p {vdd} 14815p 0 15085p 0 15115p {vdd} 16785p {vdd} 16815p 0 17085p 0 17115p {vdd})

xretiming clk t t t swp1 swn1 swp2 swn2 swp3 swn3 vdd vss dac_retiming
xcore iref vcas rep swp1 swn1 swp2 swn2 swp3 swn3 outp outn vss dac_core
xbias iref vcas rep vdd vss dac_bias

* loads, each behind a 0 V meter at its pin
* The load sources and capacitors return to node 0, so that no output current passes vss.
vpinp loadp outp 0
rloadp loadp sourcep 50
vsourcep sourcep 0 0.9
cloadp loadp 0 100f
vpinn loadn outn 0
rloadn loadn sourcen 50
vsourcen sourcen 0 0.9
cloadn loadn 0 100f

* hold stages on code 0, every unit on outn: hp high drives swp low through its inverting driver
.ic v(xretiming.xretimer1.hp)={vdd} v(xretiming.xretimer1.hn)=0 v(xretiming.xretimer2.hp)={vdd} v(xretiming.xretimer2.hn)=0 v(xretiming.xretimer3.hp)={vdd} v(xretiming.xretimer3.hn)=0

* Gear integration, because the trapezoidal rule leaves a ringing of several uA in the pin
* currents, alternating in sign from one time point to the next, that the 1 % band reads as late
* settling.
.options method=gear

.control
set num_threads=1
save v(swp1) v(swn1) v(swp2) v(swn2) v(swp3) v(swn3) i(vpinp) i(vpinn) v(iref) v(vcas)
tran 5p 17.05n 0 5p

* cpu time of the run, for the ci budget
rusage time trantime tranpoints

* differential current sunk at the pins, outp less outn
let current = i(vpinp) - i(vpinn)
let point = vector(length(time))
let spread_most = 0

* the rising code change at 7 ns and the falling one at 13 ns
foreach edge 3 6
  let clock = 1n + 2n * $edge

  * gate crossings, each searched from the falling clock edge before to the next rising edge
  let spread_instants = vector(3)
  foreach cell 1 2 3
    let cross_t = time
    let cross_p = v(swp{$cell})
    let cross_n = v(swn{$cell})
    let cross_ref = clock
    let cross_from = clock - 1n
    let cross_to = clock + 2n
    .include crossing.inc
    let spread_instants[$cell - 1] = clock + cross_ps * 1e-12
  end
  .include spread.inc
  if spread_ps gt spread_most
    let spread_most = spread_ps
  end

  * settling from the clk pin and from the latest crossing
  * settle.inc takes the step from its first point, so the current is cut to start 500 ps before
  * the edge, where it rests on the previous code, and to end at the end of the search.
  let first = vecmax((time le clock - 500p) * point)
  let last = vecmin((time ge clock + 1.95n) * point + (time lt clock + 1.95n) * length(time))
  let settle_t = time[first, last]
  let settle_i = current[first, last]
  let settle_edge = clock
  let settle_from = clock + 1.6n
  let settle_to = clock + 1.95n
  .include settle.inc
  let from_clock$edge = settle_ps
  let settle_edge = vecmax(spread_instants)
  .include settle.inc
  let from_crossing$edge = settle_ps
end

* bias departure at the edge after each change, against the last edge of the same code
let vb_most = 0
let vcas_most = 0
foreach edge 3 6
  let departure_t = time
  let departure_at = 1n + 2n * ($edge + 1)
  let departure_ref = 1n + 2n * ($edge + 2)
  let departure_v = v(iref)
  .include departure.inc
  if departure_mv gt vb_most
    let vb_most = departure_mv
  end
  let departure_v = v(vcas)
  .include departure.inc
  if departure_mv gt vcas_most
    let vcas_most = departure_mv
  end
end

let settle_rise_ps = from_clock3
let settle_fall_ps = from_clock6
let crossing_rise_ps = from_crossing3
let crossing_fall_ps = from_crossing6
let spread_ps = spread_most
let vb_departure_mv = vb_most
let vcas_departure_mv = vcas_most
print settle_rise_ps settle_fall_ps
print crossing_rise_ps crossing_fall_ps
print spread_ps
print vb_departure_mv vcas_departure_mv
.endc
.end
