hold method with the p gate vector missing

vp p 0 pwl(0 1.8 2n 1.8)
vn n 0 pwl(0 0 2n 0)

.control
set num_threads=1
tran 1p 2n 0 1p
let hold_t = time
let hold_n = v(n)
let hold_vdd = 1.8
let hold_from = 1n
let hold_to = 2n
.include ../../../blocks/dac/benches/hold.inc
print hold_mv
.endc
.end
