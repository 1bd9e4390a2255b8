Receiver overload on PRBS7 from 0 to 1 mA
.include $ROOT/blocks/receiver.spice

* SUPPLY, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* The bench starts in the high mode. .ic forces the latch's two nodes into it for the operating point
* at the 500 uA average, the loops settle around it, and the control section checks that the flag stays
* at vdd throughout the record. A nodeset alone let gmin stepping drop the flag at the ss corners.
* The receiver's own approach to the high mode (power-down, wake-up, then a step of light) is left to
* the acquisition bench (benches/acquisition.sp), and the range bench checks the mode reached from
* power-up at a steady 500 uA.
.ic v(xdut.xloop.q)={vdd} v(xdut.xloop.q_b)=0

* PHOTOCURRENT
* 0 to 1 mA, 800 ps bits, 100 ps edges, 8-bit 1010 preamble;
* the PWL below is the output of: python3 tools/prbs.py pwl --order 7 --repeat 1 --low-ua 0 --high-ua 1000
Ipd pdbias in PWL
+ 0 0.0005 7.5e-10 0.0005 8.5e-10 0.001 1.55e-09 0.001 1.65e-09 0 2.35e-09 0 2.45e-09 0.001 3.15e-09 0.001
+ 3.25e-09 0 3.95e-09 0 4.05e-09 0.001 4.75e-09 0.001 4.85e-09 0 5.55e-09 0 5.65e-09 0.001 6.35e-09 0.001
+ 6.45e-09 0 1.195e-08 0 1.205e-08 0.001 1.275e-08 0.001 1.285e-08 0 1.675e-08 0 1.685e-08 0.001 1.835e-08 0.001
+ 1.845e-08 0 2.155e-08 0 2.165e-08 0.001 2.235e-08 0.001 2.245e-08 0 2.315e-08 0 2.325e-08 0.001 2.395e-08 0.001
+ 2.405e-08 0 2.635e-08 0 2.645e-08 0.001 2.955e-08 0.001 2.965e-08 0 3.115e-08 0 3.125e-08 0.001 3.195e-08 0.001
+ 3.205e-08 0 3.435e-08 0 3.445e-08 0.001 3.515e-08 0.001 3.525e-08 0 3.595e-08 0 3.605e-08 0.001 3.755e-08 0.001
+ 3.765e-08 0 3.915e-08 0 3.925e-08 0.001 4.155e-08 0.001 4.165e-08 0 4.235e-08 0 4.245e-08 0.001 4.315e-08 0.001
+ 4.325e-08 0 4.395e-08 0 4.405e-08 0.001 4.475e-08 0.001 4.485e-08 0 4.635e-08 0 4.645e-08 0.001 5.035e-08 0.001
+ 5.045e-08 0 5.115e-08 0 5.125e-08 0.001 5.195e-08 0.001 5.205e-08 0 5.515e-08 0 5.525e-08 0.001 5.755e-08 0.001
+ 5.765e-08 0 5.995e-08 0 6.005e-08 0.001 6.075e-08 0.001 6.085e-08 0 6.235e-08 0 6.245e-08 0.001 6.315e-08 0.001
+ 6.325e-08 0 6.475e-08 0 6.485e-08 0.001 6.635e-08 0.001 6.645e-08 0 6.715e-08 0 6.725e-08 0.001 6.875e-08 0.001
+ 6.885e-08 0 6.955e-08 0 6.965e-08 0.001 7.035e-08 0.001 7.045e-08 0 7.115e-08 0 7.125e-08 0.001 7.275e-08 0.001
+ 7.285e-08 0 7.355e-08 0 7.365e-08 0.001 7.675e-08 0.001 7.685e-08 0 7.755e-08 0 7.765e-08 0.001 7.915e-08 0.001
+ 7.925e-08 0 8.155e-08 0 8.165e-08 0.001 8.315e-08 0.001 8.325e-08 0 8.395e-08 0 8.405e-08 0.001 8.475e-08 0.001
+ 8.485e-08 0 8.635e-08 0 8.645e-08 0.001 8.715e-08 0.001 8.725e-08 0 8.795e-08 0 8.805e-08 0.001 9.035e-08 0.001
+ 9.045e-08 0 9.115e-08 0 9.125e-08 0.001 9.355e-08 0.001 9.365e-08 0 9.515e-08 0 9.525e-08 0.001 9.675e-08 0.001
+ 9.685e-08 0 9.835e-08 0 9.845e-08 0.001 9.915e-08 0.001 9.925e-08 0 9.995e-08 0 1.0005e-07 0.001 1.0075e-07 0.001
+ 1.0085e-07 0 1.0155e-07 0 1.0165e-07 0.001 1.0235e-07 0.001 1.0245e-07 0 1.0315e-07 0 1.0325e-07 0.001 1.088e-07 0.001

.control
save outp outn vdd in pdbias xdut.tia_in xdut.high
tran 5p 115n 0 5p
let vdiff = v(outp)-v(outn)
wrdata overload.txt vdiff
meas tran high_min min v(xdut.high)
meas tran vdd_min min v(vdd)
let reverse = v(pdbias)-v(in)
meas tran tia_in_max max v(xdut.tia_in)
meas tran reverse_min min reverse
if high_min > 0.9*vdd_min
  echo "tia_in_max_v = $&tia_in_max"
  echo "pd_reverse_min_v = $&reverse_min"
else
  echo "overload: the range flag left the high mode during the record"
end
.endc
.end
