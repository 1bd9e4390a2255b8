Range flag at a light held just past its own threshold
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

* LIGHT
* side = 1 wakes at 50 uA in the low mode and drifts up at 1 uA/us; side = -1 wakes at 100 uA in
* the high mode and drifts down. The drift starts at 4 us and stops at the flag's first change,
* where the light steps by delta_ua further the same way and is then held. A negative delta_ua
* steps back across the threshold. The bench's own latch (seen) marks that change, so the held
* level follows each corner's and each sample's own threshold.
.param start_ua = {side > 0 ? 50 : 100}
* Each record ends 40 us after a set at up to 95 uA or a clear down to 35 uA
.csparam stop_s = {side > 0 ? 89u : 109u}
Vgo go 0 pwl(0 0 4u 0 4.001u 1)
Bseen 0 seen i = (v(go) > 0.5 && {side}*(v(xdut.high) - 0.5*v(vdd)) > 0 && v(seen) < 1) ? 1m : 0
Cseen seen 0 1p
Rseen seen 0 1T
Bdrift 0 drift i = (v(go) > 0.5 && v(seen) < 0.5) ? 1u : 0
Cdrift drift 0 1p
Rdrift drift 0 1T
Blight light_ua 0 v = {start_ua} + {side}*(v(drift) + (v(seen) > 0.5 ? {delta_ua} : 0))
Bph pdbias in i = 1u*v(light_ua)

* Gear integration: with the trapezoidal rule the latch's nodes rang from one time step to the
* next after a set, and the solver could land on the latch's other state when set_l switched
.option method=gear

.control
save outp outn vdd xdut.high seen light_ua
tran 5n $&stop_s 0 10n
let vdiff = v(outp)-v(outn)
set wr_singlescale
wrdata hold.txt vdiff v(xdut.high) v(vdd) v(seen) v(light_ua)
.endc
.end
