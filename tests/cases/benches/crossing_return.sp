crossing method on a gate pair that switches and returns inside the window, as a return-to-zero cell would

* p - n crosses up at 1115 ps and back down at 1815 ps
vp p 0 pwl(0 0 1100p 0 1130p 1.8 1800p 1.8 1830p 0)
vn n 0 pwl(0 1.8 1100p 1.8 1130p 0 1800p 0 1830p 1.8)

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
