rout method on a load whose least dV/dI (500 kOhm) lies between 0.6 and 0.7 V

vout outp 0 0.9
* steps of 500, 800, 1000, 1250, 1600 and 2000 kOhm
bload outp 0 i=pwl(v(outp), 0.6, 100u, 0.7, 100.2u, 0.8, 100.325u, 0.9, 100.425u, 1.0, 100.505u, 1.1, 100.5675u, 1.2, 100.6175u)

.control
set num_threads=1
dc vout 0.6 1.2 0.1
let rout_v = v(outp)
let rout_i = -i(vout)
.include ../../../blocks/dac/benches/rout.inc
print rout_kohm
.endc
.end
