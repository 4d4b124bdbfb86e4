.subckt bias_standin vb vcas rep vss high=0
xcascode vb vcas rep vss {{ cascode.model }} w={{ (cascode.w * cascode.nf / segments) | number }} l={{ cascode.l | number }}
* The corner is known by vdd and the temperature. A pair that matches no corner of sizing.toml
* leaves vcas at 0 / 0, which fails the operating point, rather than run on another corner's window.
ecascode vcas vss vol='v(vb) + {% for name, window in bias.items() %}((abs(vdd - {{ window.vdd | number }}) < 0.005 && abs(temper - {{ window.temp | number }}) < 0.5) ? {{ window.vcas_offset_min | number }} + high * ({{ window.vcas_offset_max | number }} - {{ window.vcas_offset_min | number }}) : {% endfor %}0 / 0{% for name in bias %}){% endfor %}'
.ends bias_standin
