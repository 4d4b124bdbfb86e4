settling method on a current that enters the band 121 ps after the edge, just past the 120 ps bound

vout outp 0 0.9
* 99 uA halfway from 98 uA at 230 ps to 100 uA at 242 ps, so at 236 ps, 121 ps after the edge at 115 ps
iwave outp 0 pwl(0 0 100p 0 230p 98u 242p 100u)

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
