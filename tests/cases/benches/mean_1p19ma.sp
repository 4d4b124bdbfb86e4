averaging method on a supply current of 1.19 mA, just inside the 1.2 mA bound

* 1 mA with a triangle of 1.9 mA and 400 ps base in each 2 ns period, so over the two periods
* from 0.5 to 4.5 ns the mean is 1 + 2 * (0.5 * 1.9 * 0.4) / 4 = 1.19 mA
vsupply vdd 0 1.8
iload vdd 0 pwl(0 1m 1n 1m 1.2n 2.9m 1.4n 1m 3n 1m 3.2n 2.9m 3.4n 1m)

.control
set num_threads=1
tran 1p 5n 0 1p
let mean_t = time
let mean_y = -i(vsupply)
let mean_from = 0.5n
let mean_to = 4.5n
.include ../../../blocks/dac/benches/mean.inc
let supply_ma = mean_value * 1e3
print supply_ma
.endc
.end
