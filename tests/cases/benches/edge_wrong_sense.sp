edge method on a signal that only rises in a window searched for a falling crossing

* rises through 0.9 V at 1015 ps and never falls
vclkb clkb 0 pwl(0 0 1000p 0 1030p 1.8)

.control
set num_threads=1
tran 1p 2n 0 1p
let edge_t = time
let edge_v = v(clkb)
let edge_level = 0.9
let edge_sense = -1
let edge_ref = 1n
let edge_from = 500p
let edge_to = 1.5n
.include ../../../blocks/dac/benches/edge.inc
print edge_ps
.endc
.end
