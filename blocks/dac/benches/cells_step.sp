dac_retiming, dac_core and dac_bias wired as the DAC and stepped through codes 0, 3 and 0, for settling, spread and bias departure

.param vdd=1.8

* supplies and the reference, whose pin is the core's vb
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 10u

* 500 MHz clock, 50 % points of the rising edges at 1 ns + k * 2 ns
vclk clk vss pulse(0 {vdd} 985p 30p 30p 970p 2n)

* codes 0, 3 and 0 on t0 to t2, each taken at three edges from 1 ns
* Each code is complete 200 ps before its edge and turns to its complement 100 ps after it, as in
* the retiming testbench.
vt t vss pwl(0 0 1085p 0 1115p {vdd} 2785p {vdd} 2815p 0 3085p 0 3115p {vdd}
+ 4785p {vdd} 4815p 0 5085p 0 5115p {vdd} 7085p {vdd} 7115p 0 8785p 0 8815p {vdd}
+ 9085p {vdd} 9115p 0 10785p 0 10815p {vdd} 11085p {vdd} 11115p 0 13085p 0 13115p {vdd}
+ 14785p {vdd} 14815p 0 15085p 0 15115p {vdd} 16785p {vdd} 16815p 0 17085p 0 17115p {vdd})

xretiming clk t t t swp1 swn1 swp2 swn2 swp3 swn3 vdd vss dac_retiming
xcore iref vcas rep swp1 swn1 swp2 swn2 swp3 swn3 outp outn vss dac_core
xbias iref vcas rep vdd vss dac_bias

* loads, each behind a 0 V meter at its pin
* The load sources and capacitors return to node 0, so that no output current passes vss.
vpinp loadp outp 0
rloadp loadp sourcep 50
vsourcep sourcep 0 0.9
cloadp loadp 0 100f
vpinn loadn outn 0
rloadn loadn sourcen 50
vsourcen sourcen 0 0.9
cloadn loadn 0 100f

* hold stages on code 0, every unit on outn: hp high drives swp low through its inverting driver
.ic v(xretiming.xretimer1.hp)={vdd} v(xretiming.xretimer1.hn)=0 v(xretiming.xretimer2.hp)={vdd} v(xretiming.xretimer2.hn)=0 v(xretiming.xretimer3.hp)={vdd} v(xretiming.xretimer3.hn)=0

* Gear integration, because the trapezoidal rule leaves a ringing of several uA in the pin
* currents, alternating in sign from one time point to the next, that the 1 % band reads as late
* settling.
.options method=gear

.control
set num_threads=1
save v(swp1) v(swn1) v(swp2) v(swn2) v(swp3) v(swn3) i(vpinp) i(vpinn) v(iref) v(vcas)
tran 5p 17.05n 0 5p

* cpu time of the run, for the ci budget
rusage time trantime tranpoints

* probed nodes
set step_swp = swp
set step_swn = swn
set step_vb = iref
set step_vcas = vcas
.include step.inc
.endc
.end
