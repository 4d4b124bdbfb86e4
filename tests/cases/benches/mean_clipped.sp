averaging method with a window that cuts a ramp between time points

* 0 to 2 mA over 0 to 2 ns, so the mean over 0.5 to 1.5 ns is the value at 1 ns, 1 mA. The
* window ends do not fall on time points of the 0.3 ns steps.
vsupply vdd 0 1.8
iload vdd 0 pwl(0 0 2n 2m)

.control
set num_threads=1
tran 1p 2n 0 0.3n
let mean_t = time
let mean_y = -i(vsupply)
let mean_from = 0.5n
let mean_to = 1.5n
.include ../../../blocks/dac/benches/mean.inc
let supply_ma = mean_value * 1e3
print supply_ma
.endc
.end
