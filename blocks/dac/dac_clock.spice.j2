{% set r = retimer %}
{% set nfet = "sky130_fd_pr__" ~ r.leaf_n_model %}
{% set pfet = "sky130_fd_pr__pfet_01v8" %}
.subckt dac_clock clk ck1 ck2 ck3 vdd vss
{% for branch in range(1, 4) %}
* branch {{ branch }}
{% for kind, model, rail, width, count in (("n", nfet, "vss", r.leaf_n_w, r.leaf_n_count), ("p", pfet, "vdd", r.leaf_p_w, r.leaf_p_count)) %}
{% for k in range(count) %}
xleaf{{ branch }}_{{ kind }}{{ k if count > 1 else "" }} ck{{ branch }} clk {{ rail }} {{ rail }} {{ model }} w={{ width | number }} l={{ r.l | number }}
{% endfor %}
{% endfor %}
{% endfor %}
.ends dac_clock
