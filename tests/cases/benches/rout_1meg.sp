rout method on an ideal 1 MOhm resistor

vout outp 0 0.9
rload outp 0 1meg

.control
set num_threads=1
dc vout 0.6 1.2 0.1
let rout_v = v(outp)
let rout_i = -i(vout)
.include ../../../blocks/dac/benches/rout.inc
print rout_kohm
.endc
.end
