{% set r = retimer %}
{% set kit = "sky130_fd_pr__" %}
{% set nfet = kit ~ "nfet_01v8" %}
{% set pfet = kit ~ "pfet_01v8" %}
{% set l = "l=" ~ (r.l | number) %}
.subckt dac_retimer clk ckb t swp swn vdd vss
* master, transparent while clk is low
* It closes at the rising edge, so m must be settled when the latches evaluate. At the falling
* edge its pfet side opens with the PMOS-precharged latch's precharge, on the pin's clk, but can
* only raise mb, which turns the NMOS-precharged latch's input on mb off; m follows one
* inverter later, after ckb has turned that latch's tail off.
{% for k in range(r.master_p_count) %}
xmaster_p_data{{ k if r.master_p_count > 1 else "" }} master_p t vdd vdd {{ pfet }} w={{ r.master_p_w | number }} {{ l }}
xmaster_p_clock{{ k if r.master_p_count > 1 else "" }} mb clk master_p vdd {{ pfet }} w={{ r.master_p_w | number }} {{ l }}
{% endfor %}
xmaster_n_clock mb ckb master_n vss {{ nfet }} w={{ r.master_n_w | number }} {{ l }}
xmaster_n_data master_n t vss vss {{ nfet }} w={{ r.master_n_w | number }} {{ l }}
xmaster_inv_p m mb vdd vdd {{ pfet }} w={{ r.inverter_p_w | number }} {{ l }}
xmaster_inv_n m mb vss vss {{ nfet }} w={{ r.inverter_n_w | number }} {{ l }}
xfeedback_p_data feedback_p m vdd vdd {{ pfet }} w={{ r.feedback_p_w | number }} {{ l }}
xfeedback_p_clock mb ckb feedback_p vdd {{ pfet }} w={{ r.feedback_p_w | number }} {{ l }}
xfeedback_n_clock mb clk feedback_n vss {{ nfet }} w={{ r.feedback_n_w | number }} {{ l }}
xfeedback_n_data feedback_n m vss vss {{ nfet }} w={{ r.feedback_n_w | number }} {{ l }}

* latch precharged high on the pin's clk, pa falls when m is high
* Its tail turns off at the falling edge before the master opens, so the falling side needs no guard.
xplatch_pre_a pa clk vdd vdd {{ pfet }} w={{ r.platch_pre_w | number }} {{ l }}
xplatch_pre_b pb clk vdd vdd {{ pfet }} w={{ r.platch_pre_w | number }} {{ l }}
xplatch_keep_a pa pb vdd vdd {{ pfet }} w={{ r.platch_keep_w | number }} {{ l }}
xplatch_keep_b pb pa vdd vdd {{ pfet }} w={{ r.platch_keep_w | number }} {{ l }}
xplatch_in_a pa m platch_tail vss {{ kit ~ r.platch_model }} w={{ r.platch_in_w | number }} {{ l }}
xplatch_in_b pb mb platch_tail vss {{ kit ~ r.platch_model }} w={{ r.platch_in_w | number }} {{ l }}
xplatch_tail platch_tail clk vss vss {{ kit ~ r.platch_model }} w={{ r.platch_tail_w | number }} {{ l }}

* latch precharged low on ckb, one inverter after the pin, na rises when m is high
xnlatch_pre_a na ckb vss vss {{ nfet }} w={{ r.nlatch_pre_w | number }} {{ l }}
xnlatch_pre_b nb ckb vss vss {{ nfet }} w={{ r.nlatch_pre_w | number }} {{ l }}
xnlatch_keep_a na nb vss vss {{ nfet }} w={{ r.nlatch_keep_w | number }} {{ l }}
xnlatch_keep_b nb na vss vss {{ nfet }} w={{ r.nlatch_keep_w | number }} {{ l }}
xnlatch_in_a na mb nlatch_tail vdd {{ pfet }} w={{ r.nlatch_in_w | number }} {{ l }}
xnlatch_in_b nb m nlatch_tail vdd {{ pfet }} w={{ r.nlatch_in_w | number }} {{ l }}
{% for k in range(r.nlatch_tail_count) %}
xnlatch_tail{{ k if r.nlatch_tail_count > 1 else "" }} nlatch_tail ckb vdd vdd {{ pfet }} w={{ r.nlatch_tail_w | number }} {{ l }}
{% endfor %}

* hold stage, set by the nlatch and reset by the platch
{% for side, down, up in (("p", "na", "pb"), ("n", "nb", "pa")) %}
{% for k in range(r.hold_down_count) %}
xhold_{{ side }}_down{{ k if r.hold_down_count > 1 else "" }} h{{ side }} {{ down }} vss vss {{ kit ~ r.hold_down_model }} w={{ r.hold_down_w | number }} {{ l }}
{% endfor %}
{% for k in range(r.hold_up_count) %}
xhold_{{ side }}_up{{ k if r.hold_up_count > 1 else "" }} h{{ side }} {{ up }} vdd vdd {{ pfet }} w={{ r.hold_up_w | number }} {{ l }}
{% endfor %}
{% endfor %}
xkeep_p_n hp hn vss vss {{ nfet }} w={{ r.keep_n_w | number }} {{ l }}
xkeep_p_p hp hn vdd vdd {{ pfet }} w={{ r.keep_p_w | number }} {{ l }}
xkeep_n_n hn hp vss vss {{ nfet }} w={{ r.keep_n_w | number }} {{ l }}
xkeep_n_p hn hp vdd vdd {{ pfet }} w={{ r.keep_p_w | number }} {{ l }}

* switch gate drivers
{% for side in ("p", "n") %}
{% for k in range(r.driver_n_count) %}
xdriver_{{ side }}_n{{ k if r.driver_n_count > 1 else "" }} sw{{ side }} h{{ side }} vss vss {{ nfet }} w={{ r.driver_n_w | number }} {{ l }}
{% endfor %}
{% for k in range(r.driver_p_count) %}
xdriver_{{ side }}_p{{ k if r.driver_p_count > 1 else "" }} sw{{ side }} h{{ side }} vdd vdd {{ pfet }} w={{ r.driver_p_w | number }} {{ l }}
{% endfor %}
{% endfor %}
.ends dac_retimer
