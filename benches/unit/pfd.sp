pfd unit bench
.include corner.spice
.include cells.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd nbias 20u
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* OPERATING POINTS, STAND-IN RING AT 1.1 AND 0.6 GHZ
VCF vcf 0 0.9
VCS vcs 0 0.76
VHI bhi 0 {vdd}
VLO blo 0 0

* Zero phase error puts the DIV edge one reference-path delay (tref) after SCLK, as the retimed divider does.
.param tref=100p

* REFERENCE CLOCK, 50 MHZ, 50 OHM, 100 PS EDGES
VS sclk0 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
RS sclk0 sclk 50

* DIVIDER CLOCKS AT PHASE ERRORS -400, -100, 100, 400 PS AND +-600 PS AT 0.6 GHZ
VD1 div10 0 pulse(0 {vdd} {1n + tref + -400p} 100p 100p 9.9n 20n)
RD1 div10 div1 50
X1 vdd vss sclk div1 vcf blo bhi bhi bhi nbias up1 dn1 inwin1 pfd
XLU1 vss up1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLD1 vss dn1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLP1 vdd up1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XLQ1 vdd dn1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
CL1 inwin1 0 5f
VD2 div20 0 pulse(0 {vdd} {1n + tref + -100p} 100p 100p 9.9n 20n)
RD2 div20 div2 50
X2 vdd vss sclk div2 vcf blo bhi bhi bhi nbias up2 dn2 inwin2 pfd
XLU2 vss up2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLD2 vss dn2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLP2 vdd up2 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XLQ2 vdd dn2 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
CL2 inwin2 0 5f
VD5 div50 0 pulse(0 {vdd} {1n + tref + 100p} 100p 100p 9.9n 20n)
RD5 div50 div5 50
X5 vdd vss sclk div5 vcf blo bhi bhi bhi nbias up5 dn5 inwin5 pfd
XLU5 vss up5 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLD5 vss dn5 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLP5 vdd up5 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XLQ5 vdd dn5 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
CL5 inwin5 0 5f
VD6 div60 0 pulse(0 {vdd} {1n + tref + 400p} 100p 100p 9.9n 20n)
RD6 div60 div6 50
X6 vdd vss sclk div6 vcf blo bhi bhi bhi nbias up6 dn6 inwin6 pfd
XLU6 vss up6 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLD6 vss dn6 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLP6 vdd up6 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XLQ6 vdd dn6 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
CL6 inwin6 0 5f
VD7 div70 0 pulse(0 {vdd} {1n + tref + -600p} 100p 100p 9.9n 20n)
RD7 div70 div7 50
X7 vdd vss sclk div7 vcs bhi bhi bhi bhi nbias up7 dn7 inwin7 pfd
XLU7 vss up7 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLD7 vss dn7 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLP7 vdd up7 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XLQ7 vdd dn7 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
CL7 inwin7 0 5f
VD8 div80 0 pulse(0 {vdd} {1n + tref + 600p} 100p 100p 9.9n 20n)
RD8 div80 div8 50
X8 vdd vss sclk div8 vcs bhi bhi bhi bhi nbias up8 dn8 inwin8 pfd
XLU8 vss up8 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLD8 vss dn8 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
XLP8 vdd up8 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XLQ8 vdd dn8 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
CL8 inwin8 0 5f

* START WITH BOTH EDGE CELLS AND THE REPLICA CLEAR
.ic v(x1.repb)=1.7 v(x1.upb)=1.7 v(x1.dnb)=1.7
.ic v(x2.repb)=1.7 v(x2.upb)=1.7 v(x2.dnb)=1.7
.ic v(x5.repb)=1.7 v(x5.upb)=1.7 v(x5.dnb)=1.7
.ic v(x6.repb)=1.7 v(x6.upb)=1.7 v(x6.dnb)=1.7
.ic v(x7.repb)=1.7 v(x7.upb)=1.7 v(x7.dnb)=1.7
.ic v(x8.repb)=1.7 v(x8.upb)=1.7 v(x8.dnb)=1.7

.meas tran tref_s trig v(sclk) val={vdd/2} rise=2 targ v(x1.refq) val={vdd/2} rise=2
.meas tran tup_s trig v(sclk) val={vdd/2} rise=2 targ v(x1.upi) val={vdd/2} rise=2
.meas tran w_fast_s trig v(x1.orb) val={vdd/2} fall=2 targ v(x1.ordb) val={vdd/2} fall=2
.meas tran w_slow_s trig v(x7.orb) val={vdd/2} fall=2 targ v(x7.ordb) val={vdd/2} fall=2
.meas tran rst_s trig v(x2.rst) val={vdd/2} rise=2 targ v(x2.rst) val={vdd/2} fall=2
.control
tran 10p 42n
meas tran qu1 integ v(up1) from=21n to=41n
meas tran qd1 integ v(dn1) from=21n to=41n
meas tran iw1 find v(inwin1) at=41n
let up_m400_ps = 1e12 * qu1 / v(vdd)[0]
let dn_m400_ps = 1e12 * qd1 / v(vdd)[0]
let inwin_m400 = iw1 / v(vdd)[0]
meas tran qu2 integ v(up2) from=21n to=41n
meas tran qd2 integ v(dn2) from=21n to=41n
meas tran iw2 find v(inwin2) at=41n
let up_m100_ps = 1e12 * qu2 / v(vdd)[0]
let dn_m100_ps = 1e12 * qd2 / v(vdd)[0]
let inwin_m100 = iw2 / v(vdd)[0]
meas tran qu5 integ v(up5) from=21n to=41n
meas tran qd5 integ v(dn5) from=21n to=41n
meas tran iw5 find v(inwin5) at=41n
let up_p100_ps = 1e12 * qu5 / v(vdd)[0]
let dn_p100_ps = 1e12 * qd5 / v(vdd)[0]
let inwin_p100 = iw5 / v(vdd)[0]
meas tran qu6 integ v(up6) from=21n to=41n
meas tran qd6 integ v(dn6) from=21n to=41n
meas tran iw6 find v(inwin6) at=41n
let up_p400_ps = 1e12 * qu6 / v(vdd)[0]
let dn_p400_ps = 1e12 * qd6 / v(vdd)[0]
let inwin_p400 = iw6 / v(vdd)[0]
meas tran qu7 integ v(up7) from=21n to=41n
meas tran qd7 integ v(dn7) from=21n to=41n
meas tran iw7 find v(inwin7) at=41n
let up_m600_slow_ps = 1e12 * qu7 / v(vdd)[0]
let dn_m600_slow_ps = 1e12 * qd7 / v(vdd)[0]
let inwin_m600_slow = iw7 / v(vdd)[0]
meas tran qu8 integ v(up8) from=21n to=41n
meas tran qd8 integ v(dn8) from=21n to=41n
meas tran iw8 find v(inwin8) at=41n
let up_p600_slow_ps = 1e12 * qu8 / v(vdd)[0]
let dn_p600_slow_ps = 1e12 * qd8 / v(vdd)[0]
let inwin_p600_slow = iw8 / v(vdd)[0]
print up_m400_ps dn_m400_ps inwin_m400 up_m100_ps dn_m100_ps inwin_m100 up_p100_ps dn_p100_ps inwin_p100 up_p400_ps dn_p400_ps inwin_p400 up_m600_slow_ps dn_m600_slow_ps inwin_m600_slow up_p600_slow_ps dn_p600_slow_ps inwin_p600_slow 
.endc
.end
