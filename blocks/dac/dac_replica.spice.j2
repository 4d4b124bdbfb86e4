.subckt dac_replica vb vcas vss high=0
{% for finger in range(source.nf) %}
xsource{{ finger }} cs vb s vss {{ source.model }} w={{ source.w | number }} l={{ source.l | number }}
{% endfor %}
xdegeneration s vss vss {{ degeneration.model }} l={{ degeneration.l | number }}
xcascode vb vcas cs vss {{ cascode.model }} w={{ (cascode.w * cascode.nf / segments) | number }} l={{ cascode.l | number }}
ecascode vcas vss vol='v(vb) + {{ bias.vcas_offset_min | number }} + high * ({{ bias.vcas_offset_max | number }} - {{ bias.vcas_offset_min | number }})'
.ends dac_replica
