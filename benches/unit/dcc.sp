dcc and spine closed loop duty correction

.include corner.spice
.include cells.spice

.param freq=1.2e9 duty=0.42 tedge=30p tenable=20n

* SUPPLIES
vdcc vdd_dcc 0 {vdd}
vspine vdd_spine 0 {vdd}
vref vdd_ref 0 {vdd}

* BIAS
ibias vdd_ref nbias 20u
xmbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK AND ENABLE
vck ckin 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty/freq-tedge} {1/freq})
rck ckin ck 50
ven en 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})

* CORRECTOR, SPINE AND WIRE
xdcc vdd_dcc 0 nbias ck en far outb dccout dcc
xspine vdd_spine 0 dccout near far outb spine
rw1 near w1 40
cw1 w1 0 200f
rw2 w1 w2 40
cw2 w2 0 200f
rw3 w2 w3 40
cw3 w3 0 200f
rw4 w3 w4 40
cw4 w4 0 200f
rw5 w4 far 40
cw5 far 0 200f

.control
set noaskquit
* CASES, NAMED BY FREQUENCY AND INPUT DUTY
* The last case keeps EN low, so VC stays at VMID and the output is uncorrected.
compose cases_freq values 1.2e9 1.2e9 0.6e9 1.2e9
compose cases_duty values 0.42 0.58 0.42 0.42
compose cases_tstop values 0.7u 0.7u 1.5u 60n
compose cases_tenable values 20n 20n 20n 1
let n = 0
foreach tag 1200_42 1200_58 600_42 1200_42_enable_low
  let f = cases_freq[n]
  let d = cases_duty[n]
  let tp = 1/f
  let tstep = tp/50
  let tstop = cases_tstop[n]
  let ten = cases_tenable[n]
  alterparam freq = $&f
  alterparam duty = $&d
  alterparam tenable = $&ten
  reset
  tran $&tstep $&tstop
  * FAR-END DUTY, LAST 20 CYCLES, AT VDD/2
  * Time above VDD/2 is added up over the samples, with linear interpolation in the
  * samples that cross, so no crossing has to be measured one by one.
  let vh = v(vdd_ref)[0]/2
  let npts = length(time)
  let tend = time[npts-1]
  let t0 = tend - 20*tp
  let x = v(far) - vh
  let xa = x[0,npts-2]
  let xb = x[1,npts-1]
  let dt = time[1,npts-1] - time[0,npts-2]
  let win = pos(time[0,npts-2] - t0 + 1e-15)
  let above_a = pos(xa)
  let above_b = pos(xb)
  let both = above_a*above_b
  let one = above_a + above_b - 2*both
  let part = (xa*above_a + xb*above_b)/(abs(xb - xa) + 1e-12)
  let thigh = mean(win*dt*(both + one*part))
  let twin = mean(win*dt)
  let duty_far = 100*thigh/twin
  * FAR-END EDGES, 10 TO 90%, AND SETTLING OF VC TO 10 MV
  * Settling is read on VCAP, C3's side of RZ, because VC itself carries tens of mV of ripple at the clock rate.
  let vcfinal = v(xdcc.vcap)[npts-1]
  if ten < 1e-3
    let vlow = 0.2*vh
    let vhigh = 1.8*vh
    meas tran far_rise_start_$tag when v(far)=$&vlow rise=1 td=$&t0
    meas tran far_fall_start_$tag when v(far)=$&vhigh fall=1 td=$&t0
    let trs = far_rise_start_$tag
    let tfs = far_fall_start_$tag
    meas tran far_rise_$tag trig v(far) val=$&vlow rise=1 td=$&t0 targ v(far) val=$&vhigh rise=1 td=$&trs
    meas tran far_fall_$tag trig v(far) val=$&vhigh fall=1 td=$&t0 targ v(far) val=$&vlow fall=1 td=$&tfs
    let vcerr = abs(v(xdcc.vcap) - vcfinal)
    meas tran settle_$tag when vcerr=0.01 cross=last
  end
  * SUPPLY CURRENT, LAST 20 CYCLES
  meas tran i_vdcc_$tag avg i(vdcc) from=$&t0 to=$&tend
  meas tran i_vspine_$tag avg i(vspine) from=$&t0 to=$&tend
  let idd_dcc_ua = -1e6*i_vdcc_$tag
  let idd_spine_ma = -1e3*i_vspine_$tag
  let p_dcc_uw = idd_dcc_ua*v(vdd_ref)[0]
  let p_spine_mw = idd_spine_ma*v(vdd_ref)[0]
  echo "duty_far_$tag = $&duty_far"
  echo "vcap_final_$tag = $&vcfinal"
  echo "idd_dcc_ua_$tag = $&idd_dcc_ua"
  echo "idd_spine_ma_$tag = $&idd_spine_ma"
  echo "p_dcc_uw_$tag = $&p_dcc_uw"
  echo "p_spine_mw_$tag = $&p_spine_mw"
  let n = n + 1
end
.endc

.end
