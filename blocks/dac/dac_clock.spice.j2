{% set r = retimer %}
{% set nfet = "sky130_fd_pr__nfet_01v8" %}
{% set pfet = "sky130_fd_pr__pfet_01v8" %}
.subckt dac_clock clk ck1 ck2 ck3 vdd vss
{% for branch in range(1, 4) %}
* branch {{ branch }}
{% for k in range(r.leaf_count) %}
{% set suffix = k if r.leaf_count > 1 else "" %}
xleaf{{ branch }}_n{{ suffix }} ck{{ branch }} clk vss vss {{ nfet }} w={{ r.leaf_n_w | number }} l={{ r.l | number }}
xleaf{{ branch }}_p{{ suffix }} ck{{ branch }} clk vdd vdd {{ pfet }} w={{ r.leaf_p_w | number }} l={{ r.l | number }}
{% endfor %}
{% endfor %}
.ends dac_clock
