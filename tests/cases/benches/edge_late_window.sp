edge method with a window that opens after the first falling crossing

* falls through 0.9 V at 1029 ps, before the window opens at 1.1 ns, rises at 1215 ps and falls
* again at 1315 ps, 315 ps after the edge at 1 ns
vclkb clkb 0 pwl(0 1.8 1014p 1.8 1044p 0 1200p 0 1230p 1.8 1300p 1.8 1330p 0)

.control
set num_threads=1
tran 1p 2n 0 1p
let edge_t = time
let edge_v = v(clkb)
let edge_level = 0.9
let edge_sense = -1
let edge_ref = 1n
let edge_from = 1.1n
let edge_to = 1.5n
.include ../../../blocks/dac/benches/edge.inc
print edge_ps
.endc
.end
