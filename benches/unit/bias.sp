bias unit bench
.include corner.spice
.include cells.spice

* SUPPLY RAMP IN 1 US, EN WITH VDD
VDD1 vdd1 0 pwl(0 0 100n 0 1.1u {vdd})
X1 vdd1 0 vdd1 nb1 pb1 bias
CN1 nb1 0 1p
CP1 pb1 0 0.2p
* mirror copies at the diodes' own drain voltage
XC1 dc1 nb1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
ED1 dc1 0 nb1 0 1
XP1 dp1 pb1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1
EP1 dp1 0 pb1 0 1

* SUPPLY RAMP IN 10 NS, EN WITH VDD
VDD2 vdd2 0 pwl(0 0 100n 0 110n {vdd})
X2 vdd2 0 vdd2 nb2 pb2 bias
CN2 nb2 0 1p
CP2 pb2 0 0.2p
XC2 dc2 nb2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
ED2 dc2 0 nb2 0 1

* EN RISING AT 500 NS
VDD3 vdd3 0 {vdd}
VEN3 en3 0 pwl(0 0 500n 0 500.1n {vdd})
X3 vdd3 0 en3 nb3 pb3 bias
CN3 nb3 0 1p
CP3 pb3 0 0.2p
XC3 dc3 nb3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
ED3 dc3 0 nb3 0 1

* SUPPLY STEP 1.71 TO 1.89 V
VDD4 vdd4 0 pwl(0 1.71 2.5u 1.71 3u 1.89)
X4 vdd4 0 vdd4 nb4 pb4 bias
CN4 nb4 0 1p
CP4 pb4 0 0.2p
XC4 dc4 nb4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
ED4 dc4 0 nb4 0 1

.control
tran 1n 4u 0 1n

* REFERENCE CURRENT
let i1 = -i(ed1)
let ip1 = i(ep1)
let i2 = -i(ed2)
let i3 = -i(ed3)
let i4 = -i(ed4)
meas tran iref find i1 at=2.4u
meas tran ipref find ip1 at=2.4u
meas tran isupply find i(vdd1) at=2.4u
let iref_ua = iref*1e6
let ipref_ua = ipref*1e6
let isupply_ua = -isupply*1e6 - ipref_ua
print iref_ua ipref_ua isupply_ua
meas tran nbias_v find v(nb1) at=2.4u
meas tran pbias_v find v(pb1) at=2.4u

* START-UP, 90 PERCENT OF FINAL
let i90 = 0.9*iref
meas tran t90_ramp1u when i1=i90 rise=1
meas tran t90_ramp10n when i2=i90 rise=1
meas tran t90_en when i3=i90 rise=1
let startup_ramp1u_ns = (t90_ramp1u - 1.1u)*1e9
let startup_ramp10n_ns = (t90_ramp10n - 110n)*1e9
let startup_en_ns = (t90_en - 500n)*1e9
print startup_ramp1u_ns startup_ramp10n_ns startup_en_ns
* settling to 1 percent after EN rises
let i99 = 0.99*iref
meas tran t99_en when i3=i99 rise=1
let settle_1pct_en_ns = (t99_en - 500n)*1e9
print settle_1pct_en_ns

* EN LOW
meas tran ien_low find i(vdd3) at=450n
let ien_low_na = -ien_low*1e9
print ien_low_na
meas tran nbias_off_v find v(nb3) at=450n
meas tran pbias_off_v find v(pb3) at=450n

* SUPPLY SENSITIVITY
meas tran ilo find i4 at=2.45u
meas tran ihi find i4 at=3.95u
let iref_1v71_ua = ilo*1e6
let iref_1v89_ua = ihi*1e6
let supply_change_pct = (ihi - ilo)/ilo*100
print iref_1v71_ua iref_1v89_ua supply_change_pct
.endc
.end
