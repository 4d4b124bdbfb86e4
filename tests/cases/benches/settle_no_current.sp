settling method with the current vector missing

vout outp 0 0.9
iwave outp 0 pwl(0 0 100p 0 200p 100u)

.control
set num_threads=1
tran 1p 1n 0 1p
let settle_t = time
let settle_edge = 115p
let settle_from = 800p
let settle_to = 1n
.include ../../../blocks/dac/benches/settle.inc
print settle_ps
.endc
.end
