hold method on a high gate that droops more than the low gate rises

* p dips 80 mV to 1.72 V at 1.3 ns and n rises 30 mV at 1.6 ns, so the hold is 80 mV
vp p 0 pwl(0 1.8 1.2n 1.8 1.3n 1.72 1.4n 1.8)
vn n 0 pwl(0 0 1.5n 0 1.6n 0.03 1.7n 0)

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
