settling method on a current ramp from 0 to 100 uA over 100 to 200 ps

vout outp 0 0.9
* 99 uA at 100 + 0.99 * 100 = 199 ps, 84 ps after the edge at 115 ps
iwave outp 0 pwl(0 0 100p 0 200p 100u)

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
