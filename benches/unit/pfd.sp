pfd unit bench
.include corner.spice
.include cells.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd nbias 20u
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* OPERATING POINTS OF THE VCO NOTE, 1.2 GHZ AT BAND 2 AND 0.47 VDD, 0.6 GHZ AT BAND 10 AND 0.53 VDD
VCF vcf 0 {0.47*vdd}
VCS vcs 0 {0.53*vdd}
VHI bhi 0 {vdd}
VLO blo 0 0

* Zero error puts DIV's mid-crossing on REFQ's, one reference-path delay (tref_ps at tt) after SCLK's.
.param tref=241p

* REFERENCE CLOCK, 50 MHZ, 50 OHM, 100 PS EDGES
VS sclk0 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
RS sclk0 sclk 50

* DIVIDER CLOCK, TWO CYCLES AT EACH ERROR -600, -400, -150, 0, +150, +400, +600 PS
VD div0 0 pwl(0 0
+ {1n+tref-600p} 0 {1n+tref-600p+100p} {vdd} {11n+tref-600p} {vdd} {11n+tref-600p+100p} 0
+ {21n+tref-600p} 0 {21n+tref-600p+100p} {vdd} {31n+tref-600p} {vdd} {31n+tref-600p+100p} 0
+ {41n+tref-400p} 0 {41n+tref-400p+100p} {vdd} {51n+tref-400p} {vdd} {51n+tref-400p+100p} 0
+ {61n+tref-400p} 0 {61n+tref-400p+100p} {vdd} {71n+tref-400p} {vdd} {71n+tref-400p+100p} 0
+ {81n+tref-150p} 0 {81n+tref-150p+100p} {vdd} {91n+tref-150p} {vdd} {91n+tref-150p+100p} 0
+ {101n+tref-150p} 0 {101n+tref-150p+100p} {vdd} {111n+tref-150p} {vdd} {111n+tref-150p+100p} 0
+ {121n+tref+0p} 0 {121n+tref+0p+100p} {vdd} {131n+tref+0p} {vdd} {131n+tref+0p+100p} 0
+ {141n+tref+0p} 0 {141n+tref+0p+100p} {vdd} {151n+tref+0p} {vdd} {151n+tref+0p+100p} 0
+ {161n+tref+150p} 0 {161n+tref+150p+100p} {vdd} {171n+tref+150p} {vdd} {171n+tref+150p+100p} 0
+ {181n+tref+150p} 0 {181n+tref+150p+100p} {vdd} {191n+tref+150p} {vdd} {191n+tref+150p+100p} 0
+ {201n+tref+400p} 0 {201n+tref+400p+100p} {vdd} {211n+tref+400p} {vdd} {211n+tref+400p+100p} 0
+ {221n+tref+400p} 0 {221n+tref+400p+100p} {vdd} {231n+tref+400p} {vdd} {231n+tref+400p+100p} 0
+ {241n+tref+600p} 0 {241n+tref+600p+100p} {vdd} {251n+tref+600p} {vdd} {251n+tref+600p+100p} 0
+ {261n+tref+600p} 0 {261n+tref+600p+100p} {vdd} {271n+tref+600p} {vdd} {271n+tref+600p+100p} 0
+ )
RD div0 div 50

* PFD AT 1.2 GHZ AND AT 0.6 GHZ, PUMP INPUT GATES AND 5 FF ON THE OUTPUTS
X1 vdd vss sclk div vcf blo blo bhi blo nbias up1 dn1 inwin1 nstarve1 pfd
XLupn1 vss up1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLupp1 vdd up1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XLdnn1 vss dn1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLdnp1 vdd dn1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
CL1 inwin1 0 5f
X2 vdd vss sclk div vcs bhi blo bhi blo nbias up2 dn2 inwin2 nstarve2 pfd
XLupn2 vss up2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLupp2 vdd up2 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XLdnn2 vss dn2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLdnp2 vdd dn2 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
CL2 inwin2 0 5f
* The divider's matched-stage starving device on each NSTARVE
XLst1 vss nstarve1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.3
XLst2 vss nstarve2 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.3

* START WITH BOTH SIDES CLEAR
.ic v(x1.dv_q)={vdd} v(x1.dnb)={vdd} v(x1.wins)=0 v(x2.dv_q)={vdd} v(x2.dnb)={vdd} v(x2.wins)=0

.control
tran 5p 283n 0 16p
let vref = v(vdd)[0]
let half = vref / 2
* REFERENCE PATH, WINDOW AND RESET, SECOND CYCLE
meas tran tref trig v(sclk) val=$&half rise=2 targ v(x1.refq) val=$&half rise=2
meas tran w1 trig v(x1.win_source) val=$&half rise=2 targ v(x1.win_delayed) val=$&half rise=2
meas tran w2 trig v(x2.win_source) val=$&half rise=2 targ v(x2.win_delayed) val=$&half rise=2
meas tran rstw trig v(x1.rst) val=$&half rise=12 targ v(x1.rst) val=$&half fall=12
* UP AND DN WIDTHS OVER EACH CASE'S SECOND CYCLE, INWIN AT ITS END
meas tran qup integ v(up1) from=20n to=40n
let up_m600_ps = 1e12 * qup / vref
meas tran qdn integ v(dn1) from=20n to=40n
let dn_m600_ps = 1e12 * qdn / vref
meas tran iw find v(inwin1) at=40n
let inwin_m600 = iw / vref
print up_m600_ps dn_m600_ps inwin_m600
meas tran qup integ v(up1) from=60n to=80n
let up_m400_ps = 1e12 * qup / vref
meas tran qdn integ v(dn1) from=60n to=80n
let dn_m400_ps = 1e12 * qdn / vref
meas tran iw find v(inwin1) at=80n
let inwin_m400 = iw / vref
print up_m400_ps dn_m400_ps inwin_m400
meas tran qup integ v(up1) from=100n to=120n
let up_m150_ps = 1e12 * qup / vref
meas tran qdn integ v(dn1) from=100n to=120n
let dn_m150_ps = 1e12 * qdn / vref
meas tran iw find v(inwin1) at=120n
let inwin_m150 = iw / vref
print up_m150_ps dn_m150_ps inwin_m150
meas tran qup integ v(up1) from=140n to=160n
let up_z0_ps = 1e12 * qup / vref
meas tran qdn integ v(dn1) from=140n to=160n
let dn_z0_ps = 1e12 * qdn / vref
meas tran iw find v(inwin1) at=160n
let inwin_z0 = iw / vref
print up_z0_ps dn_z0_ps inwin_z0
meas tran qup integ v(up1) from=180n to=200n
let up_p150_ps = 1e12 * qup / vref
meas tran qdn integ v(dn1) from=180n to=200n
let dn_p150_ps = 1e12 * qdn / vref
meas tran iw find v(inwin1) at=200n
let inwin_p150 = iw / vref
print up_p150_ps dn_p150_ps inwin_p150
meas tran qup integ v(up1) from=220n to=240n
let up_p400_ps = 1e12 * qup / vref
meas tran qdn integ v(dn1) from=220n to=240n
let dn_p400_ps = 1e12 * qdn / vref
meas tran iw find v(inwin1) at=240n
let inwin_p400 = iw / vref
print up_p400_ps dn_p400_ps inwin_p400
meas tran qup integ v(up1) from=260n to=280n
let up_p600_ps = 1e12 * qup / vref
meas tran qdn integ v(dn1) from=260n to=280n
let dn_p600_ps = 1e12 * qdn / vref
meas tran iw find v(inwin1) at=280n
let inwin_p600 = iw / vref
print up_p600_ps dn_p600_ps inwin_p600
* WINDOW FROM THE NET WIDTH AT +-600 PS, W IS 600 PS LESS THE NET
meas tran qup integ v(up2) from=20n to=40n
let up_m600_0g6_ps = 1e12 * qup / vref
meas tran qdn integ v(dn2) from=20n to=40n
let dn_m600_0g6_ps = 1e12 * qdn / vref
print up_m600_0g6_ps dn_m600_0g6_ps
meas tran qup integ v(up2) from=260n to=280n
let up_p600_0g6_ps = 1e12 * qup / vref
meas tran qdn integ v(dn2) from=260n to=280n
let dn_p600_0g6_ps = 1e12 * qdn / vref
print up_p600_0g6_ps dn_p600_0g6_ps
let tref_ps = 1e12 * tref
let w_1g2_ps = 1e12 * w1
let w_0g6_ps = 1e12 * w2
let rst_ps = 1e12 * rstw
let window_1g2_ps = 600 - (dn_m600_ps - up_m600_ps + up_p600_ps - dn_p600_ps) / 2
let window_0g6_ps = 600 - (dn_m600_0g6_ps - up_m600_0g6_ps + up_p600_0g6_ps - dn_p600_0g6_ps) / 2
print tref_ps w_1g2_ps w_0g6_ps window_1g2_ps window_0g6_ps rst_ps
.endc
.end
