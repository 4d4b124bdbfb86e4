crossing method on a gate pair crossing at 0.91 V, just above half the supply

* both gates swing between 0.01 and 1.81 V over 1100 to 1130 ps, so they cross at 1115 ps,
* 115 ps after the clock edge at 1 ns, at (0.01 + 1.81) / 2 = 0.91 V
vp p 0 pwl(0 0.01 1100p 0.01 1130p 1.81)
vn n 0 pwl(0 1.81 1100p 1.81 1130p 0.01)

.control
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
