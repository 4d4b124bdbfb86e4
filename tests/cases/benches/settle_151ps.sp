settling method timed from the latest gate crossing, 151 ps before the current enters the band, just past the 150 ps bound

vout outp 0 0.9
* as settle_351ps.sp, with the latest crossing at 1.2 ns, so 1351 ps is 151 ps after it
iwave outp 0 pwl(0 -300u 1100p -300u 1200p 288u 1339p 288u 1363p 300u)

.control
set num_threads=1
tran 1p 3n 0 1p
let settle_t = time
let settle_i = -i(vout)
let settle_edge = 1.2n
let settle_from = 2.6n
let settle_to = 2.95n
.include ../../../blocks/dac/benches/settle.inc
print settle_ps
.endc
.end
