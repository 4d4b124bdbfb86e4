crossing method on a gate pair crossing at 1.31 V, just above the crossing-level bound

* both gates swing between 0.83 and 1.79 V over 1100 to 1130 ps, so they cross at 1115 ps,
* 115 ps after the clock edge at 1 ns, at (0.83 + 1.79) / 2 = 1.31 V
vp p 0 pwl(0 0.83 1100p 0.83 1130p 1.79)
vn n 0 pwl(0 1.79 1100p 1.79 1130p 0.83)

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
