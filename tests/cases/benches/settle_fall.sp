settling method on a current ramp from 100 uA to 0 over 100 to 200 ps

vout outp 0 0.9
* 1 uA at 100 + 0.99 * 100 = 199 ps, 84 ps after the edge at 115 ps
iwave outp 0 pwl(0 100u 100p 100u 200p 0)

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
