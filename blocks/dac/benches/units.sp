three dac_unit on one bias stand-in: each unit current against the mean of the three

.param vdd=1.8
.options reltol=1e-5
.include ../../../build/netlist/dac_replica.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bias stand-in, vcas at the low end of the window
iref vdd vb 10u
xreplica vb vcas vss dac_replica high=0

* every unit steered to outp
vswp swp vss {vdd}
vswn swn vss 0

* each outp on its own source, outn shared
vout1 outp1 vss 0.9
vout2 outp2 vss 0.9
vout3 outp3 vss 0.9
vother outn vss 0.9

xunit1 vb vcas swp swn outp1 outn vss dac_unit
xunit2 vb vcas swp swn outp2 outn vss dac_unit
xunit3 vb vcas swp swn outp3 outn vss dac_unit

.control
op
let unit1_ua = -i(vout1) * 1e6
let unit2_ua = -i(vout2) * 1e6
let unit3_ua = -i(vout3) * 1e6
let mean_ua = (unit1_ua + unit2_ua + unit3_ua) / 3
let unit1_error_pct = (unit1_ua - mean_ua) / mean_ua * 100 * sqrt(3 / 2)
let unit2_error_pct = (unit2_ua - mean_ua) / mean_ua * 100 * sqrt(3 / 2)
let unit3_error_pct = (unit3_ua - mean_ua) / mean_ua * 100 * sqrt(3 / 2)
print unit1_error_pct unit2_error_pct unit3_error_pct
.endc
.end
