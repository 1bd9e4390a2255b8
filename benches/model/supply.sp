Photodiode supply alone: rssi against the photocurrent, and its path from vdd to pdbias
* The photodiode is a current out of pdbias with its 0.3 pF, rssi drives 1 kohm as in the
* receiver, and the bias block feeds ib_pds. Its other outputs end on 0.5 V.

* SUPPLY, POWER-DOWN, PHOTODIODE
Vsupply vdd 0 dc {vdd} ac 0
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Iph pdbias 0 dc 10u
Cpd pdbias 0 0.3p

* SUPPLY WITH ITS BIAS
Xsupply pdbias pdbias rssi ib_pds en en_b vdd 0 pd_supply
Xbias pd en en_b ib_drv ib_loop ib_pds vdd 0 bias
Vdrv_bias ib_drv 0 dc 0.5
Vloop_bias ib_loop 0 dc 0.5
Rrssi rssi 0 1k

.control
save v(rssi) v(pdbias) v(vdd)

* rssi at each photocurrent, in uA, each operating point in its own plot
alter iph dc=0u
op
alter iph dc=2u
op
alter iph dc=10u
op
alter iph dc=100u
op
alter iph dc=500u
op
let rssi_0ua = op1.v(rssi)*1e3
let rssi_2ua = op2.v(rssi)*1e3
let rssi_10ua = op3.v(rssi)*1e3
let rssi_100ua = op4.v(rssi)*1e3
let rssi_500ua = op5.v(rssi)*1e3
print rssi_0ua rssi_2ua rssi_10ua rssi_100ua rssi_500ua > supply_rssi.txt

* vdd to pdbias at 10 uA
alter iph dc=10u
alter vsupply acmag=1
ac dec 40 100k 1G
let pdbias_per_vdd = v(pdbias)/v(vdd)
wrdata supply_ac.txt pdbias_per_vdd
.endc
.end
