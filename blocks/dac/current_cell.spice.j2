.subckt current_cell out vb vcas vss
{% for k in range(segments) %}
{% for finger in range(source.nf) %}
xsource{{ k }}_{{ finger }} cs vb s{{ k }} vss {{ source.model }} w={{ source.w | number }} l={{ source.l | number }}
{% endfor %}
xdegeneration{{ k }} s{{ k }} vss vss {{ degeneration.model }} l={{ degeneration.l | number }}
{% endfor %}
{% for finger in range(cascode.nf) %}
xcascode{{ finger }} out vcas cs vss {{ cascode.model }} w={{ cascode.w | number }} l={{ cascode.l | number }}
{% endfor %}
.ends current_cell
