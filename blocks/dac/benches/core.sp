dac_core on the bias stand-in: current, output resistance and settling of each unit on outp

.param vdd=1.8
.options reltol=1e-5 noinit
.include ../../../build/netlist/bias_standin.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bias stand-in, with iref at one segment's current into the replica segment
iref vdd vb 10u
xstandin vb vcas rep vss bias_standin

* switch gates, every unit on outn until the control section steers one to outp
* op and dc take the time-zero value of each pwl.
vswp1 swp1 vss pwl(0 0 1n 0)
vswn1 swn1 vss pwl(0 {vdd} 1n {vdd})
vswp2 swp2 vss pwl(0 0 1n 0)
vswn2 swn2 vss pwl(0 {vdd} 1n {vdd})
vswp3 swp3 vss pwl(0 0 1n 0)
vswn3 swn3 vss pwl(0 {vdd} 1n {vdd})

* outputs driven at the pins
vout outp vss 0.9
vother outn vss 0.9

xdut vb vcas rep swp1 swn1 swp2 swn2 swp3 swn3 outp outn vss dac_core

.control
* the run folders have no .spiceinit
set num_threads=1

* worst of the two window ends, per unit
* Each analysis opens a new plot, so the worst values are kept in the const plot, which every plot sees.
setplot const
let supply = @vsupply[dc]
foreach unit 1 2 3
  let least_rout_kohm$unit = 0
  let most_settle_ps$unit = 0
end

foreach high 0 1
  * Only the vectors that the figures use are saved, because saving every vector doubles the
  * run time. reset drops the save list, so it is given again at each end.
  alterparam bias_standin high=$high
  reset
  save v(outp) i(vout) v(vb) v(vcas)

  * the end of the corner's window, every unit on outn
  op
  let vcas_offset_v = v(vcas) - v(vb)
  print vcas_offset_v

  * The unit number is braced before [pwl], where a bare $unit would read the bracket as its index.
  foreach unit 1 2 3
    * unit alone on outp
    alter @vswp{$unit}[pwl] = [ 0 $&supply 1n $&supply ]
    alter @vswn{$unit}[pwl] = [ 0 0 1n 0 ]

    op
    let unit_ua = -i(vout) * 1e6
    print unit_ua

    dc vout 0.6 1.2 0.1
    let rout_v = v(outp)
    let rout_i = -i(vout)
    .include rout.inc
    if ($high eq 0) or (rout_kohm lt least_rout_kohm$unit)
      let least_rout_kohm$unit = rout_kohm
    end

    * step from outn to outp, final value over 0.8 to 1 ns
    alter @vswp{$unit}[pwl] = [ 0 0 100p 0 130p $&supply ]
    alter @vswn{$unit}[pwl] = [ 0 $&supply 100p $&supply 130p 0 ]
    tran 1p 1n 0 1p
    let settle_t = time
    let settle_i = -i(vout)
    let settle_edge = 115p
    let settle_from = 800p
    let settle_to = 1n
    .include settle.inc
    if settle_ps gt most_settle_ps$unit
      let most_settle_ps$unit = settle_ps
    end

    * back to outn, or the unit would step again in the next unit's transient
    alter @vswp{$unit}[pwl] = [ 0 0 1n 0 ]
    alter @vswn{$unit}[pwl] = [ 0 $&supply 1n $&supply ]
  end
end

foreach unit 1 2 3
  let rout_kohm = least_rout_kohm$unit
  print rout_kohm
end
foreach unit 1 2 3
  let settle_ps = most_settle_ps$unit
  print settle_ps
end
.endc
.end
