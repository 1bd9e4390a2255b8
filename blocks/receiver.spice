* Receiver top level
* The leaf blocks come from their own files. tia_fb joins tia_in here, so a
* stability bench can open the TIA loops between the two pins.
.subckt receiver in pd outp outn vdd vss
Xline in tia_in vss line
Xtia tia_in tia_in rep_in rep_in tia_out rep_out en en_b vdd vss tia_pair
Xdriver tia_out rep_out outp outn ib_drv en en_b vdd vss driver
Xloop outp outn tia_in rep_in ib_loop en en_b vdd vss offset_loop
Xbias pd en en_b ib_drv ib_loop vdd vss bias
.ends receiver
