rout method on an ideal 990 kOhm resistor, just under the 1 MOhm bound

vout outp 0 0.9
rload outp 0 990k

.control
set num_threads=1
dc vout 0.6 1.2 0.1
let rout_v = v(outp)
let rout_i = -i(vout)
.include ../../../blocks/dac/benches/rout.inc
print rout_kohm
.endc
.end
