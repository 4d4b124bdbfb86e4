settling method on a falling current that undershoots the band

vout outp 0 0.9
* -2 uA at 200 ps, back up through -1 uA halfway to 0 at 300 ps, so at 250 ps, 135 ps after the edge at 115 ps
iwave outp 0 pwl(0 100u 100p 100u 200p -2u 300p 0)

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
