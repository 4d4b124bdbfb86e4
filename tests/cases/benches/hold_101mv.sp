hold method on a high gate that droops 101 mV, just past the 100 mV bound

* p dips from 1.8 V to 1.699 V at 1.5 ns, 101 mV below the supply, and n stays at 0
vp p 0 pwl(0 1.8 1.2n 1.8 1.5n 1.699 1.8n 1.8)
vn n 0 pwl(0 0 2n 0)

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
