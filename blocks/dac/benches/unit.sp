dac_unit with static switch gates: unit current and output resistance on outp

.param vdd=1.8
.param cascode_offset=0.33
.options reltol=1e-5

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bias stand-in
* The replica is one source segment on one degeneration segment under a cascode of a tenth
* of the unit's width, with its drain tied to vb, so the replica source sees the unit's Vds
* and iref sets the unit to ten times its own current.
iref vdd vb 10u
xreplica_source replica_cs vb replica_s vss sky130_fd_pr__nfet_01v8 w=10 l=2
xreplica_degeneration replica_s vss vss sky130_fd_pr__res_high_po_1p41 l=51
xreplica_cascode vb vcas replica_cs vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5
* vcas is an ideal VCVS at a fixed offset above vb, in place of the bias block's second
* replica branch. The offset is set so that unit_margin_mv stays above 50 mV at every corner.
ecascode vcas vss vol='v(vb) + cascode_offset'

* switch gates: the unit steered to outp
vswp swp vss {vdd}
vswn swn vss 0

* outputs driven at the pins
vout outp vss 0.9
vother outn vss 0.9

xdut vb vcas swp swn outp outn vss dac_unit

.control
save all @m.xreplica_source.msky130_fd_pr__nfet_01v8[vdsat] @m.xreplica_cascode.msky130_fd_pr__nfet_01v8[vdsat]
op
let unit_ua = -i(vout) * 1e6
print unit_ua

dc vout 0.6 1.2 0.1
let rout_v = v(outp)
let rout_i = -i(vout)
.include rout.inc
print rout_kohm

* headroom stack at the first step, outp at 0.6 V
* The segment source nets have no names after extraction, so the replica's source node,
* which carries the same current through an identical resistor, stands in for them.
* Both saturation voltages are the replica devices', which run at the unit's current density.
let source_vdsat = @m.xreplica_source.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_vdsat = @m.xreplica_cascode.msky130_fd_pr__nfet_01v8[vdsat]
let degeneration_mv = v(replica_s)[0] * 1e3
let source_mv = (v(xdut.xcell.cs)[0] - v(replica_s)[0]) * 1e3
let cascode_mv = (v(xdut.com)[0] - v(xdut.xcell.cs)[0]) * 1e3
let switch_mv = (v(outp)[0] - v(xdut.com)[0]) * 1e3
let unit_margin_mv = source_mv - source_vdsat[0] * 1e3
let cascode_margin_mv = cascode_mv - cascode_vdsat[0] * 1e3
print degeneration_mv source_mv cascode_mv switch_mv unit_margin_mv cascode_margin_mv
.endc
.end
