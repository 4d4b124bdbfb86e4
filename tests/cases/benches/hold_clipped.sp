hold method with the window ending partway down a slow droop

* p falls from 1.8 V at 0.5 ns to 1.6 V at 1.5 ns, so 1.8 - 0.2 * 0.6 = 1.68 V at the window end
* of 1.1 ns and the hold is 120 mV. The 200 mV of p at 1.5 ns and the 70 mV of n at 1.6 ns lie
* after the window, which does not end on a time point of the 7 ps steps.
vp p 0 pwl(0 1.8 0.5n 1.8 1.5n 1.6 1.8n 1.8)
vn n 0 pwl(0 0 1.55n 0 1.6n 0.07 1.65n 0)

.control
set num_threads=1
tran 1p 2n 0 7p
let hold_t = time
let hold_p = v(p)
let hold_n = v(n)
let hold_vdd = 1.8
let hold_from = 0.6n
let hold_to = 1.1n
.include ../../../blocks/dac/benches/hold.inc
print hold_mv
.endc
.end
