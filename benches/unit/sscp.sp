sscp unit bench
.include corner.spice
.include cells.spice

* SOURCES
.param vcm=0.9 vc=0.9 vdt=0 vstep=0 t4=1 t3=0 t2=0 t1=0 t0=0 en=1 pdc=1
VDD vdd 0 {vdd}
IBIAS vdd nbias 20u
XMB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
VD vd vd1 {vdt}
* Input step 1.5 ns before a pulse
VSTEP vd1 0 pwl(0 0 40.5n 0 40.55n {vstep})
BVS vs 0 V={vcm}+V(vd)/2
BVDC vdc 0 V={vcm}-V(vd)/2
VEN en 0 {en*vdd}
VT4 trim4 0 {t4*vdd}
VT3 trim3 0 {t3*vdd}
VT2 trim2 0 {t2*vdd}
VT1 trim1 0 {t1*vdd}
VT0 trim0 0 {t0*vdd}
* PULSE is high for the DC sweeps, 3.33 ns every 20 ns for the transient.
VPULSE pulses 0 pulse({pdc*vdd} {vdd} 2n 50p 50p 3.28n 20n)
RPULSE pulses pulse 50
* Positive i(vc) is current delivered into VCTRL.
VC vctrl 0 {vc}
X1 vdd 0 nbias vs vdc pulse en trim4 trim3 trim2 trim1 trim0 vctrl sscp
* Copy of R1 for Gm x R
XRCOPY rcopy 0 0 sky130_fd_pr__res_high_po_1p41 L=815.2 mult=1
VRCOPY rcopy 0 0.1
.csparam vddc={vdd}

.control
set wr_singlescale
echo "RESULTS"
* DC SWEEPS AT CODE 16
* Gm is the chord over +-150 mV. Linearity error is against that chord through the zero point,
* in percent of the full-scale current. Current error is against 5 uA/V at +-150 mV.
alterparam vcm=0.9
alterparam vc=0.9
reset
dc vd -0.15 0.15 0.01
let iout = i(vc)
let gm = (iout[0] - iout[30]) / 0.3 * 1e6
let lerr = abs(iout - iout[15] + gm * 1e-6 * v(vd)) / (gm * 1e-6 * 0.15) * 100
let lin = vecmax(lerr)
let ierr = max(abs(iout[0] - 0.75e-6), abs(iout[30] + 0.75e-6)) / 0.75e-6 * 100
let off = iout[15] * 1e9
echo "gm_uA_per_V_cm0p9_vctrl0p9 = $&gm"
set keep_gm = $&gm
echo "linearity_error_pct_cm0p9_vctrl0p9 = $&lin"
echo "current_error_pct_cm0p9_vctrl0p9 = $&ierr"
echo "offset_nA_cm0p9_vctrl0p9 = $&off"
alterparam vcm=0.9
alterparam vc=0.5
reset
dc vd -0.15 0.15 0.01
let iout = i(vc)
let gm = (iout[0] - iout[30]) / 0.3 * 1e6
let lerr = abs(iout - iout[15] + gm * 1e-6 * v(vd)) / (gm * 1e-6 * 0.15) * 100
let lin = vecmax(lerr)
let ierr = max(abs(iout[0] - 0.75e-6), abs(iout[30] + 0.75e-6)) / 0.75e-6 * 100
let off = iout[15] * 1e9
echo "gm_uA_per_V_cm0p9_vctrl0p5 = $&gm"
echo "linearity_error_pct_cm0p9_vctrl0p5 = $&lin"
echo "current_error_pct_cm0p9_vctrl0p5 = $&ierr"
echo "offset_nA_cm0p9_vctrl0p5 = $&off"
alterparam vcm=0.9
alterparam vc=1.3
reset
dc vd -0.15 0.15 0.01
let iout = i(vc)
let gm = (iout[0] - iout[30]) / 0.3 * 1e6
let lerr = abs(iout - iout[15] + gm * 1e-6 * v(vd)) / (gm * 1e-6 * 0.15) * 100
let lin = vecmax(lerr)
let ierr = max(abs(iout[0] - 0.75e-6), abs(iout[30] + 0.75e-6)) / 0.75e-6 * 100
let off = iout[15] * 1e9
echo "gm_uA_per_V_cm0p9_vctrl1p3 = $&gm"
echo "linearity_error_pct_cm0p9_vctrl1p3 = $&lin"
echo "current_error_pct_cm0p9_vctrl1p3 = $&ierr"
echo "offset_nA_cm0p9_vctrl1p3 = $&off"
alterparam vcm=0.5
alterparam vc=0.9
reset
dc vd -0.15 0.15 0.01
let iout = i(vc)
let gm = (iout[0] - iout[30]) / 0.3 * 1e6
let lerr = abs(iout - iout[15] + gm * 1e-6 * v(vd)) / (gm * 1e-6 * 0.15) * 100
let lin = vecmax(lerr)
let ierr = max(abs(iout[0] - 0.75e-6), abs(iout[30] + 0.75e-6)) / 0.75e-6 * 100
let off = iout[15] * 1e9
echo "gm_uA_per_V_cm0p5_vctrl0p9 = $&gm"
echo "linearity_error_pct_cm0p5_vctrl0p9 = $&lin"
echo "current_error_pct_cm0p5_vctrl0p9 = $&ierr"
echo "offset_nA_cm0p5_vctrl0p9 = $&off"
alterparam vcm=0.5
alterparam vc=0.5
reset
dc vd -0.15 0.15 0.01
let iout = i(vc)
let gm = (iout[0] - iout[30]) / 0.3 * 1e6
let lerr = abs(iout - iout[15] + gm * 1e-6 * v(vd)) / (gm * 1e-6 * 0.15) * 100
let lin = vecmax(lerr)
let ierr = max(abs(iout[0] - 0.75e-6), abs(iout[30] + 0.75e-6)) / 0.75e-6 * 100
let off = iout[15] * 1e9
echo "gm_uA_per_V_cm0p5_vctrl0p5 = $&gm"
echo "linearity_error_pct_cm0p5_vctrl0p5 = $&lin"
echo "current_error_pct_cm0p5_vctrl0p5 = $&ierr"
echo "offset_nA_cm0p5_vctrl0p5 = $&off"
alterparam vcm=0.5
alterparam vc=1.3
reset
dc vd -0.15 0.15 0.01
let iout = i(vc)
let gm = (iout[0] - iout[30]) / 0.3 * 1e6
let lerr = abs(iout - iout[15] + gm * 1e-6 * v(vd)) / (gm * 1e-6 * 0.15) * 100
let lin = vecmax(lerr)
let ierr = max(abs(iout[0] - 0.75e-6), abs(iout[30] + 0.75e-6)) / 0.75e-6 * 100
let off = iout[15] * 1e9
echo "gm_uA_per_V_cm0p5_vctrl1p3 = $&gm"
echo "linearity_error_pct_cm0p5_vctrl1p3 = $&lin"
echo "current_error_pct_cm0p5_vctrl1p3 = $&ierr"
echo "offset_nA_cm0p5_vctrl1p3 = $&off"
alterparam vcm=1.2
alterparam vc=0.9
reset
dc vd -0.15 0.15 0.01
let iout = i(vc)
let gm = (iout[0] - iout[30]) / 0.3 * 1e6
let lerr = abs(iout - iout[15] + gm * 1e-6 * v(vd)) / (gm * 1e-6 * 0.15) * 100
let lin = vecmax(lerr)
let ierr = max(abs(iout[0] - 0.75e-6), abs(iout[30] + 0.75e-6)) / 0.75e-6 * 100
let off = iout[15] * 1e9
echo "gm_uA_per_V_cm1p2_vctrl0p9 = $&gm"
echo "linearity_error_pct_cm1p2_vctrl0p9 = $&lin"
echo "current_error_pct_cm1p2_vctrl0p9 = $&ierr"
echo "offset_nA_cm1p2_vctrl0p9 = $&off"
alterparam vcm=1.2
alterparam vc=0.5
reset
dc vd -0.15 0.15 0.01
let iout = i(vc)
let gm = (iout[0] - iout[30]) / 0.3 * 1e6
let lerr = abs(iout - iout[15] + gm * 1e-6 * v(vd)) / (gm * 1e-6 * 0.15) * 100
let lin = vecmax(lerr)
let ierr = max(abs(iout[0] - 0.75e-6), abs(iout[30] + 0.75e-6)) / 0.75e-6 * 100
let off = iout[15] * 1e9
echo "gm_uA_per_V_cm1p2_vctrl0p5 = $&gm"
echo "linearity_error_pct_cm1p2_vctrl0p5 = $&lin"
echo "current_error_pct_cm1p2_vctrl0p5 = $&ierr"
echo "offset_nA_cm1p2_vctrl0p5 = $&off"
alterparam vcm=1.2
alterparam vc=1.3
reset
dc vd -0.15 0.15 0.01
let iout = i(vc)
let gm = (iout[0] - iout[30]) / 0.3 * 1e6
let lerr = abs(iout - iout[15] + gm * 1e-6 * v(vd)) / (gm * 1e-6 * 0.15) * 100
let lin = vecmax(lerr)
let ierr = max(abs(iout[0] - 0.75e-6), abs(iout[30] + 0.75e-6)) / 0.75e-6 * 100
let off = iout[15] * 1e9
echo "gm_uA_per_V_cm1p2_vctrl1p3 = $&gm"
echo "linearity_error_pct_cm1p2_vctrl1p3 = $&lin"
echo "current_error_pct_cm1p2_vctrl1p3 = $&ierr"
echo "offset_nA_cm1p2_vctrl1p3 = $&off"
* TUNING WINDOW AT CODE 16
* VDC = 0.5 VDD and VS - VDC = +100, -100 and 0 mV while VCTRL sweeps 0.28 to 0.72 VDD.
* Each current's error is against its own value at VCTRL = 0.5 VDD, as in the blocks bench.
* Vectors belong to the plot they were made in, so the sweep limits are kept as variables.
let vlow = 0.28 * vddc
let vhigh = 0.72 * vddc
let vinc = (vhigh - vlow) / 20
let vcmsink = 0.5 * vddc + 0.05
let vcmsource = 0.5 * vddc - 0.05
let vcmmid = 0.5 * vddc
set vlow = $&vlow
set vhigh = $&vhigh
set vinc = $&vinc
set vcmsource = $&vcmsource
set vcmmid = $&vcmmid
alterparam vdt=0.1
alterparam vcm=$&vcmsink
reset
dc vc $vlow $vhigh $vinc
let isink = i(vc)
let esink = vecmax(abs(isink / isink[10] - 1)) * 100
let isinkmid = isink[10] * 1e9
echo "sscp_window_sink_nA = $&isinkmid"
echo "sscp_window_sink_error_pct = $&esink"
set esink = $&esink
alterparam vdt=-0.1
alterparam vcm=$vcmsource
reset
dc vc $vlow $vhigh $vinc
let isource = i(vc)
let esource = vecmax(abs(isource / isource[10] - 1)) * 100
let isourcemid = isource[10] * 1e9
let ewin = max($esink, esource)
echo "sscp_window_source_nA = $&isourcemid"
echo "sscp_window_source_error_pct = $&esource"
echo "sscp_window_error_pct = $&ewin"
alterparam vdt=0
alterparam vcm=$vcmmid
reset
dc vc $vlow $vhigh $vinc
let ioff = i(vc) * 1e9
let offmin = vecmin(ioff)
let offmax = vecmax(ioff)
echo "sscp_window_offset_min_nA = $&offmin"
echo "sscp_window_offset_max_nA = $&offmax"
* TRIM CODES AT +150 MV
alterparam vcm=0.9
alterparam vc=0.9
alterparam vdt=0.15
alterparam t4=0
alterparam t3=1
reset
op
let itrim = i(vc) * 1e9
echo "i_trim8_nA = $&itrim"
alterparam t4=1
alterparam t3=0
reset
op
let itrim = i(vc) * 1e9
echo "i_trim16_nA = $&itrim"
let rgm = 0.1 / -i(vrcopy) * 1e-3
let gmr = rgm * 1e3 * 1e-6 * $keep_gm
let isupply = (-i(vdd) - 20e-6) * 1e6
echo "r1_kOhm = $&rgm"
echo "gm_times_r1 = $&gmr"
echo "cell_supply_uA = $&isupply"
alterparam t3=1
alterparam t2=1
alterparam t1=1
alterparam t0=1
reset
op
let itrim = i(vc) * 1e9
echo "i_trim31_nA = $&itrim"
* EN LOW AT +150 MV
alterparam t3=0
alterparam t2=0
alterparam t1=0
alterparam t0=0
alterparam en=0
reset
op
let leak = i(vc) * 1e12
echo "leakage_en_low_pA = $&leak"
* PULSED CHARGE INTO VCTRL
alterparam en=1
alterparam pdc=0
alterparam vdt=0
reset
tran 10p 62n 0 20p
meas tran q0 integ i(vc) from=41n to=61n
let q0fc = q0 * 1e15
echo "charge_per_pulse_fC_at_0mV = $&q0fc"
set q0keep = $&q0fc
alterparam vdt=0.1
reset
tran 10p 62n 0 20p
meas tran q1 integ i(vc) from=41n to=61n
let q1fc = q1 * 1e15
let gmp = ($q0keep - q1fc) * 1e-15 / (0.1 * 3.333e-9) * 1e6
echo "charge_per_pulse_fC_at_100mV = $&q1fc"
echo "pulsed_gm_uA_per_V = $&gmp"
set q1keep = $&q1fc
* STEP RESPONSE, SHARE OF THE SETTLED CHARGE
alterparam vdt=0
alterparam vstep=0.1
reset
tran 10p 62n 0 20p
meas tran qs1 integ i(vc) from=41n to=61n
let first = (qs1 * 1e15 - $q0keep) / ($q1keep - $q0keep)
echo "first_pulse_after_step_share = $&first"
* OVERSHOOT AFTER A 10 MV STEP, PULSE HELD HIGH
alterparam pdc=1
alterparam vstep=0.01
reset
tran 10p 62n 0 20p
meas tran ibefore find i(vc) at=40n
meas tran ipeak min i(vc) from=40.5n to=61n
meas tran iafter find i(vc) at=61n
let overshoot = ((ipeak - ibefore) / (iafter - ibefore) - 1) * 100
echo "step_overshoot_pct = $&overshoot"
.endc
.end
