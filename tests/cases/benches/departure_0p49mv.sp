departure method on a node 0.49 mV above its settled value, just inside the 0.5 mV bound

* 0.98 mV above 0.7 V until 0.5 ns and back to 0.7 V at 1.5 ns, so 0.49 mV above it at 1 ns
vnode node 0 pwl(0 0.70098 500p 0.70098 1500p 0.7)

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
