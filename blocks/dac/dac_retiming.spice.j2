.subckt dac_retiming clk t0 t1 t2 swp1 swn1 swp2 swn2 swp3 swn3 vdd vss
xclock clk ck1 ck2 ck3 vdd vss dac_clock
xretimer1 clk ck1 t0 swp1 swn1 vdd vss dac_retimer
xretimer2 clk ck2 t1 swp2 swn2 vdd vss dac_retimer
xretimer3 clk ck3 t2 swp3 swn3 vdd vss dac_retimer
.ends dac_retiming
