crossing method on a gate pair that crosses 201 ps after the clock edge, just past the 200 ps bound

* p rises and n falls over 1186 to 1216 ps, so p - n is zero at 1201 ps, 201 ps after the
* clock edge at 1 ns
vp p 0 pwl(0 0 1186p 0 1216p 1.8)
vn n 0 pwl(0 1.8 1186p 1.8 1216p 0)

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
