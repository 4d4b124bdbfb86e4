dac_retiming on switch-pair loads: spread of the three switching instants, for the mismatch samples

.param vdd=1.8

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* 500 MHz clock, 50 % points of the rising edges at 1 ns + k * 2 ns
vclk clk vss pulse(0 {vdd} 985p 30p 30p 970p 2n)

* one code bit on t0 to t2: 0, 0, 1, 1, 0 at the five edges from 1 ns, as in the retiming
* testbench, each complete 200 ps before its edge and turned to its complement 100 ps after it
vt t vss pwl(0 0 1085p 0 1115p {vdd} 2785p {vdd} 2815p 0 3085p 0 3115p {vdd}
+ 5085p {vdd} 5115p 0 6785p 0 6815p {vdd} 7085p {vdd} 7115p 0 9085p 0 9115p {vdd})

xdut clk t t t swp1 swn1 swp2 swn2 swp3 swn3 vdd vss dac_retiming

* switch-pair loads, outputs held at 0.9 V and tails sunk to vss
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

save v(swp1) v(swn1) v(swp2) v(swn2) v(swp3) v(swn3)
tran 5p 11n 0 5p

* the two switching edges, rising at 5 ns and falling at 9 ns
let spread_most = 0
foreach edge 2 4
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
    let spread_instants[$cell - 1] = clock + cross_ps * 1e-12
  end
  .include spread.inc
  if spread_ps gt spread_most
    let spread_most = spread_ps
  end
end
let spread_ps = spread_most
print spread_ps
.endc
.end
