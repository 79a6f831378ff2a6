divider unit bench
.include corner.spice
.include cells.spice

* STIMULUS
.param fck=1.2g tck={1/fck} nval=24 mval=4
.param tphase=0.3
* TAP rising mid-crossing sits tphase*tck after the CK rising mid-crossing
.param ttap={tphase*tck + 1n - tck/6}
.param tsclk={ttap + tck/6 + 9*tck - 50p}
.param tstop=70n

vsup vdd 0 {vdd}
vss vss 0 0
vck ckd 0 pulse(0 {vdd} {1n - 15p} 30p 30p {tck/2 - 30p} {tck})
rck ckd ck 50
vtap tapd 0 pulse(0.3 1.5 {ttap} {tck/3} {tck/3} {tck/6} {tck})
rtap tapd tap 1k
vsclk sclk 0 pulse(0 {vdd} {tsclk} 100p 100p {10n - 100p} 20n)
vrst rst 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vn4 n4 0 {vdd*(int(nval/16) - 2*int(nval/32))}
vn3 n3 0 {vdd*(int(nval/8) - 2*int(nval/16))}
vn2 n2 0 {vdd*(int(nval/4) - 2*int(nval/8))}
vn1 n1 0 {vdd*(int(nval/2) - 2*int(nval/4))}
vn0 n0 0 {vdd*(nval - 2*int(nval/2))}
vm2 m2 0 {vdd*(int(mval/4) - 2*int(mval/8))}
vm1 m1 0 {vdd*(int(mval/2) - 2*int(mval/4))}
vm0 m0 0 {vdd*(mval - 2*int(mval/2))}

xdut vdd vss ck tap sclk n4 n3 n2 n1 n0 m2 m1 m0 rst nstarve div pulse divider

* STARVING BIAS
* NSTARVE comes from a pfd at the vco note's 1.2 GHz point (band 2, VCTRL 0.47 VDD), as in the core. The pfd and its
* bias have their own supply, so the supply figures stay the divider's.
vsupb vddb 0 {vdd}
ib vddb nbias 20u
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vctrl vctrl 0 {0.47*vdd}
vbhi bhi 0 {vdd}
vblo blo 0 0
xpfd vddb vss sclk div vctrl blo blo bhi blo nbias up dn inwin nstarve pfd

* LOADS
* DIV goes to a pfd flip-flop clock and the logic, PULSE to the sscp switches
cdiv div 0 5f
cpulse pulse 0 10f

.tran 5p {tstop} 0 16p

.control
set noaskquit
* CASES N = 24, 12, 13 with M = 4, 1, 7
* DIV's period is taken between its second and third rising edges, PULSE after the third SCLK edge, so start-up is excluded.
* N = 24, M = 4
alterparam nval = 24
alterparam mval = 4
reset
run
meas tran tck1 when v(ck)=0.9 rise=10
meas tran tck2 when v(ck)=0.9 rise=11
let tckm = tck2 - tck1
meas tran tdiv1 when v(div)=0.9 rise=2
meas tran tdiv2 when v(div)=0.9 rise=3
let div_period_ck_n24 = (tdiv2 - tdiv1) / tckm
print div_period_ck_n24
meas tran tsr when v(sclk)=0.9 rise=3
meas tran tpr when v(pulse)=0.9 rise=1 from=$&tsr
meas tran tpf when v(pulse)=0.9 fall=1 from=$&tsr
let pulse_width_ck_m4 = (tpf - tpr) / tckm
print pulse_width_ck_m4
let sclk_to_pulse_ps_m4 = (tpr - tsr) * 1e12
print sclk_to_pulse_ps_m4
meas tran ttap when v(tap)=0.9 rise=last from=0 to=$&tdiv2
let tap_to_div_ps_n24 = (tdiv2 - ttap) * 1e12
print tap_to_div_ps_n24
meas tran iavg avg i(vsup) from=30n to=70n
let supply_ma_n24_m4 = -iavg * 1e3
print supply_ma_n24_m4
* N = 12, M = 1
alterparam nval = 12
alterparam mval = 1
reset
run
meas tran tck1 when v(ck)=0.9 rise=10
meas tran tck2 when v(ck)=0.9 rise=11
let tckm = tck2 - tck1
meas tran tdiv1 when v(div)=0.9 rise=2
meas tran tdiv2 when v(div)=0.9 rise=3
let div_period_ck_n12 = (tdiv2 - tdiv1) / tckm
print div_period_ck_n12
meas tran tsr when v(sclk)=0.9 rise=3
meas tran tpr when v(pulse)=0.9 rise=1 from=$&tsr
meas tran tpf when v(pulse)=0.9 fall=1 from=$&tsr
let pulse_width_ck_m1 = (tpf - tpr) / tckm
print pulse_width_ck_m1
let sclk_to_pulse_ps_m1 = (tpr - tsr) * 1e12
print sclk_to_pulse_ps_m1
meas tran ttap when v(tap)=0.9 rise=last from=0 to=$&tdiv2
let tap_to_div_ps_n12 = (tdiv2 - ttap) * 1e12
print tap_to_div_ps_n12
meas tran iavg avg i(vsup) from=30n to=70n
let supply_ma_n12_m1 = -iavg * 1e3
print supply_ma_n12_m1
* N = 13, M = 7
alterparam nval = 13
alterparam mval = 7
reset
run
meas tran tck1 when v(ck)=0.9 rise=10
meas tran tck2 when v(ck)=0.9 rise=11
let tckm = tck2 - tck1
meas tran tdiv1 when v(div)=0.9 rise=2
meas tran tdiv2 when v(div)=0.9 rise=3
let div_period_ck_n13 = (tdiv2 - tdiv1) / tckm
print div_period_ck_n13
meas tran tsr when v(sclk)=0.9 rise=3
meas tran tpr when v(pulse)=0.9 rise=1 from=$&tsr
meas tran tpf when v(pulse)=0.9 fall=1 from=$&tsr
let pulse_width_ck_m7 = (tpf - tpr) / tckm
print pulse_width_ck_m7
let sclk_to_pulse_ps_m7 = (tpr - tsr) * 1e12
print sclk_to_pulse_ps_m7
meas tran ttap when v(tap)=0.9 rise=last from=0 to=$&tdiv2
let tap_to_div_ps_n13 = (tdiv2 - ttap) * 1e12
print tap_to_div_ps_n13
meas tran iavg avg i(vsup) from=30n to=70n
let supply_ma_n13_m7 = -iavg * 1e3
print supply_ma_n13_m7
.endc
.end
