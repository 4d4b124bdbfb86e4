departure method on a node below its settled value

* 0.6 mV below 0.7 V until 0.5 ns and back to 0.7 V at 1.5 ns, so 0.3 mV below it at 1 ns
vnode node 0 pwl(0 0.6994 500p 0.6994 1500p 0.7)

.control
set num_threads=1
tran 1p 3n 0 300p
let departure_t = time
let departure_v = v(node)
let departure_at = 1n
let departure_ref = 3n
.include ../../../blocks/dac/benches/departure.inc
print departure_mv
.endc
.end
