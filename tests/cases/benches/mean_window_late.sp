averaging method with a window that ends after the run

* 1 mA throughout
vsupply vdd 0 1.8
iload vdd 0 pwl(0 1m 5n 1m)

.control
set num_threads=1
tran 1p 5n 0 1p
let mean_t = time
let mean_y = -i(vsupply)
let mean_from = 0.5n
let mean_to = 6n
.include ../../../blocks/dac/benches/mean.inc
let supply_ma = mean_value * 1e3
print supply_ma
.endc
.end
