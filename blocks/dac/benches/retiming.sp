dac_retiming on switch-pair loads: clock insertion, gate crossing, NRZ hold, spread and supply current

.param vdd=1.8

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* 500 MHz clock, 50 % points of the rising edges at 1 ns + k * 2 ns
vclk clk vss pulse(0 {vdd} 985p 30p 30p 970p 2n)

* one code bit on t0 to t2: 0, 0, 1, 1, 0, 1, 0, 1, 0 at the nine edges from 1 ns
* Each code is complete 200 ps before its edge and turns to its complement 100 ps after it, so
* every edge between 1 and 17 ns sees setup and hold time and nothing more.
vt t vss pwl(0 0 1085p 0 1115p {vdd} 2785p {vdd} 2815p 0 3085p 0 3115p {vdd}
+ 5085p {vdd} 5115p 0 6785p 0 6815p {vdd} 7085p {vdd} 7115p 0 9085p 0 9115p {vdd}
+ 11085p {vdd} 11115p 0 13085p 0 13115p {vdd} 15085p {vdd} 15115p 0 17085p 0 17115p {vdd})

xdut clk t t t swp1 swn1 swp2 swn2 swp3 swn3 vdd vss dac_retiming

* switch-pair loads, outputs held at 0.9 V and tails sunk to vss, outside the vdd source
vout outp vss 0.9
vother outn vss 0.9
xload1 outp outn swp1 swn1 com1 vss switch_pair
xload2 outp outn swp2 swn2 com2 vss switch_pair
xload3 outp outn swp3 swn3 com3 vss switch_pair
itail1 com1 vss 100u
itail2 com2 vss 100u
itail3 com3 vss 100u

.control
* the run folders have no .spiceinit
set num_threads=1

let supply = @vsupply[dc]
save v(swp1) v(swn1) v(swp2) v(swn2) v(swp3) v(swn3) i(vsupply)
save v(xdut.ck1) v(xdut.ck2) v(xdut.ck3)
tran 5p 19n 0 5p

* insertion delay, clk pin to the falling output of each leaf inverter, at all nine edges
let insertion_most = vector(3)
foreach edge 0 1 2 3 4 5 6 7 8
  let clock = 1n + 2n * $edge
  foreach cell 1 2 3
    let edge_t = time
    let edge_v = v(xdut.ck{$cell})
    let edge_level = supply / 2
    let edge_sense = -1
    let edge_ref = clock
    let edge_from = clock - 500p
    let edge_to = clock + 500p
    .include edge.inc
    if ($edge eq 0) or (edge_ps gt insertion_most[$cell - 1])
      let insertion_most[$cell - 1] = edge_ps
    end
  end
end

* gate crossings at the six switching edges
* Each window runs from the falling clock edge before to the next rising edge, so a gate pair that
* also switches at the falling edge, as a return-to-zero stage would, ends the run.
let delay_most = vector(3)
let level_least = vector(3)
let spread_most = 0
foreach edge 2 4 5 6 7 8
  let clock = 1n + 2n * $edge
  let spread_instants = vector(3)
  foreach cell 1 2 3
    let cross_t = time
    let cross_p = v(swp{$cell})
    let cross_n = v(swn{$cell})
    let cross_ref = clock
    let cross_from = clock - 1n
    let cross_to = clock + 2n
    .include crossing.inc
    if ($edge eq 2) or (cross_ps gt delay_most[$cell - 1])
      let delay_most[$cell - 1] = cross_ps
    end
    if ($edge eq 2) or (cross_v lt level_least[$cell - 1])
      let level_least[$cell - 1] = cross_v
    end
    let spread_instants[$cell - 1] = clock + cross_ps * 1e-12
  end
  .include spread.inc
  if spread_ps gt spread_most
    let spread_most = spread_ps
  end
end

* NRZ hold over the repeated code (5.4 to 9 ns) and over one alternating period (13.4 to 15 ns)
let hold_most = vector(3)
foreach cell 1 2 3
  let hold_t = time
  let hold_p = v(swp{$cell})
  let hold_n = v(swn{$cell})
  let hold_vdd = supply
  let hold_from = 5.4n
  let hold_to = 9n
  .include hold.inc
  let hold_most[$cell - 1] = hold_mv
  let hold_from = 13.4n
  let hold_to = 15n
  .include hold.inc
  if hold_mv gt hold_most[$cell - 1]
    let hold_most[$cell - 1] = hold_mv
  end
end

* supply current over two whole periods of the alternating codes, edges at 11 and 13 ns
let mean_t = time
let mean_y = -i(vsupply)
let mean_from = 10.5n
let mean_to = 14.5n
.include mean.inc
let supply_ma = mean_value * 1e3

foreach cell 1 2 3
  let insertion_ps = insertion_most[$cell - 1]
  print insertion_ps
end
foreach cell 1 2 3
  let delay_ps = delay_most[$cell - 1]
  print delay_ps
end
foreach cell 1 2 3
  let crossing_v = level_least[$cell - 1]
  print crossing_v
end
foreach cell 1 2 3
  let hold_mv = hold_most[$cell - 1]
  print hold_mv
end
let spread_ps = spread_most
print spread_ps
print supply_ma
.endc
.end
