settling method on a current that enters the band 351 ps after the clock edge, just past the 350 ps bound

vout outp 0 0.9
* -300 uA to 300 uA, 294 uA halfway from 288 uA at 1339 ps to 300 uA at 1363 ps, so at 1351 ps, 351 ps after the edge at 1 ns
iwave outp 0 pwl(0 -300u 1100p -300u 1200p 288u 1339p 288u 1363p 300u)

.control
set num_threads=1
tran 1p 3n 0 1p
let settle_t = time
let settle_i = -i(vout)
let settle_edge = 1n
let settle_from = 2.6n
let settle_to = 2.95n
.include ../../../blocks/dac/benches/settle.inc
print settle_ps
.endc
.end
