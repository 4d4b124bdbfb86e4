dac_core on the bias block: the lowest common switch-gate level that keeps a unit's cascode saturated

.param vdd=1.8
.include ../../../build/netlist/probes.spice

* supplies and the bias block, with iref at one segment's current
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 10u
xbias iref vcas rep vdd vss dac_bias

* unit 1 with both gates on one level, the others on outn, outputs at the load's 0.9 V
vlevel level vss 1.8
vswp2 swp2 vss 0
vswn2 swn2 vss {vdd}
vswp3 swp3 vss 0
vswn3 swn3 vss {vdd}
vout outp vss 0.9
vother outn vss 0.9
xcore iref vcas rep level level swp2 swn2 swp3 swn3 outp outn vss dac_core

* unit 1's cascode, copied by a probe as in the bias testbench
eprobe_gate probe_gate vss vol='v(vcas) - v(xcore.cs1)'
eprobe_drain probe_drain vss vol='v(xcore.com1) - v(xcore.cs1)'
eprobe_body probe_body vss vol='-v(xcore.cs1)'
xprobe probe_drain probe_gate vss probe_body cascode_probe

.control
* the run folders have no .spiceinit
set num_threads=1

save v(level) v(xcore.com1) v(xcore.cs1) @m.xprobe.xdevice.msky130_fd_pr__nfet_01v8[vdsat]
dc vlevel 0.8 1.8 0.005
let cascode_mv = (v(xcore.com1) - v(xcore.cs1) - @m.xprobe.xdevice.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
meas dc saturation_v when cascode_mv=0 cross=last
meas dc margin50_v when cascode_mv=50 cross=last
.endc
.end
