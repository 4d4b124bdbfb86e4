settling method on a current that enters the band 119 ps after the edge, just inside the 120 ps bound

vout outp 0 0.9
* 99 uA halfway from 98 uA at 228 ps to 100 uA at 240 ps, so at 234 ps, 119 ps after the edge at 115 ps
iwave outp 0 pwl(0 0 100p 0 228p 98u 240p 100u)

.control
set num_threads=1
tran 1p 1n 0 1p
let settle_t = time
let settle_i = -i(vout)
let settle_edge = 115p
let settle_from = 800p
let settle_to = 1n
.include ../../../blocks/dac/benches/settle.inc
print settle_ps
.endc
.end
