edge method on a signal that rises through the level before it falls

* rises through 0.9 V at 1015 ps and falls through it at 1115 ps, 115 ps after the edge at 1 ns
vclkb clkb 0 pwl(0 0 1000p 0 1030p 1.8 1100p 1.8 1130p 0)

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
