spread method on three instants 9 ps apart, just inside the 10 ps bound

rdummy a 0 1k

.control
set num_threads=1
op
* latest 1.009 ns less earliest 1.000 ns is 9 ps
compose spread_instants values 1.000n 1.009n 1.005n
.include ../../../blocks/dac/benches/spread.inc
print spread_ps
.endc
.end
