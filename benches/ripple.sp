Receiver bit errors on PRBS5 with ripple on the supply
.include $ROOT/blocks/receiver.spice

* SUPPLY, POWER-DOWN, LOAD
* 20 mV peak-to-peak at 400 MHz in series with the ideal source, so no on-chip decoupling can short it
Vsupply vdd_ideal 0 {vdd}
Vripple vdd vdd_ideal sin(0 10m 400meg)
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* PHOTOCURRENT
* 20 uA peak-to-peak about 10 uA, 800 ps bits, 100 ps edges, 8-bit 1010 preamble;
* the PWL below is the output of: python3 tools/prbs.py pwl --order 5 --repeat 2
Ipd pdbias in PWL
+ 0 1e-05 7.5e-10 1e-05 8.5e-10 2e-05 1.55e-09 2e-05 1.65e-09 0 2.35e-09 0 2.45e-09 2e-05 3.15e-09 2e-05
+ 3.25e-09 0 3.95e-09 0 4.05e-09 2e-05 4.75e-09 2e-05 4.85e-09 0 5.55e-09 0 5.65e-09 2e-05 6.35e-09 2e-05
+ 6.45e-09 0 9.55e-09 0 9.65e-09 2e-05 1.115e-08 2e-05 1.125e-08 0 1.195e-08 0 1.205e-08 2e-05 1.435e-08 2e-05
+ 1.445e-08 0 1.515e-08 0 1.525e-08 2e-05 1.595e-08 2e-05 1.605e-08 0 1.675e-08 0 1.685e-08 2e-05 1.755e-08 2e-05
+ 1.765e-08 0 2.075e-08 0 2.085e-08 2e-05 2.155e-08 2e-05 2.165e-08 0 2.315e-08 0 2.325e-08 2e-05 2.395e-08 2e-05
+ 2.405e-08 0 2.475e-08 0 2.485e-08 2e-05 2.635e-08 2e-05 2.645e-08 0 2.795e-08 0 2.805e-08 2e-05 3.195e-08 2e-05
+ 3.205e-08 0 3.435e-08 0 3.445e-08 2e-05 3.595e-08 2e-05 3.605e-08 0 3.675e-08 0 3.685e-08 2e-05 3.915e-08 2e-05
+ 3.925e-08 0 3.995e-08 0 4.005e-08 2e-05 4.075e-08 2e-05 4.085e-08 0 4.155e-08 0 4.165e-08 2e-05 4.235e-08 2e-05
+ 4.245e-08 0 4.555e-08 0 4.565e-08 2e-05 4.635e-08 2e-05 4.645e-08 0 4.795e-08 0 4.805e-08 2e-05 4.875e-08 2e-05
+ 4.885e-08 0 4.955e-08 0 4.965e-08 2e-05 5.115e-08 2e-05 5.125e-08 0 5.275e-08 0 5.285e-08 2e-05 5.68e-08 2e-05

.control
save v(outp) v(outn)
tran 5p 62n 0 5p
let vdiff = v(outp)-v(outn)
wrdata ripple.txt vdiff
.endc
.end
