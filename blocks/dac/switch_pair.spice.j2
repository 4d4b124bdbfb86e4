.subckt switch_pair outp outn swp swn com vss
{% for finger in range(switch.nf) %}
xplus{{ finger }} outp swp com vss {{ switch.model }} w={{ switch.w | number }} l={{ switch.l | number }}
{% endfor %}
{% for finger in range(switch.nf) %}
xminus{{ finger }} outn swn com vss {{ switch.model }} w={{ switch.w | number }} l={{ switch.l | number }}
{% endfor %}
.ends switch_pair
