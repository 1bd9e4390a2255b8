Receiver eye in the high mode, PRBS7 of 100 uA pp about a strong mean
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* RANGE FLAG
* The flag is a latch, and with the loop around it the operating point can also settle with the flag
* between the rails. As in the range bench, 1 kohm holds q at vdd for the operating point at the mean
* light, and the control section requires the hold's current there to be negligible, so that operating
* point is the receiver's own. The hold lets go at t = 0, and the flag must stay at vdd throughout.
Bhold xdut.xloop.q 0 i = time > 0 ? 0 : (v(xdut.xloop.q) - {vdd})/1k

* PHOTOCURRENT
* The mean light less 50 uA in one source, and in the other 0 to 100 uA: its mean at the operating
* point, then 800 ps bits with 100 ps edges after an 8-bit 1010 preamble. The PWL is the output of:
* python3 tools/prbs.py pwl --order 7 --repeat 1 --low-ua 0 --high-ua 100
Ibase pdbias in dc {(iph_ua - 50)*1u}
Ipd pdbias in PWL
+ 0 5e-05 7.5e-10 5e-05 8.5e-10 0.0001 1.55e-09 0.0001 1.65e-09 0 2.35e-09 0 2.45e-09 0.0001 3.15e-09 0.0001
+ 3.25e-09 0 3.95e-09 0 4.05e-09 0.0001 4.75e-09 0.0001 4.85e-09 0 5.55e-09 0 5.65e-09 0.0001 6.35e-09 0.0001
+ 6.45e-09 0 1.195e-08 0 1.205e-08 0.0001 1.275e-08 0.0001 1.285e-08 0 1.675e-08 0 1.685e-08 0.0001 1.835e-08 0.0001
+ 1.845e-08 0 2.155e-08 0 2.165e-08 0.0001 2.235e-08 0.0001 2.245e-08 0 2.315e-08 0 2.325e-08 0.0001 2.395e-08 0.0001
+ 2.405e-08 0 2.635e-08 0 2.645e-08 0.0001 2.955e-08 0.0001 2.965e-08 0 3.115e-08 0 3.125e-08 0.0001 3.195e-08 0.0001
+ 3.205e-08 0 3.435e-08 0 3.445e-08 0.0001 3.515e-08 0.0001 3.525e-08 0 3.595e-08 0 3.605e-08 0.0001 3.755e-08 0.0001
+ 3.765e-08 0 3.915e-08 0 3.925e-08 0.0001 4.155e-08 0.0001 4.165e-08 0 4.235e-08 0 4.245e-08 0.0001 4.315e-08 0.0001
+ 4.325e-08 0 4.395e-08 0 4.405e-08 0.0001 4.475e-08 0.0001 4.485e-08 0 4.635e-08 0 4.645e-08 0.0001 5.035e-08 0.0001
+ 5.045e-08 0 5.115e-08 0 5.125e-08 0.0001 5.195e-08 0.0001 5.205e-08 0 5.515e-08 0 5.525e-08 0.0001 5.755e-08 0.0001
+ 5.765e-08 0 5.995e-08 0 6.005e-08 0.0001 6.075e-08 0.0001 6.085e-08 0 6.235e-08 0 6.245e-08 0.0001 6.315e-08 0.0001
+ 6.325e-08 0 6.475e-08 0 6.485e-08 0.0001 6.635e-08 0.0001 6.645e-08 0 6.715e-08 0 6.725e-08 0.0001 6.875e-08 0.0001
+ 6.885e-08 0 6.955e-08 0 6.965e-08 0.0001 7.035e-08 0.0001 7.045e-08 0 7.115e-08 0 7.125e-08 0.0001 7.275e-08 0.0001
+ 7.285e-08 0 7.355e-08 0 7.365e-08 0.0001 7.675e-08 0.0001 7.685e-08 0 7.755e-08 0 7.765e-08 0.0001 7.915e-08 0.0001
+ 7.925e-08 0 8.155e-08 0 8.165e-08 0.0001 8.315e-08 0.0001 8.325e-08 0 8.395e-08 0 8.405e-08 0.0001 8.475e-08 0.0001
+ 8.485e-08 0 8.635e-08 0 8.645e-08 0.0001 8.715e-08 0.0001 8.725e-08 0 8.795e-08 0 8.805e-08 0.0001 9.035e-08 0.0001
+ 9.045e-08 0 9.115e-08 0 9.125e-08 0.0001 9.355e-08 0.0001 9.365e-08 0 9.515e-08 0 9.525e-08 0.0001 9.675e-08 0.0001
+ 9.685e-08 0 9.835e-08 0 9.845e-08 0.0001 9.915e-08 0.0001 9.925e-08 0 9.995e-08 0 1.0005e-07 0.0001 1.0075e-07 0.0001
+ 1.0085e-07 0 1.0155e-07 0 1.0165e-07 0.0001 1.0235e-07 0.0001 1.0245e-07 0 1.0315e-07 0 1.0325e-07 0.0001 1.088e-07 0.0001

.control
save outp outn vdd in pdbias xdut.tia_in xdut.high xdut.xloop.q
op
let hold_na = abs(v(xdut.xloop.q) - v(vdd))/1k*1e9
let held = hold_na lt 10
set held = "$&held"
set hold_na = "$&hold_na"
let high_op = v(xdut.high) gt 0.9*v(vdd)
set high_op = "$&high_op"
* 5 ps at most: larger steps smoothed the ringing of a mismatched line
tran 5p 115n 0 5p
let vdiff = v(outp)-v(outn)
meas tran high_min min v(xdut.high)
meas tran vdd_min min v(vdd)
if $held = 0
  echo "eye_high: the hold carries $hold_na nA at the operating point"
else
if $high_op = 0
  echo "eye_high: the operating point is not in the high mode"
else
if high_min > 0.9*vdd_min
  wrdata eye_high.txt vdiff
else
  echo "eye_high: the range flag left the high mode during the record"
end
end
end
.endc
.end
