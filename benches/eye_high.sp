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
* The mean at the operating point, then PRBS7 of 100 uA pp about it: 800 ps bits with 100 ps edges
* from 0.8 ns on, repeated for ever. This ngspice takes no repeat on a current source, so the pattern
* repeats in a voltage source, in amperes as volts, from 0 to 100 uA. The PWL is one period from:
* python3 tools/prbs.py period --order 7 --low-ua 0 --high-ua 100
Vdata data 0 PWL
+ 0 5e-05 5e-11 0 4.75e-09 0 4.85e-09 0.0001 5.55e-09 0.0001 5.65e-09 0 9.55e-09 0 9.65e-09 0.0001
+ 1.115e-08 0.0001 1.125e-08 0 1.435e-08 0 1.445e-08 0.0001 1.515e-08 0.0001 1.525e-08 0 1.595e-08 0 1.605e-08 0.0001
+ 1.675e-08 0.0001 1.685e-08 0 1.915e-08 0 1.925e-08 0.0001 2.235e-08 0.0001 2.245e-08 0 2.395e-08 0 2.405e-08 0.0001
+ 2.475e-08 0.0001 2.485e-08 0 2.715e-08 0 2.725e-08 0.0001 2.795e-08 0.0001 2.805e-08 0 2.875e-08 0 2.885e-08 0.0001
+ 3.035e-08 0.0001 3.045e-08 0 3.195e-08 0 3.205e-08 0.0001 3.435e-08 0.0001 3.445e-08 0 3.515e-08 0 3.525e-08 0.0001
+ 3.595e-08 0.0001 3.605e-08 0 3.675e-08 0 3.685e-08 0.0001 3.755e-08 0.0001 3.765e-08 0 3.915e-08 0 3.925e-08 0.0001
+ 4.315e-08 0.0001 4.325e-08 0 4.395e-08 0 4.405e-08 0.0001 4.475e-08 0.0001 4.485e-08 0 4.795e-08 0 4.805e-08 0.0001
+ 5.035e-08 0.0001 5.045e-08 0 5.275e-08 0 5.285e-08 0.0001 5.355e-08 0.0001 5.365e-08 0 5.515e-08 0 5.525e-08 0.0001
+ 5.595e-08 0.0001 5.605e-08 0 5.755e-08 0 5.765e-08 0.0001 5.915e-08 0.0001 5.925e-08 0 5.995e-08 0 6.005e-08 0.0001
+ 6.155e-08 0.0001 6.165e-08 0 6.235e-08 0 6.245e-08 0.0001 6.315e-08 0.0001 6.325e-08 0 6.395e-08 0 6.405e-08 0.0001
+ 6.555e-08 0.0001 6.565e-08 0 6.635e-08 0 6.645e-08 0.0001 6.955e-08 0.0001 6.965e-08 0 7.035e-08 0 7.045e-08 0.0001
+ 7.195e-08 0.0001 7.205e-08 0 7.435e-08 0 7.445e-08 0.0001 7.595e-08 0.0001 7.605e-08 0 7.675e-08 0 7.685e-08 0.0001
+ 7.755e-08 0.0001 7.765e-08 0 7.915e-08 0 7.925e-08 0.0001 7.995e-08 0.0001 8.005e-08 0 8.075e-08 0 8.085e-08 0.0001
+ 8.315e-08 0.0001 8.325e-08 0 8.395e-08 0 8.405e-08 0.0001 8.635e-08 0.0001 8.645e-08 0 8.795e-08 0 8.805e-08 0.0001
+ 8.955e-08 0.0001 8.965e-08 0 9.115e-08 0 9.125e-08 0.0001 9.195e-08 0.0001 9.205e-08 0 9.275e-08 0 9.285e-08 0.0001
+ 9.355e-08 0.0001 9.365e-08 0 9.435e-08 0 9.445e-08 0.0001 9.515e-08 0.0001 9.525e-08 0 9.595e-08 0 9.605e-08 0.0001
+ 1.0155e-07 0.0001 1.016e-07 5e-05
+ r=0 td=0.8n
Bpd pdbias in i = {(iph_ua - 50)*1u} + v(data)

.control
save outp outn vdd in pdbias xdut.tia_in xdut.high xdut.xloop.q
op
let hold_na = abs(v(xdut.xloop.q) - v(vdd))/1k*1e9
let held = hold_na lt 10
set held = "$&held"
set hold_na = "$&hold_na"
let high_op = v(xdut.high) gt 0.9*v(vdd)
set high_op = "$&high_op"
* two periods: the eye is read on the second
tran 5p 210n 0 5p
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
