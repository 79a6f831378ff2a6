helper_cp unit bench
.include corner.spice
.include cells.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd nbias 20u
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* VCTRL AS A FRACTION OF VDD
VF frac 0 0.5
EC vc 0 frac 0 {vdd}
VM1 vc vup 0
VM2 vc vdn 0
VM3 vc voff 0

* UP ON, DN ON, ENABLE OFF
XUP vdd vss nbias vdd vdd vss vup helper_cp
XDN vdd vss nbias vdd vss vdd vdn helper_cp
XOFF vdd vss nbias vss vdd vdd voff helper_cp

* Nominal currents are the tt figures at mid window, so other corners report their drift from tt.
* 100 PS PULSES AT MID WINDOW
VMID vmid 0 {vdd/2}
VPU pu 0 pulse(0 {vdd} 1n 20p 20p 100p 10n)
VPD pd 0 pulse(0 {vdd} 1n 20p 20p 100p 10n)
VM4 vmid vtu 0
VM5 vmid vtd 0
XTU vdd vss nbias vdd pu vss vtu helper_cp
XTD vdd vss nbias vdd vss pd vtd helper_cp

.csparam inom_up=98.69e-6
.csparam inom_dn=94.74e-6

.control
dc VF 0.28 0.72 0.01
let iup = -i(vm1)
let idn = i(vm2)
let ileak = abs(i(vm3))
let eup = 100 * (iup / inom_up - 1)
let edn = 100 * (idn / inom_dn - 1)
let iup_mid_ua = 1e6 * iup[22]
let idn_mid_ua = 1e6 * idn[22]
let iup_min_ua = 1e6 * vecmin(iup)
let iup_max_ua = 1e6 * vecmax(iup)
let idn_min_ua = 1e6 * vecmin(idn)
let idn_max_ua = 1e6 * vecmax(idn)
let err_up_pct = vecmax(abs(eup))
let err_dn_pct = vecmax(abs(edn))
let leak_off_na = 1e9 * vecmax(ileak)
print iup_mid_ua idn_mid_ua iup_min_ua iup_max_ua idn_min_ua idn_max_ua err_up_pct err_dn_pct leak_off_na
tran 1p 3n
meas tran q_up integ i(vm4) from=0.5n to=2.8n
meas tran q_dn integ i(vm5) from=0.5n to=2.8n
let q_up_fc = -1e15 * q_up
let q_dn_fc = 1e15 * q_dn
let q_ideal_fc = 1e15 * inom_up * 120e-12
print q_up_fc q_dn_fc q_ideal_fc
.endc
.end
