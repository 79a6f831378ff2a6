loop_filter unit bench
.include corner.spice
.include cells.spice

* START POINT FOR THE NODE BETWEEN TWO OFF SWITCHES
.nodeset v(x2.su1)=1.6 v(x2.sd1)=0.1 v(x3.su1)=1.6 v(x3.sd1)=0.1

* PARAMETERS
.param a1=0 a0=0 b1=0 b0=0

* FILTER UNDER AC AND LEAKAGE TEST
VDD1 vdd1 0 {vdd}
VAC vctrl1 0 dc 0.9 ac 1
X1 vdd1 0 vctrl1 0 0 0 loop_filter

* PRESETS AND SETTLING
VDD2 vdd2 0 {vdd}
VPR presetsrc 0 pwl(0 {vdd} 620n {vdd} 620.1n 0)
RPR presetsrc preset 50
VP1 psel1 0 pwl(0 {vdd*a1} 20n {vdd*a1} 20.1n {vdd*b1} 320n {vdd*b1} 320.1n 0)
VP0 psel0 0 pwl(0 {vdd*a0} 20n {vdd*a0} 20.1n {vdd*b0} 320n {vdd*b0} 320.1n 0)
X2 vdd2 0 vctrl2 preset psel1 psel0 loop_filter
* VCO, pump and wiring load on VCTRL
CLOAD vctrl2 0 300f

* SAME, PRESET FROM A WEAK DRIVER
RPR3 presetsrc preset3 3k
VDD3 vdd3 0 {vdd}
X3 vdd3 0 vctrl3 preset3 psel1 psel0 loop_filter
CLOAD3 vctrl3 0 300f

.control
* R AND C2 AT 100 MHZ
ac lin 1 100meg 100meg
let w = 2*pi*100e6
let y = -i(vac)
let r = real(1 - v(x1.nc1))/real(y)
let c2 = (imag(y) - imag(1 - v(x1.nc1))/r)/w
set rv = $&r
set c2v = $&c2
* C1 AT 10 KHZ
ac lin 1 10k 10k
let w = 2*pi*10e3
let yb = -i(vac) - j(w*$c2v)
let c1 = real(yb/(j(w)*v(x1.nc1)))
let r_kohm = $rv/1e3
let c1_pf = c1*1e12
let c2_pf = $c2v*1e12
print r_kohm c1_pf c2_pf

* OFF LEAKAGE AND LADDER CURRENT, PRESET LOW
* positive when the filter is discharged
foreach mv 500 900 1300
  let vcv = $mv/1000
  alter vac dc = $&vcv
  op
  let leak_pa = -i(vac)*1e12
  echo "leak_pa_at_{$mv}mv = $&leak_pa"
end
let supply_na_preset_low = -i(vdd1)*1e9
print supply_na_preset_low

* PRESET LEVELS
foreach code 00 01 10 11
  if $code = 00
    alterparam a1=0
    alterparam a0=0
  end
  if $code = 01
    alterparam a1=0
    alterparam a0=1
  end
  if $code = 10
    alterparam a1=1
    alterparam a0=0
  end
  if $code = 11
    alterparam a1=1
    alterparam a0=1
  end
  reset
  op
  let frac = v(x2.nc1)/v(vdd2)
  let fvc = v(vctrl2)/v(vdd2) - frac
  let ima = -i(vdd2)*1e3
  echo "preset_$code = $&frac"
  echo "preset_vctrl_minus_nc1_$code = $&fvc"
  echo "ladder_ma_$code = $&ima"
end

* SETTLING, CODE 01 TO 10 TO 00, THEN RELEASE
alterparam a1=0
alterparam a0=1
alterparam b1=1
alterparam b0=0
reset
tran 0.1n 900n 0 0.1n
let v0 = v(x2.nc1)[0]
meas tran va find v(x2.nc1) at=310n
meas tran vb find v(x2.nc1) at=610n
let v63 = v0 + 0.6321*(va - v0)
let v86 = v0 + 0.8647*(va - v0)
meas tran t63_up when v(x2.nc1)=v63 rise=1
meas tran t86_up when v(x2.nc1)=v86 rise=1
let tau_up_ns = (t86_up - t63_up)*1e9
let v63 = va + 0.6321*(vb - va)
let v86 = va + 0.8647*(vb - va)
meas tran t63_mid when v(x2.nc1)=v63 fall=1
meas tran t86_mid when v(x2.nc1)=v86 fall=1
let tau_mid_ns = (t86_mid - t63_mid)*1e9
print tau_up_ns tau_mid_ns
let vm1 = vb + 0.001
meas tran t1mv when v(x2.nc1)=vm1 fall=1
let settle_1mv_ns = (t1mv - 320n)*1e9
print settle_1mv_ns
meas tran vc_before find v(vctrl2) at=615n
meas tran vc_after find v(vctrl2) at=900n
meas tran n_after find v(x2.nc1) at=900n
let release_vctrl_mv = (vc_after - vc_before)*1e3
let release_nc1_mv = (n_after - vb)*1e3
print release_vctrl_mv release_nc1_mv
meas tran w_before find v(x3.nc1) at=610n
meas tran w_after find v(x3.nc1) at=900n
let release_nc1_3k_driver_mv = (w_after - w_before)*1e3
print release_nc1_3k_driver_mv
.endc
.end
