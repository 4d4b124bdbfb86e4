edge method on a clock that falls 31 ps after the edge at the pin, just past the 30 ps bound

* 1.8 V to 0 over 1016 to 1046 ps, so 0.9 V at 1031 ps, 31 ps after the pin edge at 1 ns
vclkb clkb 0 pwl(0 1.8 1016p 1.8 1046p 0)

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
