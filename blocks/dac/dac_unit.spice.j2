.subckt dac_unit vb vcas swp swn outp outn vss
xcell com vb vcas vss current_cell
xswitch outp outn swp swn com vss switch_pair
.ends dac_unit
