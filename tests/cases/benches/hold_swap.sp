hold method on gates that swap inside the window

* p falls and n rises over 1.4 to 1.43 ns, so the high gate changes inside the window
vp p 0 pwl(0 1.8 1.4n 1.8 1.43n 0)
vn n 0 pwl(0 0 1.4n 0 1.43n 1.8)

.control
set num_threads=1
tran 1p 2n 0 1p
let hold_t = time
let hold_p = v(p)
let hold_n = v(n)
let hold_vdd = 1.8
let hold_from = 1n
let hold_to = 2n
.include ../../../blocks/dac/benches/hold.inc
print hold_mv
.endc
.end
