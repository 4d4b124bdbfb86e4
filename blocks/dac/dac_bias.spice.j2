.subckt dac_bias iref vcas rep vdd vss
* iref into the core's replica segment, through a tenth of a unit's cascode
xcascode iref vcas rep vss {{ cascode.model }} w={{ (cascode.w * cascode.nf / segments) | number }} l={{ cascode.l | number }}

* copy of one source segment
* The copy has no cascode, so it conducts as soon as iref lifts vb and the branch needs no start-up.
xcopy mirror iref copy_source vss {{ source.model }} w={{ source.w | number }} l={{ source.l | number }}
xcopy_degeneration copy_source vss vss {{ degeneration.model }} l={{ degeneration.l | number }}

* pmos mirror
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w={{ bias_branch.mirror_w | number }} l={{ bias_branch.mirror_l | number }}
xmirror_out vcas mirror vdd vdd sky130_fd_pr__pfet_01v8 w={{ bias_branch.mirror_w | number }} l={{ bias_branch.mirror_l | number }}

* level shift
{% for k in range(bias_branch.shift_segments) %}
xshift{{ k }} {{ "vcas" if loop.first else "shift%d" % k }} {{ "level" if loop.last else "shift%d" % (k + 1) }} vss {{ degeneration.model }} l={{ bias_branch.shift_l | number }}
{% endfor %}

* second replica of the iref path, which holds the foot of the shift at vb
xlevel_cascode level vcas level_drain vss {{ cascode.model }} w={{ (cascode.w * cascode.nf / segments) | number }} l={{ cascode.l | number }}
xlevel level_drain level level_source vss {{ source.model }} w={{ source.w | number }} l={{ source.l | number }}
xlevel_degeneration level_source vss vss {{ degeneration.model }} l={{ degeneration.l | number }}
.ends dac_bias
