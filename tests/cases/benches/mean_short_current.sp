averaging method with a current vector shorter than the time vector

vsupply vdd 0 1.8
iload vdd 0 1m

.control
set num_threads=1
tran 1p 5n 0 1p
let mean_t = time
let mean_y = -i(vsupply)
let mean_y = mean_y[0, 1000]
let mean_from = 0.5n
let mean_to = 4.5n
.include ../../../blocks/dac/benches/mean.inc
let supply_ma = mean_value * 1e3
print supply_ma
.endc
.end
