edge method with a window that starts before the run

* falls through 0.9 V at 1029 ps
vclkb clkb 0 pwl(0 1.8 1014p 1.8 1044p 0)

.control
set num_threads=1
tran 1p 2n 0 1p
let edge_t = time
let edge_v = v(clkb)
let edge_level = 0.9
let edge_sense = -1
let edge_ref = 1n
let edge_from = -500p
let edge_to = 1.5n
.include ../../../blocks/dac/benches/edge.inc
print edge_ps
.endc
.end
