crossing method on a gate pair that crosses 199 ps after the clock edge, just inside the 200 ps bound

* p rises and n falls over 1184 to 1214 ps, so p - n is zero at 1199 ps, 199 ps after the
* clock edge at 1 ns, with both gates at 0.9 V
vp p 0 pwl(0 0 1184p 0 1214p 1.8)
vn n 0 pwl(0 1.8 1184p 1.8 1214p 0)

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
