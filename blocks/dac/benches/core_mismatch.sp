dac_core on the bias stand-in: each unit current against the mean of the three

.param vdd=1.8
.options reltol=1e-5
.include ../../../build/netlist/bias_standin.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bias stand-in, vcas at the low end of the corner's window
iref vdd vb 10u
xstandin vb vcas rep vss bias_standin high=0

* switch gates, every unit on outn until the control section steers one to outp
vswp1 swp1 vss 0
vswn1 swn1 vss {vdd}
vswp2 swp2 vss 0
vswn2 swn2 vss {vdd}
vswp3 swp3 vss 0
vswn3 swn3 vss {vdd}

* outputs driven at the pins
vout outp vss 0.9
vother outn vss 0.9

xdut vb vcas rep swp1 swn1 swp2 swn2 swp3 swn3 outp outn vss dac_core

.control
* the run folders have no .spiceinit
set num_threads=1

* Each op opens a new plot, so the unit currents are kept in the const plot, which every plot sees.
setplot const
let supply = @vsupply[dc]
let unit_ua = vector(3)

* each unit alone on outp
foreach unit 1 2 3
  alter vswp$unit dc = $&supply
  alter vswn$unit dc = 0
  op
  let unit_ua[$unit - 1] = -i(vout) * 1e6
  alter vswp$unit dc = 0
  alter vswn$unit dc = $&supply
end

let mean_ua = mean(unit_ua)
let error_pct = (unit_ua - mean_ua) / mean_ua * 100 * sqrt(3 / 2)
let unit1_error_pct = error_pct[0]
let unit2_error_pct = error_pct[1]
let unit3_error_pct = error_pct[2]
print unit1_error_pct unit2_error_pct unit3_error_pct
.endc
.end
