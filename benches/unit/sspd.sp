sspd unit bench
.include corner.spice
.include cells.spice

* SOURCES
.param tref=20n nn=24 tosc='tref/nn' tlo=0.3 thi=1.5 tdl=0
* Tap rising mid-crossing about 50 ps after REF's 50% crossing at tdl=0, at N = 12 and 24 alike.
.param tdl0='10.15n - 4*tosc - tosc/6'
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
meas tran ped_hold find v(x1.hold) at=99n
meas tran kick_q integ i(vmtap) from=90.0n to=91.5n
meas tran kick_max max v(tap) from=90.0n to=91.5n
meas tran kick_min min v(tap) from=90.0n to=91.5n
meas tran track_q integ i(vmtap) from=79.9n to=81.5n
meas tran track_max max v(tap) from=79.9n to=81.5n
meas tran track_min min v(tap) from=79.9n to=81.5n
meas tran cycle_q integ i(vmtap) from=79.9n to=99.9n
let pedestal_mV = (ped_vs - 0.9) * 1000
let pedestal_hold_mV = (ped_hold - 0.9) * 1000
let kick_charge_fC = -kick_q * 1e15
let kick_pp_mV = (kick_max - kick_min) * 1000
let track_charge_fC = -track_q * 1e15
let track_pp_mV = (track_max - track_min) * 1000
let cycle_charge_fC = -cycle_q * 1e15
set keep_ped = $&ped_vs
echo "pedestal_mV = $&pedestal_mV"
echo "pedestal_hold_mV = $&pedestal_hold_mV"
echo "kick_charge_at_sample_fC = $&kick_charge_fC"
echo "kick_step_pp_at_sample_mV = $&kick_pp_mV"
echo "kick_charge_at_track_fC = $&track_charge_fC"
echo "kick_step_pp_at_track_mV = $&track_pp_mV"
echo "kick_charge_per_cycle_fC = $&cycle_charge_fC"
* SHAPED TAP AT N = 24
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
set keep_vdc = $&vdc_avg
* HELD AND TAP SLOPES AT N = 24 AND 12
* The held sample is read on HOLD at the end of the hold phase, after ten transfers, so VS's start from 0.3 V has
* decayed below 0.1 mV. A first pair of 200 ns runs, the second with the tap 10 ps later, gives the slope from which the
* tap is moved to the lock point, where the held sample equals VDC. A second pair there gives the figures. The tap's
* own slope is read the same way at its rising mid-crossing one ring period before the sampling edge, where the sampler
* tracks and no kick lands. The kick's phase is the tap's rising mid-crossing next to each SCLK edge against the
* crossing a ring period before.
foreach n 24 12
  alterparam nn=$n
  alterparam tdl=0
  reset
  tran 2p 200n 0 10p
  meas tran held_a find v(x1.hold) at=199n
  set keep_held = $&held_a
  alterparam tdl=10p
  reset
  tran 2p 200n 0 10p
  meas tran held_b find v(x1.hold) at=199n
  let lock_delay = ($keep_held - $keep_vdc) / ($keep_held - held_b) * 10p
  set keep_delay = $&lock_delay
  alterparam tdl=$keep_delay
  reset
  tran 2p 200n 0 10p
  let tosc_n = 20n / $n
  meas tran held_c find v(x1.hold) at=199n
  meas tran vs_n find v(vs) at=199n
  meas tran t_rise when v(sclk)=0.9 rise=1 from=189n
  meas tran t_fall when v(sclk)=0.9 fall=1 from=179n
  let t_from = t_rise - tosc_n * 1.5
  meas tran t_tap_0 when v(tap)=0.9 rise=1 from=$&t_from
  let t_from = t_rise - tosc_n * 0.5
  meas tran t_tap_1 when v(tap)=0.9 rise=1 from=$&t_from
  let t_from = t_fall - tosc_n * 1.5
  meas tran t_tap_2 when v(tap)=0.9 rise=1 from=$&t_from
  let t_from = t_fall - tosc_n * 0.5
  meas tran t_tap_3 when v(tap)=0.9 rise=1 from=$&t_from
  let shift_sample_ps = (t_tap_1 - t_tap_0 - tosc_n) * 1e12
  let shift_track_ps = (t_tap_3 - t_tap_2 - tosc_n) * 1e12
  let lock_delay_ps = $keep_delay * 1e12
  set keep_held = $&held_c
  set keep_vs = $&vs_n
  set keep_t0 = $&t_tap_0
  set keep_tosc = $&tosc_n
  set keep_shift_sample = $&shift_sample_ps
  set keep_shift_track = $&shift_track_ps
  set keep_delay_ps = $&lock_delay_ps
  alterparam tdl=$keep_delay+10p
  reset
  tran 2p 200n 0 10p
  meas tran held_d find v(x1.hold) at=199n
  meas tran tap_d find v(tap) at=$keep_t0
  let held_slope = ($keep_held - held_d) / 10p
  let tap_slope = (0.9 - tap_d) / 10p
  let held_v_per_rad = held_slope * $keep_tosc / (2 * pi)
  let tap_v_per_rad = tap_slope * $keep_tosc / (2 * pi)
  let held_mV_per_ps = held_slope * 1e-9
  let tap_mV_per_ps = tap_slope * 1e-9
  let held_to_tap = held_slope / tap_slope
  echo "lock_tap_delay_ps_n$n = $keep_delay_ps"
  echo "held_V_n$n = $keep_held"
  echo "vs_V_n$n = $keep_vs"
  echo "held_slope_mV_per_ps_n$n = $&held_mV_per_ps"
  echo "tap_slope_mV_per_ps_n$n = $&tap_mV_per_ps"
  echo "held_dvdphi_V_per_rad_n$n = $&held_v_per_rad"
  echo "tap_dvdphi_V_per_rad_n$n = $&tap_v_per_rad"
  echo "held_to_tap_n$n = $&held_to_tap"
  echo "tap_edge_shift_at_sample_ps_n$n = $keep_shift_sample"
  echo "tap_edge_shift_at_track_ps_n$n = $keep_shift_track"
end
.endc
.end
