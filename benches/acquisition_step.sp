Acquisition of data after a step of light in operation
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE WITH ITS JUNCTION, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Gpd pdbias in data 0 1
Dpd in pdbias photodiode
.model photodiode d(is=1p n=1.2)
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* The range flag is a latch, so the operating point at 10 uA could also settle in the high mode.
* 1 kohm to vss holds q low for the operating point only, and the control section requires the
* hold's current there to be negligible.
Bhold xdut.xloop.q 0 i = time > 0 ? 0 : v(xdut.xloop.q)/1k

* PHOTOCURRENT
* 10 uA at the operating point, then PRBS7 between 0 and 1 mA from the first UI on, with 800 ps bits,
* 100 ps edges and an 8-bit 1010 preamble, repeated for ever. The PWL, in amperes as volts, is the output of:
* python3 tools/prbs.py pwl --order 7 --low-ua 0 --high-ua 1000 --periodic --first-ua 10
Vdata data 0 PWL(
+ 0 1e-05 7.5e-10 0.0005 8.5e-10 0.001 1.55e-09 0.001 1.65e-09 0 2.35e-09 0 2.45e-09 0.001 3.15e-09 0.001
+ 3.25e-09 0 3.95e-09 0 4.05e-09 0.001 4.75e-09 0.001 4.85e-09 0 5.55e-09 0 5.65e-09 0.001 6.35e-09 0.001
+ 6.45e-09 0 7.25e-09 0 1.195e-08 0 1.205e-08 0.001 1.275e-08 0.001 1.285e-08 0 1.675e-08 0 1.685e-08 0.001
+ 1.835e-08 0.001 1.845e-08 0 2.155e-08 0 2.165e-08 0.001 2.235e-08 0.001 2.245e-08 0 2.315e-08 0 2.325e-08 0.001
+ 2.395e-08 0.001 2.405e-08 0 2.635e-08 0 2.645e-08 0.001 2.955e-08 0.001 2.965e-08 0 3.115e-08 0 3.125e-08 0.001
+ 3.195e-08 0.001 3.205e-08 0 3.435e-08 0 3.445e-08 0.001 3.515e-08 0.001 3.525e-08 0 3.595e-08 0 3.605e-08 0.001
+ 3.755e-08 0.001 3.765e-08 0 3.915e-08 0 3.925e-08 0.001 4.155e-08 0.001 4.165e-08 0 4.235e-08 0 4.245e-08 0.001
+ 4.315e-08 0.001 4.325e-08 0 4.395e-08 0 4.405e-08 0.001 4.475e-08 0.001 4.485e-08 0 4.635e-08 0 4.645e-08 0.001
+ 5.035e-08 0.001 5.045e-08 0 5.115e-08 0 5.125e-08 0.001 5.195e-08 0.001 5.205e-08 0 5.515e-08 0 5.525e-08 0.001
+ 5.755e-08 0.001 5.765e-08 0 5.995e-08 0 6.005e-08 0.001 6.075e-08 0.001 6.085e-08 0 6.235e-08 0 6.245e-08 0.001
+ 6.315e-08 0.001 6.325e-08 0 6.475e-08 0 6.485e-08 0.001 6.635e-08 0.001 6.645e-08 0 6.715e-08 0 6.725e-08 0.001
+ 6.875e-08 0.001 6.885e-08 0 6.955e-08 0 6.965e-08 0.001 7.035e-08 0.001 7.045e-08 0 7.115e-08 0 7.125e-08 0.001
+ 7.275e-08 0.001 7.285e-08 0 7.355e-08 0 7.365e-08 0.001 7.675e-08 0.001 7.685e-08 0 7.755e-08 0 7.765e-08 0.001
+ 7.915e-08 0.001 7.925e-08 0 8.155e-08 0 8.165e-08 0.001 8.315e-08 0.001 8.325e-08 0 8.395e-08 0 8.405e-08 0.001
+ 8.475e-08 0.001 8.485e-08 0 8.635e-08 0 8.645e-08 0.001 8.715e-08 0.001 8.725e-08 0 8.795e-08 0 8.805e-08 0.001
+ 9.035e-08 0.001 9.045e-08 0 9.115e-08 0 9.125e-08 0.001 9.355e-08 0.001 9.365e-08 0 9.515e-08 0 9.525e-08 0.001
+ 9.675e-08 0.001 9.685e-08 0 9.835e-08 0 9.845e-08 0.001 9.915e-08 0.001 9.925e-08 0 9.995e-08 0 1.0005e-07 0.001
+ 1.0075e-07 0.001 1.0085e-07 0 1.0155e-07 0 1.0165e-07 0.001 1.0235e-07 0.001 1.0245e-07 0 1.0315e-07 0 1.0325e-07 0.001
+ 1.0875e-07 0.001 1.0885e-07 0)
+ r=7.25e-09

.control
save outp outn vdd in pdbias xdut.tia_in xdut.high xdut.xloop.q
op
let hold_na = abs(v(xdut.xloop.q))/1k*1e9
let held = hold_na lt 10
set held = "$&held"
set hold_na = "$&hold_na"
let low_mode = v(xdut.high) lt 0.1*v(vdd)
set low_mode = "$&low_mode"
tran 5p 5.2u 0 80p
let vdiff = v(outp)-v(outn)
let reverse = v(pdbias)-v(in)
meas tran tia_in_max max v(xdut.tia_in)
meas tran reverse_min min reverse
if $held = 0
  echo "acquisition_step: the hold carries $hold_na nA at the operating point"
else
if $low_mode = 0
  echo "acquisition_step: the operating point at 10 uA is not in the low mode"
else
  echo "tia_in_max_v = $&tia_in_max"
  echo "pd_reverse_min_v = $&reverse_min"
  wrdata acquisition_step.txt vdiff
end
end
.endc
.end
