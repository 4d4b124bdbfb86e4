rout method with a pin current vector shorter than the voltage steps

vout outp 0 0.9
rload outp 0 1meg

.control
set num_threads=1
dc vout 0.6 1.2 0.1
let rout_v = v(outp)
let rout_i = -i(vout)
let rout_i = rout_i[0,3]
.include ../../../blocks/dac/benches/rout.inc
print rout_kohm
.endc
.end
