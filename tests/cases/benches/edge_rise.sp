edge method on a rising signal and a level of a third of the swing

* 0 to 1.8 V over 1100 to 1130 ps, so 0.6 V at 1110 ps, 110 ps after the edge at 1 ns
vclkb clkb 0 pwl(0 0 1100p 0 1130p 1.8)

.control
set num_threads=1
tran 1p 2n 0 1p
let edge_t = time
let edge_v = v(clkb)
let edge_level = 0.6
let edge_sense = 1
let edge_ref = 1n
let edge_from = 500p
let edge_to = 1.5n
.include ../../../blocks/dac/benches/edge.inc
print edge_ps
.endc
.end
