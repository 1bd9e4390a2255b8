TIA pair alone: input impedance, headroom and power-down current
.include $ROOT/blocks/receiver.spice

* SUPPLIES, ENABLES, INPUT, DRIVER LOAD
Vpair vdd_pair 0 {vdd}
Vrest vdd 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vhigh high 0 0
Vpdbias pdbias 0 {vdd-0.2}
Iin 0 tia_in dc 0 ac 1
Xdut tia_in tia_in rep_in rep_in tia_out rep_out high pdbias en en_b vdd_pair 0 tia_pair
Xdriver tia_out rep_out outp outn ib_drv en en_b vdd 0 driver
Iib vdd ib_drv 100u
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* OPERATING-POINT COPIES
* The extracted pair renumbers its devices, so VDSAT is read from bench copies of the main
* input device and cascode whose terminals follow the pair's nodes through unity VCVS.
Ein_g in_g 0 tia_in 0 1
Ein_d in_d 0 xdut.main_x 0 1
Xcopy_in in_d in_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=16 m=16
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
Ecas_g cas_g 0 xdut.cas_g 0 1
Ecas_s cas_s 0 xdut.main_x 0 1
Ecas_d cas_d 0 tia_out 0 1
Xcopy_cas cas_d cas_g cas_s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=16 m=16
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
op
let supply = v(vdd)
set supply_v = $&supply
let headroom_mv = (supply - v(tia_out))*1e3
let margin_in = @m.xcopy_in.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcopy_in.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_cas = @m.xcopy_cas.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcopy_cas.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_margin_mv = min(margin_in, margin_cas)*1e3
let pair_ma = -i(vpair)*1e3
echo "headroom_mv = $&headroom_mv"
echo "vdsat_margin_mv = $&vdsat_margin_mv"
echo "pair_ma = $&pair_ma"

ac dec 20 1meg 10G
let zin = mag(v(tia_in))
meas ac zin_mid find zin at=50e6
meas ac zin_max max zin from=50e6 to=1e9
meas ac zin_min min zin from=50e6 to=1e9
let zin_ohm = zin_mid
let zin_spread_pct = (zin_max - zin_min)/zin_mid*100
echo "zin_ohm = $&zin_ohm"
echo "zin_spread_pct = $&zin_spread_pct"
let zr = real(v(tia_in))
let zi = imag(v(tia_in))
let tr = real(v(tia_out))
let ti = imag(v(tia_out))
wrdata zin.txt zr zi tr ti

* POWER-DOWN
alter ven dc = 0
alter venb dc = $supply_v
alter iib dc = 0
op
let sleep_ua = -i(vpair)*1e6
echo "sleep_ua = $&sleep_ua"
.endc
.end
