hold method with n as the high gate, overshooting the supply

* n rises 60 mV above the supply to 1.86 V at 1.3 ns and p dips 40 mV below ground at 1.6 ns,
* so the hold is 60 mV
vp p 0 pwl(0 0 1.5n 0 1.6n -0.04 1.7n 0)
vn n 0 pwl(0 1.8 1.2n 1.8 1.3n 1.86 1.4n 1.8)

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
