Range flag's mode changes with PRBS7 data on a slow ramp of the light
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Cpd in pdbias 0.3p
* pd released at 0.2 us, so the flag starts from its power-down state
Vpd pd_drive 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* AVERAGE LIGHT
* 20 uA through wake-up, then 10 uA/us up to 105 uA and down to 12 uA, held to the end.
* A faster ramp outruns the offset loop at the slow corners. Without data the flag set at ss_cold at
* 74 uA on 25 uA/us, with 62 mV on the output, against 48 uA on 10 uA/us and 43 uA on 5 uA/us (72, 65
* and 62 uA at tt). With data at tt, halving this ramp moved the set and clear from 65 and 34 uA to 62
* and 37 uA, and the disturbances from 0.11 and 0.48 us to 0.10 and 0.57 us. The top leaves 1 us of
* ramp after the latest set (94 uA at ss_hot_poly_low), and the clear at ss_cold (17 uA) leaves 2 us
* for the output to settle. Single runs while designing, work trees of 1493d87 and 76f61f9 (one
* circuit), extracted pair.
Vlight light 0 pwl(0 20u 4u 20u 12.5u 105u 21.8u 12u 23.5u 12u)

* DATA
* PRBS7 of 20 uA peak-to-peak about the average, 800 ps bits, 100 ps edges, from the ramp's start.
* A fixed amplitude (the specification's PRBS7 amplitude) rather than a fixed extinction ratio, so
* every corner crosses its thresholds with the same data. The light stays above 2 uA at the floor.
* The PWL is one period from: python3 tools/prbs.py period --order 7 --low-ua -10 --high-ua 10
* The current sources of this ngspice take no repeat, so the pattern repeats in a voltage source.
Vdata data light PWL
+ 0 0 5e-11 -1e-05 4.75e-09 -1e-05 4.85e-09 1e-05 5.55e-09 1e-05 5.65e-09 -1e-05 9.55e-09 -1e-05 9.65e-09 1e-05
+ 1.115e-08 1e-05 1.125e-08 -1e-05 1.435e-08 -1e-05 1.445e-08 1e-05 1.515e-08 1e-05 1.525e-08 -1e-05 1.595e-08 -1e-05 1.605e-08 1e-05
+ 1.675e-08 1e-05 1.685e-08 -1e-05 1.915e-08 -1e-05 1.925e-08 1e-05 2.235e-08 1e-05 2.245e-08 -1e-05 2.395e-08 -1e-05 2.405e-08 1e-05
+ 2.475e-08 1e-05 2.485e-08 -1e-05 2.715e-08 -1e-05 2.725e-08 1e-05 2.795e-08 1e-05 2.805e-08 -1e-05 2.875e-08 -1e-05 2.885e-08 1e-05
+ 3.035e-08 1e-05 3.045e-08 -1e-05 3.195e-08 -1e-05 3.205e-08 1e-05 3.435e-08 1e-05 3.445e-08 -1e-05 3.515e-08 -1e-05 3.525e-08 1e-05
+ 3.595e-08 1e-05 3.605e-08 -1e-05 3.675e-08 -1e-05 3.685e-08 1e-05 3.755e-08 1e-05 3.765e-08 -1e-05 3.915e-08 -1e-05 3.925e-08 1e-05
+ 4.315e-08 1e-05 4.325e-08 -1e-05 4.395e-08 -1e-05 4.405e-08 1e-05 4.475e-08 1e-05 4.485e-08 -1e-05 4.795e-08 -1e-05 4.805e-08 1e-05
+ 5.035e-08 1e-05 5.045e-08 -1e-05 5.275e-08 -1e-05 5.285e-08 1e-05 5.355e-08 1e-05 5.365e-08 -1e-05 5.515e-08 -1e-05 5.525e-08 1e-05
+ 5.595e-08 1e-05 5.605e-08 -1e-05 5.755e-08 -1e-05 5.765e-08 1e-05 5.915e-08 1e-05 5.925e-08 -1e-05 5.995e-08 -1e-05 6.005e-08 1e-05
+ 6.155e-08 1e-05 6.165e-08 -1e-05 6.235e-08 -1e-05 6.245e-08 1e-05 6.315e-08 1e-05 6.325e-08 -1e-05 6.395e-08 -1e-05 6.405e-08 1e-05
+ 6.555e-08 1e-05 6.565e-08 -1e-05 6.635e-08 -1e-05 6.645e-08 1e-05 6.955e-08 1e-05 6.965e-08 -1e-05 7.035e-08 -1e-05 7.045e-08 1e-05
+ 7.195e-08 1e-05 7.205e-08 -1e-05 7.435e-08 -1e-05 7.445e-08 1e-05 7.595e-08 1e-05 7.605e-08 -1e-05 7.675e-08 -1e-05 7.685e-08 1e-05
+ 7.755e-08 1e-05 7.765e-08 -1e-05 7.915e-08 -1e-05 7.925e-08 1e-05 7.995e-08 1e-05 8.005e-08 -1e-05 8.075e-08 -1e-05 8.085e-08 1e-05
+ 8.315e-08 1e-05 8.325e-08 -1e-05 8.395e-08 -1e-05 8.405e-08 1e-05 8.635e-08 1e-05 8.645e-08 -1e-05 8.795e-08 -1e-05 8.805e-08 1e-05
+ 8.955e-08 1e-05 8.965e-08 -1e-05 9.115e-08 -1e-05 9.125e-08 1e-05 9.195e-08 1e-05 9.205e-08 -1e-05 9.275e-08 -1e-05 9.285e-08 1e-05
+ 9.355e-08 1e-05 9.365e-08 -1e-05 9.435e-08 -1e-05 9.445e-08 1e-05 9.515e-08 1e-05 9.525e-08 -1e-05 9.595e-08 -1e-05 9.605e-08 1e-05
+ 1.0155e-07 1e-05 1.016e-07 0
+ r=0 td=4u
Gph pdbias in data 0 1

.control
save outp outn vdd xdut.high light
tran 100p 23.5u 0 1n
let vdiff = v(outp)-v(outn)
let light_ua = v(light)*1e6
set wr_singlescale
wrdata ramp_data.txt vdiff v(xdut.high) v(vdd) light_ua
.endc
.end
