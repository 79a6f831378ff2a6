sspd unit bench
.include corner.spice
.include cells.spice

* SOURCES
.param tref=20n tosc='tref/24' tlo=0.3 thi=1.5 tdl=0
* Tap rising mid-crossing about 50 ps after REF's 50% crossing at tdl=0.
.param tdl0='10.15n - 12*tosc - tosc/6'
VDD vdd 0 {vdd}
VREF refs 0 pulse(0 {vdd} 10n 200p 200p 9.8n {tref})
RREF refs ref 50
* Shaped tap, edges a third of a period
VTAP taps 0 dc 0 ac 1 pulse({tlo} {thi} 'tdl0+tdl' 'tosc/3' 'tosc/3' 'tosc/6' {tosc})
RTAP taps tapm 2k
VMTAP tapm tap 0

* CELL AND LOADS
X1 vdd 0 ref tap sclk vs vdc sspd
* Divider retiming and pfd replica clocks
CSCLK sclk 0 10f
* sscp input
CVS vs 0 3f
.ic v(vs)=0.3

.control
set wr_singlescale
* STILL TAP AT 0.9 V, TAP LOAD, PEDESTAL AND KICK
alterparam tlo=0.9
alterparam thi=0.9
reset
* Load on TAP while tracking, at 1.2 GHz
ac lin 1 1.2g 1.2g
let ctap = imag(i(vmtap) / v(tap)) / (2 * pi * 1.2e9) * 1e15
echo "tap_load_tracking_fF = $&ctap"
tran 2p 100n 0 10p
meas tran ped_vs find v(vs) at=99n
meas tran kick_q integ i(vmtap) from=90.0n to=91.5n
meas tran kick_max max v(tap) from=90.0n to=91.5n
meas tran kick_min min v(tap) from=90.0n to=91.5n
meas tran track_q integ i(vmtap) from=79.9n to=81.5n
meas tran track_max max v(tap) from=79.9n to=81.5n
meas tran track_min min v(tap) from=79.9n to=81.5n
let pedestal_mV = (ped_vs - 0.9) * 1000
let kick_charge_fC = -kick_q * 1e15
let kick_pp_mV = (kick_max - kick_min) * 1000
let track_charge_fC = -track_q * 1e15
let track_pp_mV = (track_max - track_min) * 1000
set keep_ped = $&ped_vs
echo "pedestal_mV = $&pedestal_mV"
echo "kick_charge_at_sample_fC = $&kick_charge_fC"
echo "kick_step_pp_at_sample_mV = $&kick_pp_mV"
echo "kick_charge_at_track_fC = $&track_charge_fC"
echo "kick_step_pp_at_track_mV = $&track_pp_mV"
* SHAPED TAP
alterparam tlo=0.3
alterparam thi=1.5
reset
tran 2p 400n 0 10p
meas tran t_ref when v(ref)=0.9 rise=1 from=389n
meas tran t_sclk when v(sclk)=0.9 rise=1 from=389n
meas tran tr_sclk trig v(sclk) val=0.18 rise=1 from=389n targ v(sclk) val=1.62 rise=1 from=389n
meas tran tf_sclk trig v(sclk) val=1.62 fall=1 from=369n targ v(sclk) val=0.18 fall=1 from=369n
meas tran high_sclk trig v(sclk) val=0.9 rise=1 from=369n targ v(sclk) val=0.9 fall=1 from=369n
meas tran tap_at_sclk find v(tap) when v(sclk)=0.9 rise=1 from=389n
meas tran vs_a find v(vs) at=399n
meas tran vs_0 find v(vs) at=10n
meas tran vs_1 find v(vs) at=19n
let vs_true = vs_a - $keep_ped + 0.9
meas tran t_sample when v(tap)=vs_true rise=1 from=389.9n
meas tran vdc_200 find v(vdc) at=200n
meas tran vdc_avg avg v(vdc) from=380n to=400n
meas tran vdc_max max v(vdc) from=380n to=400n
meas tran vdc_min min v(vdc) from=380n to=400n
meas tran tap_avg avg v(tap) from=380n to=400n
meas tran idd avg i(vdd) from=380n to=400n
meas tran vdc_max2 max v(vdc) from=392n to=398n
meas tran vdc_min2 min v(vdc) from=392n to=398n
let ref_to_sclk_ps = (t_sclk - t_ref) * 1e12
let ref_to_sample_ps = (t_sample - t_ref) * 1e12
let sclk_to_sample_ps = (t_sample - t_sclk) * 1e12
let sclk_rise_ps = tr_sclk * 1e12
let sclk_fall_ps = tf_sclk * 1e12
let sclk_duty_pct = high_sclk / 20n * 100
let vs_transfer = (vs_1 - vs_0) / (vs_a - vs_0)
let vdc_ripple_mV = (vdc_max - vdc_min) * 1000
let vdc_ripple2_mV = (vdc_max2 - vdc_min2) * 1000
let vdc_minus_tap_avg_mV = (vdc_avg - tap_avg) * 1000
let vdc_200ns_error_mV = (vdc_200 - vdc_avg) * 1000
set keep_vs = $&vs_a
echo "ref_to_sclk_ps = $&ref_to_sclk_ps"
echo "sclk_rise_ps = $&sclk_rise_ps"
echo "sclk_fall_ps = $&sclk_fall_ps"
echo "sclk_duty_pct = $&sclk_duty_pct"
echo "ref_to_sample_ps = $&ref_to_sample_ps"
echo "sclk_to_sample_ps = $&sclk_to_sample_ps"
echo "tap_at_sclk_V = $&tap_at_sclk"
echo "vs_V = $&vs_a"
echo "vs_transfer_per_cycle = $&vs_transfer"
echo "vdc_V = $&vdc_avg"
echo "vdc_minus_tap_avg_mV = $&vdc_minus_tap_avg_mV"
echo "vdc_pp_over_ref_period_mV = $&vdc_ripple_mV"
echo "vdc_ripple_pp_between_samples_mV = $&vdc_ripple2_mV"
echo "vdc_200ns_error_mV = $&vdc_200ns_error_mV"
let isupply = -idd * 1e6
echo "cell_supply_uA = $&isupply"
* TAP 10 PS LATER, SLOPE SEEN IN VS
alterparam tdl=10p
reset
tran 2p 100n 0 10p
meas tran vs_b find v(vs) at=99n
let slope = ($keep_vs - vs_b) * 1000 / 10
echo "vs_slope_mV_per_ps = $&slope"
.endc
.end
