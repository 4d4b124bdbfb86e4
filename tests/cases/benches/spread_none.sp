spread method with the instants missing

rdummy a 0 1k

.control
set num_threads=1
op
.include ../../../blocks/dac/benches/spread.inc
print spread_ps
.endc
.end
