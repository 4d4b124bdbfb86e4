spread method on three instants 11 ps apart, just past the 10 ps bound

rdummy a 0 1k

.control
set num_threads=1
op
* latest 1.011 ns less earliest 1.000 ns is 11 ps
compose spread_instants values 1.011n 1.002n 1.000n
.include ../../../blocks/dac/benches/spread.inc
print spread_ps
.endc
.end
