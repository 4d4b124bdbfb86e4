spread method on a single instant

rdummy a 0 1k

.control
set num_threads=1
op
* one instant has no spread
compose spread_instants values 1.000n
.include ../../../blocks/dac/benches/spread.inc
print spread_ps
.endc
.end
