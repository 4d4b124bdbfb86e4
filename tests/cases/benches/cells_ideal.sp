* ideal dac_retiming, dac_core and dac_bias for the cells_step and step testbenches
* The gates of retimer k cross at half the supply rise_k after the edge at 7 ns and fall_k after
* the edge at 13 ns, each gate ramping over 30 ps. Unit k sinks 100 uA into outp and outn in
* proportion to its gates. A 12 uA pulse into outp ends in a 12 ps ramp centred settle_rise after
* 7 ns and settle_fall after 13 ns, where it passes 6 uA, 1 % of the 600 uA step. vb is 0.7 V and
* vcas 1.08 V, each moved by a set amount from 0.5 ns before the edge after a change to 0.5 ns
* after it (vb_rise and vcas_rise at 9 ns, vb_fall and vcas_fall at 15 ns). Each retimer's hold
* nodes are resistors to vss, so that the testbench's .ic finds them.

.subckt dac_retimer vss
rhp hp vss 1meg
rhn hn vss 1meg
.ends dac_retimer

.subckt dac_retiming clk t0 t1 t2 swp1 swn1 swp2 swn2 swp3 swn3 vdd vss
xretimer1 vss dac_retimer
xretimer2 vss dac_retimer
xretimer3 vss dac_retimer
vswp1 swp1 vss pwl(0 0 {7n + rise1 - 15p} 0 {7n + rise1 + 15p} {vdd} {13n + fall1 - 15p} {vdd} {13n + fall1 + 15p} 0)
vswn1 swn1 vss pwl(0 {vdd} {7n + rise1 - 15p} {vdd} {7n + rise1 + 15p} 0 {13n + fall1 - 15p} 0 {13n + fall1 + 15p} {vdd})
vswp2 swp2 vss pwl(0 0 {7n + rise2 - 15p} 0 {7n + rise2 + 15p} {vdd} {13n + fall2 - 15p} {vdd} {13n + fall2 + 15p} 0)
vswn2 swn2 vss pwl(0 {vdd} {7n + rise2 - 15p} {vdd} {7n + rise2 + 15p} 0 {13n + fall2 - 15p} 0 {13n + fall2 + 15p} {vdd})
vswp3 swp3 vss pwl(0 0 {7n + rise3 - 15p} 0 {7n + rise3 + 15p} {vdd} {13n + fall3 - 15p} {vdd} {13n + fall3 + 15p} 0)
vswn3 swn3 vss pwl(0 {vdd} {7n + rise3 - 15p} {vdd} {7n + rise3 + 15p} 0 {13n + fall3 - 15p} 0 {13n + fall3 + 15p} {vdd})
.ends dac_retiming

.subckt dac_core vb vcas rep swp1 swn1 swp2 swn2 swp3 swn3 outp outn vss
bunitp1 outp vss i = 100u * v(swp1, vss) / vdd
bunitn1 outn vss i = 100u * v(swn1, vss) / vdd
bunitp2 outp vss i = 100u * v(swp2, vss) / vdd
bunitn2 outn vss i = 100u * v(swn2, vss) / vdd
bunitp3 outp vss i = 100u * v(swp3, vss) / vdd
bunitn3 outn vss i = 100u * v(swn3, vss) / vdd
iring outp vss pwl(0 0 7250p 0 7251p 12u {7n + settle_rise - 6p} 12u {7n + settle_rise + 6p} 0
+ 13250p 0 13251p 12u {13n + settle_fall - 6p} 12u {13n + settle_fall + 6p} 0)
.ends dac_core

.subckt dac_bias iref vcas rep vdd vss
rreplica iref shift 70k
vshift shift vss pwl(0 0 8500p 0 8600p {vb_rise} 9400p {vb_rise} 9500p 0
+ 14500p 0 14600p {vb_fall} 15400p {vb_fall} 15500p 0)
vcascode vcas vss pwl(0 1.08 8500p 1.08 8600p {1.08 + vcas_rise} 9400p {1.08 + vcas_rise} 9500p 1.08
+ 14500p 1.08 14600p {1.08 + vcas_fall} 15400p {1.08 + vcas_fall} 15500p 1.08)
rrep rep vss 1meg
.ends dac_bias
