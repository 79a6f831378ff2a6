v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -620 -460 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=BYPASS}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=BAND3}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=BAND2}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=BAND1}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=BAND0}
C {opin.sym} -600 -130 0 0 {name=p10 lab=CK}
C {opin.sym} -600 -100 0 0 {name=p11 lab=TAP}
T {RING BIAS REFERENCE AND FILTER} -340 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MRN W=4.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 200 0 0 {name=l1 lab=NBIAS}
C {lab_pin.sym} -280 170 0 1 {name=l2 lab=RP}
C {lab_pin.sym} -280 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 200 0 1 {name=l4 lab=VSS}
T {copy of the bias cell's diode} -240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 320 0 0 {name=MRP W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 320 0 0 {name=l5 lab=RP}
C {lab_pin.sym} -280 290 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -280 350 0 1 {name=l7 lab=RP}
C {lab_pin.sym} -280 320 0 1 {name=l8 lab=VDD}
T {turns the copy round} -240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 440 0 0 {name=MRQ W=48 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 440 0 0 {name=l9 lab=RP}
C {lab_pin.sym} -280 410 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -280 470 0 1 {name=l11 lab=VREF}
C {lab_pin.sym} -280 440 0 1 {name=l12 lab=VDD}
T {1:12, feeds the reference diode} -240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 560 0 0 {name=MFR W=40 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 560 0 0 {name=l13 lab=VREF}
C {lab_pin.sym} -280 530 0 1 {name=l14 lab=VREF}
C {lab_pin.sym} -280 590 0 1 {name=l15 lab=FR}
C {lab_pin.sym} -280 560 0 1 {name=l16 lab=VSS}
T {2 copies of the floor, its voltage at a lower impedance} -240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -280 680 0 0 {name=RFR W=2 L=9 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} -280 650 0 1 {name=l17 lab=FR}
C {lab_pin.sym} -280 710 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -300 680 0 0 {name=l19 lab=VSS}
T {copies of the floor's resistor} -240 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -280 800 0 0 {name=RF W=0.35 L=400 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -280 770 0 1 {name=l20 lab=VREF}
C {lab_pin.sym} -280 830 0 1 {name=l21 lab=VG}
C {lab_pin.sym} -300 800 0 0 {name=l22 lab=VSS}
T {filter resistor, about 2.3 MOhm} -240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 920 0 0 {name=CF model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} -280 890 0 1 {name=l23 lab=VG}
C {lab_pin.sym} -280 950 0 1 {name=l24 lab=VSS}
T {MIM, corner near 17 kHz} -240 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -300 1040 0 0 {name=MBN W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 1040 0 0 {name=l25 lab=BYPASS}
C {lab_pin.sym} -280 1010 0 1 {name=l26 lab=VREF}
C {lab_pin.sym} -280 1070 0 1 {name=l27 lab=VG}
C {lab_pin.sym} -280 1040 0 1 {name=l28 lab=VSS}
T {native precharge switch, on at slow and cold} -240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -300 1160 0 0 {name=MBD1 W=2 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 1160 0 0 {name=l29 lab=BYPASSB}
C {lab_pin.sym} -280 1130 0 1 {name=l30 lab=VG}
C {lab_pin.sym} -280 1190 0 1 {name=l31 lab=VG}
C {lab_pin.sym} -280 1160 0 1 {name=l32 lab=VSS}
T {half-size dummy, takes back MBN's charge} -240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1280 0 0 {name=MBIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 1280 0 0 {name=l33 lab=BYPASS}
C {lab_pin.sym} -280 1250 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -280 1310 0 1 {name=l35 lab=BYPASSB}
C {lab_pin.sym} -280 1280 0 1 {name=l36 lab=VDD}
T {bypass inverter} -240 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1400 0 0 {name=MBIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 1400 0 0 {name=l37 lab=BYPASS}
C {lab_pin.sym} -280 1370 0 1 {name=l38 lab=BYPASSB}
C {lab_pin.sym} -280 1430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -280 1400 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -300 1520 0 0 {name=MBN2 W=0.84 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 1520 0 0 {name=l41 lab=BYPD}
C {lab_pin.sym} -280 1490 0 1 {name=l42 lab=VREF}
C {lab_pin.sym} -280 1550 0 1 {name=l43 lab=VG}
C {lab_pin.sym} -280 1520 0 1 {name=l44 lab=VSS}
T {late switch, settles MBN's residue} -240 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -300 1640 0 0 {name=MBD2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half-size dummy of MBN2} -240 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 1640 0 0 {name=l45 lab=BYPDN}
C {lab_pin.sym} -280 1610 0 1 {name=l46 lab=VG}
C {lab_pin.sym} -280 1670 0 1 {name=l47 lab=VG}
C {lab_pin.sym} -280 1640 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -280 1760 0 0 {name=RD W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -280 1730 0 1 {name=l49 lab=BYPR}
C {lab_pin.sym} -280 1790 0 1 {name=l50 lab=BYPASS}
C {lab_pin.sym} -300 1760 0 0 {name=l51 lab=VSS}
T {delays the late switch by 50 to 110 ns} -240 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 1880 0 0 {name=CD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -280 1850 0 1 {name=l52 lab=BYPR}
C {lab_pin.sym} -280 1910 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 2000 0 0 {name=MD1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 2000 0 0 {name=l54 lab=BYPR}
C {lab_pin.sym} -280 1970 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} -280 2030 0 1 {name=l56 lab=BYPDB}
C {lab_pin.sym} -280 2000 0 1 {name=l57 lab=VDD}
T {squares the delayed edge} -240 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 2120 0 0 {name=MD1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 2120 0 0 {name=l58 lab=BYPR}
C {lab_pin.sym} -280 2090 0 1 {name=l59 lab=BYPDB}
C {lab_pin.sym} -280 2150 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} -280 2120 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 2240 0 0 {name=MD2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 2240 0 0 {name=l62 lab=BYPDB}
C {lab_pin.sym} -280 2210 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} -280 2270 0 1 {name=l64 lab=BYPD}
C {lab_pin.sym} -280 2240 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 2360 0 0 {name=MD2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 2360 0 0 {name=l66 lab=BYPDB}
C {lab_pin.sym} -280 2330 0 1 {name=l67 lab=BYPD}
C {lab_pin.sym} -280 2390 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} -280 2360 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 2480 0 0 {name=MD3P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 2480 0 0 {name=lbd00 lab=BYPD}
C {lab_pin.sym} -280 2450 0 1 {name=lbd01 lab=VDD}
C {lab_pin.sym} -280 2510 0 1 {name=lbd02 lab=BYPDN}
C {lab_pin.sym} -280 2480 0 1 {name=lbd03 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 2600 0 0 {name=MD3N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 2600 0 0 {name=lbd10 lab=BYPD}
C {lab_pin.sym} -280 2570 0 1 {name=lbd11 lab=BYPDN}
C {lab_pin.sym} -280 2630 0 1 {name=lbd12 lab=VSS}
C {lab_pin.sym} -280 2600 0 1 {name=lbd13 lab=VSS}
T {dummy drive, after MBN2 opens} -240 2470 0 0 0.2 0.2 {}
T {FLOOR, V-TO-I AND STARVING DIODES} 160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MFL W=40 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 200 0 0 {name=l70 lab=VG}
C {lab_pin.sym} 220 170 0 1 {name=l71 lab=PB}
C {lab_pin.sym} 220 230 0 1 {name=l72 lab=FS}
C {lab_pin.sym} 220 200 0 1 {name=l73 lab=VSS}
T {floor, long for flicker} 260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 320 0 0 {name=RFL W=2 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 290 0 1 {name=l74 lab=FS}
C {lab_pin.sym} 220 350 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 200 320 0 0 {name=l76 lab=VSS}
T {degenerates the floor} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 440 0 0 {name=MV W=200 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 440 0 0 {name=l77 lab=VCTRL}
C {lab_pin.sym} 220 410 0 1 {name=l78 lab=PB}
C {lab_pin.sym} 220 470 0 1 {name=l79 lab=VR}
C {lab_pin.sym} 220 440 0 1 {name=l80 lab=VSS}
T {low Vt, wide, tunes from 0.5 V} 260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 560 0 0 {name=RV W=2 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 530 0 1 {name=l81 lab=VR}
C {lab_pin.sym} 220 590 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 200 560 0 0 {name=l83 lab=VSS}
T {degeneration sets linear Kvco} 260 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MV2 W=20 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 680 0 0 {name=l84 lab=VCTRL}
C {lab_pin.sym} 220 650 0 1 {name=l85 lab=PB}
C {lab_pin.sym} 220 710 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 220 680 0 1 {name=l87 lab=VSS}
T {square law offsets ring compression} 260 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 800 0 0 {name=RPD W=2 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 770 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 220 830 0 1 {name=l89 lab=PDS}
C {lab_pin.sym} 200 800 0 0 {name=l90 lab=VSS}
T {about 0.1 V of degeneration} 260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 920 0 0 {name=MPD W=120 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 920 0 0 {name=l91 lab=PB}
C {lab_pin.sym} 220 890 0 1 {name=l92 lab=PDS}
C {lab_pin.sym} 220 950 0 1 {name=l93 lab=PB}
C {lab_pin.sym} 220 920 0 1 {name=l94 lab=VDD}
T {PB diode, 1:1 with the starving pfets} 260 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 1040 0 0 {name=RPN W=2 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 1010 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 220 1070 0 1 {name=l96 lab=PNS}
C {lab_pin.sym} 200 1040 0 0 {name=l97 lab=VSS}
T {matches RPD} 260 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1160 0 0 {name=MPN W=120 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1160 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 220 1130 0 1 {name=l99 lab=PNS}
C {lab_pin.sym} 220 1190 0 1 {name=l100 lab=NB}
C {lab_pin.sym} 220 1160 0 1 {name=l101 lab=VDD}
T {copy of PB for the nfet side} 260 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1280 0 0 {name=MND W=24 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1280 0 0 {name=l102 lab=NB}
C {lab_pin.sym} 220 1250 0 1 {name=l103 lab=NB}
C {lab_pin.sym} 220 1310 0 1 {name=l104 lab=NDS}
C {lab_pin.sym} 220 1280 0 1 {name=l105 lab=VSS}
T {NB diode, 1:1 with the starving nfets} 260 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 1400 0 0 {name=RND W=2 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 1370 0 1 {name=l106 lab=NDS}
C {lab_pin.sym} 220 1430 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 200 1400 0 0 {name=l108 lab=VSS}
T {about 0.1 V of degeneration} 260 1390 0 0 0.2 0.2 {}
T {RING STAGE 1} 660 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -400 0 0 {name=RPS1 W=2 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -430 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 720 -370 0 1 {name=l110 lab=PSS1}
C {lab_pin.sym} 700 -400 0 0 {name=l111 lab=VSS}
T {matches RPD} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -280 0 0 {name=MPS1 W=120 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -280 0 0 {name=l112 lab=PB}
C {lab_pin.sym} 720 -310 0 1 {name=l113 lab=PSS1}
C {lab_pin.sym} 720 -250 0 1 {name=l114 lab=PS1}
C {lab_pin.sym} 720 -280 0 1 {name=l115 lab=VDD}
T {starving pfet, low gm/I} 760 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=MP1 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -160 0 0 {name=l116 lab=R3}
C {lab_pin.sym} 720 -190 0 1 {name=l117 lab=PS1}
C {lab_pin.sym} 720 -130 0 1 {name=l118 lab=R1}
C {lab_pin.sym} 720 -160 0 1 {name=l119 lab=VDD}
T {wide for the stand-in load} 760 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MN1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -40 0 0 {name=l120 lab=R3}
C {lab_pin.sym} 720 -70 0 1 {name=l121 lab=R1}
C {lab_pin.sym} 720 -10 0 1 {name=l122 lab=NS1}
C {lab_pin.sym} 720 -40 0 1 {name=l123 lab=VSS}
T {half the pfet's width} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MNS1 W=24 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 80 0 0 {name=l124 lab=NB}
C {lab_pin.sym} 720 50 0 1 {name=l125 lab=NS1}
C {lab_pin.sym} 720 110 0 1 {name=l126 lab=NSS1}
C {lab_pin.sym} 720 80 0 1 {name=l127 lab=VSS}
T {starving nfet, low gm/I} 760 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=RNS1 W=2 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 170 0 1 {name=l128 lab=NSS1}
C {lab_pin.sym} 720 230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 700 200 0 0 {name=l130 lab=VSS}
T {matches RND} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 360 0 0 {name=C10 model=cap_mim_m3_1 W=1.65 L=1.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l131 lab=R1}
C {lab_pin.sym} 720 390 0 1 {name=l132 lab=R1S0}
T {top plate on the node, units sized for band 15 at fast and hot} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MS10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 480 0 0 {name=l133 lab=BAND0}
C {lab_pin.sym} 720 450 0 1 {name=l134 lab=R1S0}
C {lab_pin.sym} 720 510 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 720 480 0 1 {name=l136 lab=VSS}
T {small, its drain loads band 0} 760 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 600 0 0 {name=RP10 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 570 0 1 {name=l137 lab=R1S0}
C {lab_pin.sym} 720 630 0 1 {name=l138 lab=MID}
C {lab_pin.sym} 700 600 0 0 {name=l139 lab=VSS}
T {DC path for the off plate} 760 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 720 0 0 {name=C11 model=cap_mim_m3_1 W=1.65 L=1.65 MF=2 spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l142 lab=R1}
C {lab_pin.sym} 720 750 0 1 {name=l143 lab=R1S1}
C {sky130_fd_pr/nfet_01v8.sym} 700 840 0 0 {name=MS11 W=0.56 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 840 0 0 {name=l144 lab=BAND1}
C {lab_pin.sym} 720 810 0 1 {name=l145 lab=R1S1}
C {lab_pin.sym} 720 870 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 720 840 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 720 960 0 0 {name=RP11 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 930 0 1 {name=l148 lab=R1S1}
C {lab_pin.sym} 720 990 0 1 {name=l149 lab=MID}
C {lab_pin.sym} 700 960 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1080 0 0 {name=C12 model=cap_mim_m3_1 W=1.65 L=1.65 MF=4 spiceprefix=X}
C {lab_pin.sym} 720 1050 0 1 {name=l153 lab=R1}
C {lab_pin.sym} 720 1110 0 1 {name=l154 lab=R1S2}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MS12 W=1.06 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 1200 0 0 {name=l155 lab=BAND2}
C {lab_pin.sym} 720 1170 0 1 {name=l156 lab=R1S2}
C {lab_pin.sym} 720 1230 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 720 1200 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 720 1320 0 0 {name=RP12 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1290 0 1 {name=l159 lab=R1S2}
C {lab_pin.sym} 720 1350 0 1 {name=l160 lab=MID}
C {lab_pin.sym} 700 1320 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1440 0 0 {name=C13 model=cap_mim_m3_1 W=1.65 L=1.65 MF=8 spiceprefix=X}
C {lab_pin.sym} 720 1410 0 1 {name=l164 lab=R1}
C {lab_pin.sym} 720 1470 0 1 {name=l165 lab=R1S3}
C {sky130_fd_pr/nfet_01v8.sym} 700 1560 0 0 {name=MS13 W=2.12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 1560 0 0 {name=l166 lab=BAND3}
C {lab_pin.sym} 720 1530 0 1 {name=l167 lab=R1S3}
C {lab_pin.sym} 720 1590 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 720 1560 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 720 1680 0 0 {name=RP13 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1650 0 1 {name=l170 lab=R1S3}
C {lab_pin.sym} 720 1710 0 1 {name=l171 lab=MID}
C {lab_pin.sym} 700 1680 0 0 {name=l172 lab=VSS}
T {RING STAGE 2} 1360 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -400 0 0 {name=RPS2 W=2 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -430 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1420 -370 0 1 {name=l180 lab=PSS2}
C {lab_pin.sym} 1400 -400 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -280 0 0 {name=MPS2 W=120 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -280 0 0 {name=l182 lab=PB}
C {lab_pin.sym} 1420 -310 0 1 {name=l183 lab=PSS2}
C {lab_pin.sym} 1420 -250 0 1 {name=l184 lab=PS2}
C {lab_pin.sym} 1420 -280 0 1 {name=l185 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -160 0 0 {name=MP2 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -160 0 0 {name=l186 lab=R1}
C {lab_pin.sym} 1420 -190 0 1 {name=l187 lab=PS2}
C {lab_pin.sym} 1420 -130 0 1 {name=l188 lab=R2}
C {lab_pin.sym} 1420 -160 0 1 {name=l189 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MN2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -40 0 0 {name=l190 lab=R1}
C {lab_pin.sym} 1420 -70 0 1 {name=l191 lab=R2}
C {lab_pin.sym} 1420 -10 0 1 {name=l192 lab=NS2}
C {lab_pin.sym} 1420 -40 0 1 {name=l193 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MNS2 W=24 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 80 0 0 {name=l194 lab=NB}
C {lab_pin.sym} 1420 50 0 1 {name=l195 lab=NS2}
C {lab_pin.sym} 1420 110 0 1 {name=l196 lab=NSS2}
C {lab_pin.sym} 1420 80 0 1 {name=l197 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 200 0 0 {name=RNS2 W=2 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 170 0 1 {name=l198 lab=NSS2}
C {lab_pin.sym} 1420 230 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1400 200 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 360 0 0 {name=C20 model=cap_mim_m3_1 W=1.65 L=1.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l201 lab=R2}
C {lab_pin.sym} 1420 390 0 1 {name=l202 lab=R2S0}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MS20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 480 0 0 {name=l203 lab=BAND0}
C {lab_pin.sym} 1420 450 0 1 {name=l204 lab=R2S0}
C {lab_pin.sym} 1420 510 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1420 480 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1420 600 0 0 {name=RP20 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 570 0 1 {name=l207 lab=R2S0}
C {lab_pin.sym} 1420 630 0 1 {name=l208 lab=MID}
C {lab_pin.sym} 1400 600 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 720 0 0 {name=C21 model=cap_mim_m3_1 W=1.65 L=1.65 MF=2 spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l212 lab=R2}
C {lab_pin.sym} 1420 750 0 1 {name=l213 lab=R2S1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 840 0 0 {name=MS21 W=0.56 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 840 0 0 {name=l214 lab=BAND1}
C {lab_pin.sym} 1420 810 0 1 {name=l215 lab=R2S1}
C {lab_pin.sym} 1420 870 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 1420 840 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1420 960 0 0 {name=RP21 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 930 0 1 {name=l218 lab=R2S1}
C {lab_pin.sym} 1420 990 0 1 {name=l219 lab=MID}
C {lab_pin.sym} 1400 960 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 1080 0 0 {name=C22 model=cap_mim_m3_1 W=1.65 L=1.65 MF=4 spiceprefix=X}
C {lab_pin.sym} 1420 1050 0 1 {name=l223 lab=R2}
C {lab_pin.sym} 1420 1110 0 1 {name=l224 lab=R2S2}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MS22 W=1.06 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 1200 0 0 {name=l225 lab=BAND2}
C {lab_pin.sym} 1420 1170 0 1 {name=l226 lab=R2S2}
C {lab_pin.sym} 1420 1230 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1420 1200 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1420 1320 0 0 {name=RP22 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 1290 0 1 {name=l229 lab=R2S2}
C {lab_pin.sym} 1420 1350 0 1 {name=l230 lab=MID}
C {lab_pin.sym} 1400 1320 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 1440 0 0 {name=C23 model=cap_mim_m3_1 W=1.65 L=1.65 MF=8 spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 1 {name=l234 lab=R2}
C {lab_pin.sym} 1420 1470 0 1 {name=l235 lab=R2S3}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1560 0 0 {name=MS23 W=2.12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 1560 0 0 {name=l236 lab=BAND3}
C {lab_pin.sym} 1420 1530 0 1 {name=l237 lab=R2S3}
C {lab_pin.sym} 1420 1590 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 1420 1560 0 1 {name=l239 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1420 1680 0 0 {name=RP23 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 1650 0 1 {name=l240 lab=R2S3}
C {lab_pin.sym} 1420 1710 0 1 {name=l241 lab=MID}
C {lab_pin.sym} 1400 1680 0 0 {name=l242 lab=VSS}
T {RING STAGE 3} 2060 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 -400 0 0 {name=RPS3 W=2 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 -430 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 2120 -370 0 1 {name=l250 lab=PSS3}
C {lab_pin.sym} 2100 -400 0 0 {name=l251 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -280 0 0 {name=MPS3 W=120 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -280 0 0 {name=l252 lab=PB}
C {lab_pin.sym} 2120 -310 0 1 {name=l253 lab=PSS3}
C {lab_pin.sym} 2120 -250 0 1 {name=l254 lab=PS3}
C {lab_pin.sym} 2120 -280 0 1 {name=l255 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -160 0 0 {name=MP3 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -160 0 0 {name=l256 lab=R2}
C {lab_pin.sym} 2120 -190 0 1 {name=l257 lab=PS3}
C {lab_pin.sym} 2120 -130 0 1 {name=l258 lab=R3}
C {lab_pin.sym} 2120 -160 0 1 {name=l259 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -40 0 0 {name=MN3 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -40 0 0 {name=l260 lab=R2}
C {lab_pin.sym} 2120 -70 0 1 {name=l261 lab=R3}
C {lab_pin.sym} 2120 -10 0 1 {name=l262 lab=NS3}
C {lab_pin.sym} 2120 -40 0 1 {name=l263 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=MNS3 W=24 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 80 0 0 {name=l264 lab=NB}
C {lab_pin.sym} 2120 50 0 1 {name=l265 lab=NS3}
C {lab_pin.sym} 2120 110 0 1 {name=l266 lab=NSS3}
C {lab_pin.sym} 2120 80 0 1 {name=l267 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2120 200 0 0 {name=RNS3 W=2 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 170 0 1 {name=l268 lab=NSS3}
C {lab_pin.sym} 2120 230 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 2100 200 0 0 {name=l270 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 360 0 0 {name=C30 model=cap_mim_m3_1 W=1.65 L=1.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l271 lab=R3}
C {lab_pin.sym} 2120 390 0 1 {name=l272 lab=R3S0}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MS30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 480 0 0 {name=l273 lab=BAND0}
C {lab_pin.sym} 2120 450 0 1 {name=l274 lab=R3S0}
C {lab_pin.sym} 2120 510 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 2120 480 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2120 600 0 0 {name=RP30 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 570 0 1 {name=l277 lab=R3S0}
C {lab_pin.sym} 2120 630 0 1 {name=l278 lab=MID}
C {lab_pin.sym} 2100 600 0 0 {name=l279 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 720 0 0 {name=C31 model=cap_mim_m3_1 W=1.65 L=1.65 MF=2 spiceprefix=X}
C {lab_pin.sym} 2120 690 0 1 {name=l282 lab=R3}
C {lab_pin.sym} 2120 750 0 1 {name=l283 lab=R3S1}
C {sky130_fd_pr/nfet_01v8.sym} 2100 840 0 0 {name=MS31 W=0.56 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 840 0 0 {name=l284 lab=BAND1}
C {lab_pin.sym} 2120 810 0 1 {name=l285 lab=R3S1}
C {lab_pin.sym} 2120 870 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 2120 840 0 1 {name=l287 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2120 960 0 0 {name=RP31 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 930 0 1 {name=l288 lab=R3S1}
C {lab_pin.sym} 2120 990 0 1 {name=l289 lab=MID}
C {lab_pin.sym} 2100 960 0 0 {name=l290 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1080 0 0 {name=C32 model=cap_mim_m3_1 W=1.65 L=1.65 MF=4 spiceprefix=X}
C {lab_pin.sym} 2120 1050 0 1 {name=l293 lab=R3}
C {lab_pin.sym} 2120 1110 0 1 {name=l294 lab=R3S2}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MS32 W=1.06 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 1200 0 0 {name=l295 lab=BAND2}
C {lab_pin.sym} 2120 1170 0 1 {name=l296 lab=R3S2}
C {lab_pin.sym} 2120 1230 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 2120 1200 0 1 {name=l298 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2120 1320 0 0 {name=RP32 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 1290 0 1 {name=l299 lab=R3S2}
C {lab_pin.sym} 2120 1350 0 1 {name=l300 lab=MID}
C {lab_pin.sym} 2100 1320 0 0 {name=l301 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1440 0 0 {name=C33 model=cap_mim_m3_1 W=1.65 L=1.65 MF=8 spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 1 {name=l304 lab=R3}
C {lab_pin.sym} 2120 1470 0 1 {name=l305 lab=R3S3}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=MS33 W=2.12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 1560 0 0 {name=l306 lab=BAND3}
C {lab_pin.sym} 2120 1530 0 1 {name=l307 lab=R3S3}
C {lab_pin.sym} 2120 1590 0 1 {name=l308 lab=VSS}
C {lab_pin.sym} 2120 1560 0 1 {name=l309 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2120 1680 0 0 {name=RP33 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 1650 0 1 {name=l310 lab=R3S3}
C {lab_pin.sym} 2120 1710 0 1 {name=l311 lab=MID}
C {lab_pin.sym} 2100 1680 0 0 {name=l312 lab=VSS}
T {TAP STAGE} 2760 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2820 -400 0 0 {name=RPST W=2 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 -430 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 2820 -370 0 1 {name=l320 lab=PSST}
C {lab_pin.sym} 2800 -400 0 0 {name=l321 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -280 0 0 {name=MPST W=120 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2780 -280 0 0 {name=l322 lab=PB}
C {lab_pin.sym} 2820 -310 0 1 {name=l323 lab=PSST}
C {lab_pin.sym} 2820 -250 0 1 {name=l324 lab=PST}
C {lab_pin.sym} 2820 -280 0 1 {name=l325 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -160 0 0 {name=MPT W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2780 -160 0 0 {name=l326 lab=R3}
C {lab_pin.sym} 2820 -190 0 1 {name=l327 lab=PST}
C {lab_pin.sym} 2820 -130 0 1 {name=l328 lab=TAP}
C {lab_pin.sym} 2820 -160 0 1 {name=l329 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -40 0 0 {name=MNT W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2780 -40 0 0 {name=l330 lab=R3}
C {lab_pin.sym} 2820 -70 0 1 {name=l331 lab=TAP}
C {lab_pin.sym} 2820 -10 0 1 {name=l332 lab=NST}
C {lab_pin.sym} 2820 -40 0 1 {name=l333 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 80 0 0 {name=MNST W=24 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2780 80 0 0 {name=l334 lab=NB}
C {lab_pin.sym} 2820 50 0 1 {name=l335 lab=NST}
C {lab_pin.sym} 2820 110 0 1 {name=l336 lab=NSST}
C {lab_pin.sym} 2820 80 0 1 {name=l337 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2820 200 0 0 {name=RNST W=2 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 170 0 1 {name=l338 lab=NSST}
C {lab_pin.sym} 2820 230 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 2800 200 0 0 {name=l340 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 360 0 0 {name=CT0 model=cap_mim_m3_1 W=1.65 L=1.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l341 lab=TAP}
C {lab_pin.sym} 2820 390 0 1 {name=l342 lab=TAPS0}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=MST0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2780 480 0 0 {name=l343 lab=BAND0}
C {lab_pin.sym} 2820 450 0 1 {name=l344 lab=TAPS0}
C {lab_pin.sym} 2820 510 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 2820 480 0 1 {name=l346 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2820 600 0 0 {name=RPT0 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 570 0 1 {name=l347 lab=TAPS0}
C {lab_pin.sym} 2820 630 0 1 {name=l348 lab=MID}
C {lab_pin.sym} 2800 600 0 0 {name=l349 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 720 0 0 {name=CT1 model=cap_mim_m3_1 W=1.65 L=1.65 MF=2 spiceprefix=X}
C {lab_pin.sym} 2820 690 0 1 {name=l352 lab=TAP}
C {lab_pin.sym} 2820 750 0 1 {name=l353 lab=TAPS1}
C {sky130_fd_pr/nfet_01v8.sym} 2800 840 0 0 {name=MST1 W=0.56 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2780 840 0 0 {name=l354 lab=BAND1}
C {lab_pin.sym} 2820 810 0 1 {name=l355 lab=TAPS1}
C {lab_pin.sym} 2820 870 0 1 {name=l356 lab=VSS}
C {lab_pin.sym} 2820 840 0 1 {name=l357 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2820 960 0 0 {name=RPT1 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 930 0 1 {name=l358 lab=TAPS1}
C {lab_pin.sym} 2820 990 0 1 {name=l359 lab=MID}
C {lab_pin.sym} 2800 960 0 0 {name=l360 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 1080 0 0 {name=CT2 model=cap_mim_m3_1 W=1.65 L=1.65 MF=4 spiceprefix=X}
C {lab_pin.sym} 2820 1050 0 1 {name=l363 lab=TAP}
C {lab_pin.sym} 2820 1110 0 1 {name=l364 lab=TAPS2}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MST2 W=1.06 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2780 1200 0 0 {name=l365 lab=BAND2}
C {lab_pin.sym} 2820 1170 0 1 {name=l366 lab=TAPS2}
C {lab_pin.sym} 2820 1230 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 2820 1200 0 1 {name=l368 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2820 1320 0 0 {name=RPT2 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 1290 0 1 {name=l369 lab=TAPS2}
C {lab_pin.sym} 2820 1350 0 1 {name=l370 lab=MID}
C {lab_pin.sym} 2800 1320 0 0 {name=l371 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 1440 0 0 {name=CT3 model=cap_mim_m3_1 W=1.65 L=1.65 MF=8 spiceprefix=X}
C {lab_pin.sym} 2820 1410 0 1 {name=l374 lab=TAP}
C {lab_pin.sym} 2820 1470 0 1 {name=l375 lab=TAPS3}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1560 0 0 {name=MST3 W=2.12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2780 1560 0 0 {name=l376 lab=BAND3}
C {lab_pin.sym} 2820 1530 0 1 {name=l377 lab=TAPS3}
C {lab_pin.sym} 2820 1590 0 1 {name=l378 lab=VSS}
C {lab_pin.sym} 2820 1560 0 1 {name=l379 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2820 1680 0 0 {name=RPT3 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 1650 0 1 {name=l380 lab=TAPS3}
C {lab_pin.sym} 2820 1710 0 1 {name=l381 lab=MID}
C {lab_pin.sym} 2800 1680 0 0 {name=l382 lab=VSS}
T {CK BUFFER, DUMMY AND PLATE MID-SUPPLY} 3560 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=MB1P W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3580 -400 0 0 {name=l389 lab=R1}
C {lab_pin.sym} 3620 -430 0 1 {name=l390 lab=VDD}
C {lab_pin.sym} 3620 -370 0 1 {name=l391 lab=CKB}
C {lab_pin.sym} 3620 -400 0 1 {name=l392 lab=VDD}
T {half a ring inverter, a light load on R1} 3660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -280 0 0 {name=MB1N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3580 -280 0 0 {name=l393 lab=R1}
C {lab_pin.sym} 3620 -310 0 1 {name=l394 lab=CKB}
C {lab_pin.sym} 3620 -250 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 3620 -280 0 1 {name=l396 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -160 0 0 {name=MB2P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3580 -160 0 0 {name=l397 lab=CKB}
C {lab_pin.sym} 3620 -190 0 1 {name=l398 lab=VDD}
C {lab_pin.sym} 3620 -130 0 1 {name=l399 lab=CK}
C {lab_pin.sym} 3620 -160 0 1 {name=l400 lab=VDD}
T {drives divider and dcc} 3660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -40 0 0 {name=MB2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3580 -40 0 0 {name=l401 lab=CKB}
C {lab_pin.sym} 3620 -70 0 1 {name=l402 lab=CK}
C {lab_pin.sym} 3620 -10 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 3620 -40 0 1 {name=l404 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 80 0 0 {name=MDP W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3580 80 0 0 {name=l405 lab=R2}
C {lab_pin.sym} 3620 50 0 1 {name=l406 lab=VDD}
C {lab_pin.sym} 3620 110 0 1 {name=l407 lab=DUMMY}
C {lab_pin.sym} 3620 80 0 1 {name=l408 lab=VDD}
T {dummy, R2 sees R1's gate load} 3660 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MDN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3580 200 0 0 {name=l409 lab=R2}
C {lab_pin.sym} 3620 170 0 1 {name=l410 lab=DUMMY}
C {lab_pin.sym} 3620 230 0 1 {name=l411 lab=VSS}
C {lab_pin.sym} 3620 200 0 1 {name=l412 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3620 320 0 0 {name=RM1 W=1 L=30.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3620 290 0 1 {name=l413 lab=VDD}
C {lab_pin.sym} 3620 350 0 1 {name=l414 lab=MID}
C {lab_pin.sym} 3600 320 0 0 {name=l415 lab=VSS}
T {mid-supply for the plates} 3660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3620 440 0 0 {name=RM2 W=1 L=30.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3620 410 0 1 {name=l416 lab=MID}
C {lab_pin.sym} 3620 470 0 1 {name=l417 lab=VSS}
C {lab_pin.sym} 3600 440 0 0 {name=l418 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3620 560 0 0 {name=CMID model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3620 530 0 1 {name=l419 lab=MID}
C {lab_pin.sym} 3620 590 0 1 {name=l420 lab=VSS}
T {bypass for the plates' ripple} 3660 550 0 0 0.2 0.2 {}
