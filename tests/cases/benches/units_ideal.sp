three ideal unit currents in place of the dac_unit instances of units.sp

vout1 outp1 0 0.9
vout2 outp2 0 0.9
vout3 outp3 0 0.9
iunit1 outp1 0 {current1}
iunit2 outp2 0 {current2}
iunit3 outp3 0 {current3}
.end
