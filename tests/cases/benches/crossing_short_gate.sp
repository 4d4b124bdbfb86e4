crossing method with an n gate vector shorter than the time vector

vp p 0 pwl(0 0 1100p 0 1130p 1.8)
vn n 0 pwl(0 1.8 1100p 1.8 1130p 0)

.control
set num_threads=1
tran 1p 2n 0 1p
let cross_t = time
let cross_p = v(p)
let cross_n = v(n)
let cross_n = cross_n[0, 1000]
let cross_ref = 1n
let cross_from = 1n
let cross_to = 2n
.include ../../../blocks/dac/benches/crossing.inc
print cross_ps
print cross_v
.endc
.end
