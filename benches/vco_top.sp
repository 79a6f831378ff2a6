Dryss vco alone, band 0 at the top of the tuning window
* The vco's CK and TAP carry kit devices sized as the divider's, sampler's and dcc's inputs. NBIAS comes from the
* project's bias cell, as in the core.
.include $ROOT/build/netlist/bias.spice

* SUPPLY AND INPUTS
vvdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias bias
xvco vdd 0 nbias bypass vctrl 0 0 0 0 ck tap vco
* BYPASS holds the filter's capacitor on its reference, which the filter settles to in the product.
vbypass bypass 0 {vdd}
vctrl vctrl 0 {0.72 * vdd}

* CK LOADS
* divider's input inverter
xdivp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xdivn ckb ck 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1
* dcc's first stage
xdccp stage1 ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xdccn stage1 ck 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2

* TAP LOADS
* divider's retiming inverter
xtapp tapb tap vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.7
xtapn tapb tap 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.5
* sampler tracking into its hold capacitor
xsn tap vdd hold 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2
xsp tap 0 hold vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
* sampler's shorted dummies and dummy hold, off while it tracks
xsdn tap 0 tap 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.8
xsdp tap vdd tap vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5
xddn tap 0 dhold 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2
xddp dhold vdd tap vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xdhold dhold 0 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
* tap's average for VDC
xrdc vdc tap 0 sky130_fd_pr__res_high_po_0p35 l=67
xcdc vdc 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RUN
* The ring's first node starts low as a kick. It runs off its settled frequency for tens of nanoseconds after the
* operating point, so the period is read over 20 cycles from 40 ns.
.ic v(xvco.r1)=0
.option klu
.control
set num_threads=1
tran 8p 60n 0 8p
meas tran first when v(ck)=0.9 rise=1 td=40n
meas tran last when v(ck)=0.9 rise=21 td=40n
let fmax_ghz = 20 / (last - first) / 1e9
print fmax_ghz
.endc
.end
