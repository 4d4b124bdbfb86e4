* ideal dac_bias, dac_core and kit nfet for the bias testbench
* iref flows through the bias block into a 70 kOhm replica, so vb is 0.7 V, and vcas is set
* offset above it. Unit k sinks current_k into outp, scaled by its swp gate over vdd, and holds its
* source, drain and cascode drain nets at source_k, drain_k and com_k. The probe nfet is a level 1 device, whose Vdsat is
* its Vgs less its threshold with the body term.

.subckt dac_bias iref vcas rep vdd vss
vreplica iref rep 0
ecascode vcas vss vol='v(iref, vss) + {offset}'
isupply vdd vss {bias_current}
.ends dac_bias

.subckt dac_core vb vcas rep swp1 swn1 swp2 swn2 swp3 swn3 outp outn vss
rreplica rep vss 70k
bunit1 outp vss i = {current1} * v(swp1, vss) / vdd
bunit2 outp vss i = {current2} * v(swp2, vss) / vdd
bunit3 outp vss i = {current3} * v(swp3, vss) / vdd
vsource1 s1 vss {source1}
vsource2 s2 vss {source2}
vsource3 s3 vss {source3}
vdrain1 cs1 vss {drain1}
vdrain2 cs2 vss {drain2}
vdrain3 cs3 vss {drain3}
vcom1 com1 vss {com1}
vcom2 com2 vss {com2}
vcom3 com3 vss {com3}
.ends dac_core

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
msky130_fd_pr__nfet_01v8 d g s b threshold w={w} l={l}
.model threshold nmos level=1 vto={vto} gamma={gamma} phi={phi} kp=100u
.ends sky130_fd_pr__nfet_01v8
