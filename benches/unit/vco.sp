vco unit bench
.include corner.spice
.include cells.spice

* SUPPLIES AND BIAS
* The vco alone hangs on VDD so that its current is read apart from the loads.
VDD vdd 0 {vdd}
VLOAD vload 0 {vdd}
IBIAS vload nbias 20u
XMBIAS nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* CONTROLS
VCTRL vctrl 0 0.9
VB3 band3 0 0
VB2 band2 0 0
VB1 band1 0 0
VB0 band0 0 0
* The operating point may fall back to a short transient, which cannot settle the ring bias's filter, so BYPASS holds it
* on its reference.
VBYPASS bypass 0 {vdd}

* DEVICE UNDER TEST
XVCO vdd 0 nbias bypass vctrl band3 band2 band1 band0 ck tap vco

* CK LOAD
XCK1P ck1 ck vload vload sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCK1N ck1 ck 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCK2P ck2 ck vload vload sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XCK2N ck2 ck 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* TAP LOAD
* Sampler switch held on (tracking) into 25 fF, plus one inverter input.
XSAMPLE tap vload hold 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
CHOLD hold 0 25f
XTAPP tap1 tap vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XTAPN tap1 tap 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* START-UP
.ic v(xvco.r1)=0
.csparam vddc={vdd}

.control
* POINTS
* Window edges are 0.28 and 0.72 of vdd. At tt the 1.2 GHz point sits in band 2 mid-window, with two neighbours for Kvco,
* and the 0.6 GHz point in band 15.
let vddv = vddc
let lo = 0.28 * vddv
let hi = 0.72 * vddv
let v12 = 0.5 * vddv
let vtable = vector(8)
let ctable = vector(8)
let vtable[0] = v12
let vtable[1] = v12 - 0.04
let vtable[2] = v12 + 0.04
let vtable[3] = lo
let vtable[4] = hi
let vtable[5] = lo
let vtable[6] = hi
let vtable[7] = 0.45 * vddv
let ctable[0] = 2
let ctable[1] = 2
let ctable[2] = 2
let ctable[3] = 0
let ctable[4] = 0
let ctable[5] = 15
let ctable[6] = 15
let ctable[7] = 15
let ftable = vector(8)
* The slowest points get a longer run so that 12 periods fit at ss. Band 15 at the window's bottom runs near 0.1 GHz
* at slow and cold, so its point runs 160 ns.
let stoptable = 0 * vector(8) + 40e-9
let stoptable[5] = 160e-9
let stoptable[6] = 60e-9
let stoptable[7] = 60e-9
let index = 0
foreach point p12 p12lo p12hi b0lo b0hi b15lo b15hi p06
  let code = ctable[index]
  let vc = vtable[index]
  let b0v = (code % 2) * vddv
  let b1v = (floor(code / 2) % 2) * vddv
  let b2v = (floor(code / 4) % 2) * vddv
  let b3v = (floor(code / 8) % 2) * vddv
  alter vb0 dc = b0v
  alter vb1 dc = b1v
  alter vb2 dc = b2v
  alter vb3 dc = b3v
  alter vctrl dc = vc
  let tlen = stoptable[index]
  tran 10p $&tlen
  * FREQUENCY
  meas tran tstart when v(ck)=0.9 rise=4
  meas tran tstop when v(ck)=0.9 rise=12
  let f = 8 / (tstop - tstart)
  let ftable[index] = f
  * SUPPLY
  meas tran idd avg i(vdd) from=tstart to=tstop
  let ivco = -idd
  let pvco = ivco * vddv
  * TAP
  meas tran tapmax max v(tap) from=tstart to=tstop
  meas tran tapmin min v(tap) from=tstart to=tstop
  let swing = tapmax - tapmin
  let vmid = (tapmax + tapmin) / 2
  meas tran tck when v(ck)=0.9 rise=10
  meas tran ttap when v(tap)=$&vmid rise=1 td=$&tck
  * Slope is taken over the central 20% of the swing around the mid-crossing.
  let vlow = vmid - 0.1 * swing
  let vhigh = vmid + 0.1 * swing
  let tedge = ttap - 0.25 / f
  meas tran tlow when v(tap)=$&vlow rise=1 td=$&tedge
  meas tran thigh when v(tap)=$&vhigh rise=1 td=$&tedge
  let slope = 0.2 * swing / (thigh - tlow)
  let lag = ttap - tck
  let share = lag * f
  let share = share - (share gt 0.5)
  let lag = share / f
  let fghz = f / 1e9
  let iua = ivco * 1e6
  let pmw = pvco * 1e3
  let slopeps = slope * 1e-12
  let lagps = lag * 1e12
  echo "code_$point = $&code"
  echo "vctrl_$point = $&vc"
  echo "f_ghz_$point = $&fghz"
  echo "idd_ua_$point = $&iua"
  echo "power_mw_$point = $&pmw"
  echo "tap_swing_v_$point = $&swing"
  echo "tap_slope_v_per_ps_$point = $&slopeps"
  echo "tap_lag_ps_$point = $&lagps"
  echo "tap_lag_share_$point = $&share"
  let index = index + 1
end
* KVCO
let kvco = (ftable[2] - ftable[1]) / 0.08 / 1e6
echo "kvco_mhz_per_v_p12 = $&kvco"
.endc
.end
