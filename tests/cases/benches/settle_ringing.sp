settling method on a current that rings back out of the band after its first entry

vout outp 0 0.9
* enters at 199 ps, leaves above 101 uA at 350 ps, returns below it at 450 ps, 335 ps after the edge at 115 ps
iwave outp 0 pwl(0 0 100p 0 200p 100u 300p 100u 400p 102u 500p 100u)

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
