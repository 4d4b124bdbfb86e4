.subckt dac vdd vss clk t0 t1 t2 iref outp outn
* latch row: three retimers and their clock tree, driving the switch gates
xretiming clk t0 t1 t2 swp1 swn1 swp2 swn2 swp3 swn3 vdd vss dac_retiming

* core: three units and the replica segment, whose gate is the iref pin
xcore iref vcas rep swp1 swn1 swp2 swn2 swp3 swn3 outp outn vss dac_core

* bias: iref into the replica through its cascode, and the cascode gate
xbias iref vcas rep vdd vss dac_bias
.ends dac
