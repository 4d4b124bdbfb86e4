crossing method on a gate pair switching the other way, p falling and n rising

* both ramps over 1100 to 1130 ps, so the crossing is at 1115 ps, 115 ps after the clock edge
* at 1 ns, at 0.9 V
vp p 0 pwl(0 1.8 1100p 1.8 1130p 0)
vn n 0 pwl(0 0 1100p 0 1130p 1.8)

.control
set num_threads=1
tran 1p 2n 0 1p
let cross_t = time
let cross_p = v(p)
let cross_n = v(n)
let cross_ref = 1n
let cross_from = 1n
let cross_to = 2n
.include ../../../blocks/dac/benches/crossing.inc
print cross_ps
print cross_v
.endc
.end
