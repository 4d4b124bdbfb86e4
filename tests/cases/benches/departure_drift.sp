departure method on a node that still drifts at the later instant

* 1 mV down over 4 ns, so 0.4 mV between 1 ns and 2.6 ns
vnode node 0 pwl(0 0.7005 4n 0.6995)

.control
set num_threads=1
tran 1p 3n 0 300p
let departure_t = time
let departure_v = v(node)
let departure_at = 1n
let departure_ref = 2.6n
.include ../../../blocks/dac/benches/departure.inc
print departure_mv
.endc
.end
