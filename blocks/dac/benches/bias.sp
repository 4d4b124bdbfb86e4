dac_bias on dac_core: bias voltages, supply current, and each unit's current and source margin alone on outp

.param vdd=1.8
.include ../../../build/netlist/probes.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vmeter vdd vdd_bias 0

* bias block, with iref at one segment's current
iref vdd iref 10u
xbias iref vcas rep vdd_bias vss dac_bias

* switch gates, every unit on outn until the control section steers one to outp
vswp1 swp1 vss 0
vswn1 swn1 vss {vdd}
vswp2 swp2 vss 0
vswn2 swn2 vss {vdd}
vswp3 swp3 vss 0
vswn3 swn3 vss {vdd}

* outputs driven at the pins
vout outp vss 0.6
vother outn vss 0.9

xcore iref vcas rep swp1 swn1 swp2 swn2 swp3 swn3 outp outn vss dac_core

* Vdsat probes
* Extracted devices are renumbered, so each unit's segment and one finger of its cascode are
* copied by probes of the same size (build/netlist/probes.spice), whose gate, drain and body
* follow the unit's probed nets, with their sources on vss.
eprobe_gate1 probe_gate1 vss vol='v(iref) - v(xcore.s1)'
eprobe_drain1 probe_drain1 vss vol='v(xcore.cs1) - v(xcore.s1)'
eprobe_body1 probe_body1 vss vol='-v(xcore.s1)'
xprobe1 probe_drain1 probe_gate1 vss probe_body1 source_probe
eprobe_gate2 probe_gate2 vss vol='v(iref) - v(xcore.s2)'
eprobe_drain2 probe_drain2 vss vol='v(xcore.cs2) - v(xcore.s2)'
eprobe_body2 probe_body2 vss vol='-v(xcore.s2)'
xprobe2 probe_drain2 probe_gate2 vss probe_body2 source_probe
eprobe_gate3 probe_gate3 vss vol='v(iref) - v(xcore.s3)'
eprobe_drain3 probe_drain3 vss vol='v(xcore.cs3) - v(xcore.s3)'
eprobe_body3 probe_body3 vss vol='-v(xcore.s3)'
xprobe3 probe_drain3 probe_gate3 vss probe_body3 source_probe

* cascode probes, one finger each, as the source probes
eprobe_cascode_gate1 probe_cascode_gate1 vss vol='v(vcas) - v(xcore.cs1)'
eprobe_cascode_drain1 probe_cascode_drain1 vss vol='v(xcore.com1) - v(xcore.cs1)'
eprobe_cascode_body1 probe_cascode_body1 vss vol='-v(xcore.cs1)'
xprobe_cascode1 probe_cascode_drain1 probe_cascode_gate1 vss probe_cascode_body1 cascode_probe
eprobe_cascode_gate2 probe_cascode_gate2 vss vol='v(vcas) - v(xcore.cs2)'
eprobe_cascode_drain2 probe_cascode_drain2 vss vol='v(xcore.com2) - v(xcore.cs2)'
eprobe_cascode_body2 probe_cascode_body2 vss vol='-v(xcore.cs2)'
xprobe_cascode2 probe_cascode_drain2 probe_cascode_gate2 vss probe_cascode_body2 cascode_probe
eprobe_cascode_gate3 probe_cascode_gate3 vss vol='v(vcas) - v(xcore.cs3)'
eprobe_cascode_drain3 probe_cascode_drain3 vss vol='v(xcore.com3) - v(xcore.cs3)'
eprobe_cascode_body3 probe_cascode_body3 vss vol='-v(xcore.cs3)'
xprobe_cascode3 probe_cascode_drain3 probe_cascode_gate3 vss probe_cascode_body3 cascode_probe

.control
* the run folders have no .spiceinit
set num_threads=1

* Each op opens a new plot, so the supply value is kept in the const plot, which every plot sees.
setplot const
let supply = @vsupply[dc]

* bias, every unit on outn
op
let vb_v = v(iref)
let vcas_v = v(vcas)
let vcas_offset_v = v(vcas) - v(iref)
let supply_ua = i(vmeter) * 1e6
print vb_v vcas_v vcas_offset_v supply_ua

* each unit alone on outp
foreach unit 1 2 3
  alter vswp$unit dc = $&supply
  alter vswn$unit dc = 0
  op
  let unit_ua = -i(vout) * 1e6
  let margin_mv = (v(xcore.cs{$unit}) - v(xcore.s{$unit}) - @m.xprobe{$unit}.xdevice.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let cascode_mv = (v(xcore.com{$unit}) - v(xcore.cs{$unit}) - @m.xprobe_cascode{$unit}.xdevice.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  print unit_ua margin_mv cascode_mv
  alter vswp$unit dc = 0
  alter vswn$unit dc = $&supply
end
.endc
.end
