* Receiver top level
* The leaf blocks come from their own files. tia_fb joins tia_in here, so a
* stability bench can open the TIA loops between the two pins. The photodiode's cathode
* goes to pdbias, and rssi sources a copy of its current into a resistor to vss.
.subckt receiver in pd outp outn pdbias rssi vdd vss
Xline in tia_in vss line
Xtia tia_in tia_in rep_in rep_in tia_out rep_out high pdbias en en_b vdd vss tia_pair
Xdriver tia_out rep_out outp outn ib_drv en en_b vdd vss driver
Xloop outp outn tia_in rep_in high ib_loop en en_b vdd vss offset_loop
Xsupply pdbias pdbias rssi ib_pds en en_b vdd vss pd_supply
Xbias pd en en_b ib_drv ib_loop ib_pds vdd vss bias
.ends receiver
