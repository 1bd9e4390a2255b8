* Lumped spiral: L with series R for Q = 8 at 1 GHz and its winding capacitance
* The kit has no inductor model, so the coil is an ideal L with its losses.
.subckt coil a b vss inductance=10n
Lcoil a mid {inductance}
Rloss mid b {6.2832e9*inductance/8} $ Q = 8 at 1 GHz
Cwind_a a vss 10f $ winding capacitance, each end
Cwind_b b vss 10f
.ends coil
