hold method on gates at one level where the window opens

* both gates sit at 0.9 V until 1 ns, so neither is the high gate at hold_from
vp p 0 pwl(0 0.9 1n 0.9 1.03n 1.8)
vn n 0 pwl(0 0.9 1n 0.9 1.03n 0)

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
