settling method on a current still ramping through the final window

vout outp 0 0.9
* 105 to 110 uA over 800 ps to 1 ns, mean 107.5 uA, so the last point (110 uA) lies outside 107.5 +- 1.075 uA
iwave outp 0 pwl(0 0 100p 0 200p 90u 1n 110u)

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
