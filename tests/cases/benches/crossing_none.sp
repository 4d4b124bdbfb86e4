crossing method on a gate pair that switches only after the window

* the crossing is at 2515 ps, after the window ends at 2 ns
vp p 0 pwl(0 0 2500p 0 2530p 1.8)
vn n 0 pwl(0 1.8 2500p 1.8 2530p 0)

.control
set num_threads=1
tran 1p 3n 0 1p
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
