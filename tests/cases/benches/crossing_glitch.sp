crossing method on a gate pair that glitches through zero and back without switching

* p stays above n except from about 1521 to 1569 ps, where p dips to 0.5 V and n rises to 1.3 V
vp p 0 pwl(0 1.8 1500p 1.8 1530p 0.5 1560p 0.5 1590p 1.8)
vn n 0 pwl(0 0 1500p 0 1530p 1.3 1560p 1.3 1590p 0)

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
