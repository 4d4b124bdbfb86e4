dac_unit on the bias stand-in: unit current, output resistance, headroom and settling on outp

.param vdd=1.8
.options reltol=1e-5 noinit
.include ../../../build/netlist/dac_replica.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bias stand-in, with iref at one segment's current
iref vdd vb 10u
xreplica vb vcas vss dac_replica

* switch gates
* op and dc take the dc values, which steer the unit to outp. The transient starts from the
* pwl values with the unit on outn and steers it to outp over 100 to 130 ps.
vswp swp vss dc {vdd} pwl(0 0 100p 0 130p {vdd})
vswn swn vss dc 0 pwl(0 {vdd} 100p {vdd} 130p 0)

* outputs driven at the pins
vout outp vss 0.9
vother outn vss 0.9

xdut vb vcas swp swn outp outn vss dac_unit

.control
* worst of the two window ends
* Each analysis opens a new plot, so the worst values are kept in the const plot, which every plot sees.
setplot const
let least_rout_kohm = 0
let least_unit_margin_mv = 0
let least_cascode_margin_mv = 0
let most_settle_ps = 0

foreach high 0 1
  * reset drops the save list, so it is given again at each end
  alterparam dac_replica high=$high
  reset
  save all @m.xreplica.xsource0.msky130_fd_pr__nfet_01v8[vdsat] @m.xreplica.xcascode.msky130_fd_pr__nfet_01v8[vdsat]

  op
  let vcas_offset_mv = (v(vcas) - v(vb)) * 1e3
  let unit_ua = -i(vout) * 1e6
  print vcas_offset_mv unit_ua

  dc vout 0.6 1.2 0.1
  let rout_v = v(outp)
  let rout_i = -i(vout)
  .include rout.inc

  * headroom stack at the first step, outp at 0.6 V
  * The segment source nets have no names after extraction, so the replica's source node,
  * which carries the same current through an identical resistor, stands in for them.
  * Both saturation voltages are the replica devices', which run at the unit's current density.
  let source_vdsat = @m.xreplica.xsource0.msky130_fd_pr__nfet_01v8[vdsat]
  let cascode_vdsat = @m.xreplica.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
  let degeneration_mv = v(xreplica.s)[0] * 1e3
  let source_mv = (v(xdut.xcell.cs)[0] - v(xreplica.s)[0]) * 1e3
  let cascode_mv = (v(xdut.com)[0] - v(xdut.xcell.cs)[0]) * 1e3
  let switch_mv = (v(outp)[0] - v(xdut.com)[0]) * 1e3
  let unit_margin_mv = source_mv - source_vdsat[0] * 1e3
  let cascode_margin_mv = cascode_mv - cascode_vdsat[0] * 1e3
  print degeneration_mv source_mv cascode_mv switch_mv

  * least over the ends so far
  if ($high eq 0) or (rout_kohm lt least_rout_kohm)
    let least_rout_kohm = rout_kohm
  end
  if ($high eq 0) or (unit_margin_mv lt least_unit_margin_mv)
    let least_unit_margin_mv = unit_margin_mv
  end
  if ($high eq 0) or (cascode_margin_mv lt least_cascode_margin_mv)
    let least_cascode_margin_mv = cascode_margin_mv
  end

  * step from outn to outp, final value over 0.8 to 1 ns
  tran 1p 1n 0 1p
  let settle_t = time
  let settle_i = -i(vout)
  let settle_edge = 115p
  let settle_from = 800p
  let settle_to = 1n
  .include settle.inc

  if settle_ps gt most_settle_ps
    let most_settle_ps = settle_ps
  end
end

let rout_kohm = least_rout_kohm
let unit_margin_mv = least_unit_margin_mv
let cascode_margin_mv = least_cascode_margin_mv
let settle_ps = most_settle_ps
print rout_kohm unit_margin_mv cascode_margin_mv settle_ps
.endc
.end
