rout method on a load whose least dV/dI (500 kOhm) lies between 1.1 and 1.2 V

vout outp 0 0.9
* steps of 2000, 1600, 1250, 1000, 800 and 500 kOhm
bload outp 0 i=pwl(v(outp), 0.6, 100u, 0.7, 100.05u, 0.8, 100.1125u, 0.9, 100.1925u, 1.0, 100.2925u, 1.1, 100.4175u, 1.2, 100.6175u)

.control
set num_threads=1
dc vout 0.6 1.2 0.1
let rout_v = v(outp)
let rout_i = -i(vout)
.include ../../../blocks/dac/benches/rout.inc
print rout_kohm
.endc
.end
