spread method with the earliest instant first

rdummy a 0 1k

.control
set num_threads=1
op
* latest 1.007 ns less earliest 1.000 ns is 7 ps
compose spread_instants values 1.000n 1.004n 1.007n
.include ../../../blocks/dac/benches/spread.inc
print spread_ps
.endc
.end
