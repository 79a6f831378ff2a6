v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=UP}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=DN}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VCTRL}
T {HELPER CHARGE PUMP 100 uA} -400 -480 0 0 0.2 0.2 {}
T {ENABLE LOGIC} -100 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -380 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -410 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -380 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=ENB}
T {minimum inverter, slow path} 70 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -280 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 20 -310 0 1 {name=l6 lab=ENB}
C {lab_pin.sym} 20 -280 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -160 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 20 -190 0 1 {name=l10 lab=NBL}
C {lab_pin.sym} 20 -160 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=l12 lab=NBIAS}
T {passes NBIAS, no DC current} 70 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -60 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 20 -90 0 1 {name=l14 lab=NBL}
C {lab_pin.sym} 20 -60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l16 lab=VSS}
T {grounds mirror gates when off} 70 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 60 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 90 0 1 {name=l20 lab=PG}
T {lifts pfet gates when off} 70 50 0 0 0.2 0.2 {}
T {SWITCH DRIVE} 500 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=M6 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -380 0 0 {name=l21 lab=UP}
C {lab_pin.sym} 620 -410 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 620 -380 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -350 0 1 {name=l24 lab=UPGB}
T {NAND sized for 100 ps pulses} 670 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -280 0 0 {name=M7 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -280 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 620 -310 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 620 -280 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -250 0 1 {name=l28 lab=UPGB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=M8 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -180 0 0 {name=l29 lab=UP}
C {lab_pin.sym} 620 -210 0 1 {name=l30 lab=UPGB}
C {lab_pin.sym} 620 -180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -150 0 1 {name=l32 lab=UPX}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -80 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 620 -110 0 1 {name=l34 lab=UPX}
C {lab_pin.sym} 620 -80 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -50 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 60 0 0 {name=l37 lab=DN}
C {lab_pin.sym} 620 30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 620 60 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 90 0 1 {name=l40 lab=DNGB}
T {same NAND as the UP side} 670 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=M11 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 160 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 620 130 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 620 160 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 620 190 0 1 {name=l44 lab=DNGB}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 260 0 0 {name=l45 lab=DN}
C {lab_pin.sym} 620 230 0 1 {name=l46 lab=DNGB}
C {lab_pin.sym} 620 260 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 290 0 1 {name=l48 lab=DNX}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 360 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 620 330 0 1 {name=l50 lab=DNX}
C {lab_pin.sym} 620 360 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 390 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 480 0 0 {name=l53 lab=DNGB}
C {lab_pin.sym} 620 450 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 620 480 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 620 510 0 1 {name=l56 lab=DNG}
T {inverter for the nfet switch} 670 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 580 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 580 0 0 {name=l57 lab=DNGB}
C {lab_pin.sym} 620 550 0 1 {name=l58 lab=DNG}
C {lab_pin.sym} 620 580 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 610 0 1 {name=l60 lab=VSS}
T {BIAS MIRRORS} 1200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=M16 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 160 0 0 {name=l61 lab=NBL}
C {lab_pin.sym} 1320 130 0 1 {name=l62 lab=PG}
C {lab_pin.sym} 1320 160 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 190 0 1 {name=l64 lab=VSS}
T {20 uA, copy of the NBIAS diode} 1370 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 40 0 0 {name=M17 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 40 0 0 {name=l65 lab=PG}
C {lab_pin.sym} 1320 10 0 1 {name=l66 lab=PREF}
C {lab_pin.sym} 1320 40 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1320 70 0 1 {name=l68 lab=PG}
T {20 uA pfet diode, bias convention} 1370 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -80 0 0 {name=M22 W=1.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -80 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1320 -110 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1320 -80 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1320 -50 0 1 {name=l72 lab=PREF}
T {dummy switch, UP switch density} 1370 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -380 0 0 {name=M18 W=8 L=1 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -380 0 0 {name=l73 lab=PG}
C {lab_pin.sym} 1320 -410 0 1 {name=l74 lab=PSRC}
C {lab_pin.sym} 1320 -380 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1320 -350 0 1 {name=l76 lab=VCTRL}
T {5 x diode for 100 uA source} 1370 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 580 0 0 {name=M19 W=4 L=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 580 0 0 {name=l77 lab=NBL}
C {lab_pin.sym} 1320 550 0 1 {name=l78 lab=VCTRL}
C {lab_pin.sym} 1320 580 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1320 610 0 1 {name=l80 lab=NSRC}
T {5 x NBIAS for 100 uA sink} 1370 570 0 0 0.2 0.2 {}
T {SOURCE SWITCHES} 1800 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -260 0 0 {name=M20 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 -260 0 0 {name=l81 lab=UPGB}
C {lab_pin.sym} 1920 -290 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1920 -260 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1920 -230 0 1 {name=l84 lab=PSRC}
T {wide, small degeneration of the mirror} 1970 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 460 0 0 {name=M21 W=16 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 460 0 0 {name=l85 lab=DNG}
C {lab_pin.sym} 1920 430 0 1 {name=l86 lab=NSRC}
C {lab_pin.sym} 1920 460 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1920 490 0 1 {name=l88 lab=VSS}
T {wide, small degeneration of the mirror} 1970 450 0 0 0.2 0.2 {}
T {GATE RESERVOIRS} 2400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -330 0 1 {name=l89 lab=PG}
C {lab_pin.sym} 2500 -270 0 1 {name=l90 lab=VDD}
T {holds PG against switch kicks} 2540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 400 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 370 0 1 {name=l91 lab=NBL}
C {lab_pin.sym} 2500 430 0 1 {name=l92 lab=VSS}
T {holds NBL against switch kicks} 2540 390 0 0 0.2 0.2 {}
