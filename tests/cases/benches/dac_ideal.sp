* ideal dac for the step testbench: the cells of cells_ideal.sp wired as dac.spice.j2 wires them
.include cells_ideal.sp

.subckt dac vdd vss clk t0 t1 t2 iref outp outn
xretiming clk t0 t1 t2 swp1 swn1 swp2 swn2 swp3 swn3 vdd vss dac_retiming
xcore iref vcas rep swp1 swn1 swp2 swn2 swp3 swn3 outp outn vss dac_core
xbias iref vcas rep vdd vss dac_bias
.ends dac
