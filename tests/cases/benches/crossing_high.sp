crossing method on a gate pair whose falling gate is twice as slow, so it crosses high

* p rises at 60 mV/ps from 1100 ps and n falls at 30 mV/ps from 1100 ps. They meet where
* 0.06 u = 1.8 - 0.03 u, so u = 20 ps: at 1120 ps, 120 ps after the clock edge at 1 ns,
* at 0.06 * 20 = 1.2 V. The crossing lies between two time points of the 7 ps steps.
vp p 0 pwl(0 0 1100p 0 1130p 1.8)
vn n 0 pwl(0 1.8 1100p 1.8 1160p 0)

.control
set num_threads=1
tran 1p 2n 0 7p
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
