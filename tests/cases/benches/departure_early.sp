departure method with the departure before the run

vnode node 0 pwl(0 0.70098 500p 0.70098 1500p 0.7)

.control
set num_threads=1
tran 1p 3n 0 300p
let departure_t = time
let departure_v = v(node)
let departure_at = -1n
let departure_ref = 3n
.include ../../../blocks/dac/benches/departure.inc
print departure_mv
.endc
.end
