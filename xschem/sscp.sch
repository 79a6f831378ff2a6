v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -440 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -500 -410 0 0 {name=p4 lab=VS}
C {ipin.sym} -500 -380 0 0 {name=p5 lab=VDC}
C {ipin.sym} -500 -350 0 0 {name=p6 lab=PULSE}
C {ipin.sym} -500 -320 0 0 {name=p7 lab=EN}
C {ipin.sym} -500 -290 0 0 {name=p8 lab=TRIM4}
C {ipin.sym} -500 -260 0 0 {name=p9 lab=TRIM3}
C {ipin.sym} -500 -230 0 0 {name=p10 lab=TRIM2}
C {ipin.sym} -500 -200 0 0 {name=p11 lab=TRIM1}
C {ipin.sym} -500 -170 0 0 {name=p12 lab=TRIM0}
C {iopin.sym} -500 -140 0 0 {name=p13 lab=VCTRL}
T {BIAS} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -460 0 0 {name=M1 W=0.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -460 0 0 {name=l1 lab=NBIAS}
C {lab_pin.sym} 20 -490 0 1 {name=l2 lab=PB}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=VSS}
T {4 uA from NBIAS} 100 -468 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M2 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -360 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 20 -390 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=PB}
C {lab_pin.sym} 20 -360 0 1 {name=l8 lab=VDD}
T {wide diode, low Vdsat copies} 100 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M3 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -260 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 20 -290 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=NB}
C {lab_pin.sym} 20 -260 0 1 {name=l12 lab=VDD}
T {2 uA into a wide diode} 100 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -160 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 20 -190 0 1 {name=l14 lab=NB}
C {lab_pin.sym} 20 -130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l16 lab=VSS}
T {low density for sink headroom} 100 -168 0 0 0.15 0.15 {}
T {TRANSCONDUCTOR, GM = 1 / R1} 500 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -460 0 0 {name=M5 W=48 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -460 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 520 -490 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 520 -430 0 1 {name=l19 lab=SA}
C {lab_pin.sym} 520 -460 0 1 {name=l20 lab=VDD}
T {12 uA, 0.1 V Vdsat for 1.2 V in} 600 -468 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -360 0 0 {name=M6 W=48 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -360 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 520 -390 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 520 -330 0 1 {name=l23 lab=SB}
C {lab_pin.sym} 520 -360 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -240 0 0 {name=M7 W=32 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -240 0 0 {name=l25 lab=VS}
C {lab_pin.sym} 520 -270 0 1 {name=l26 lab=SA}
C {lab_pin.sym} 520 -210 0 1 {name=l27 lab=XA}
C {lab_pin.sym} 520 -240 0 1 {name=l28 lab=SA}
T {own well, low Vsg for 1.2 V in} 600 -248 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -190 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -220 0 0 {name=l900 lab=VS}
C {lab_pin.sym} 800 -160 0 0 {name=l901 lab=XB}
T {M7's gate-drain charge again on XB, so a VS step kicks both sides alike} 840 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -140 0 0 {name=M8 W=32 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -140 0 0 {name=l29 lab=VDC}
C {lab_pin.sym} 520 -170 0 1 {name=l30 lab=SB}
C {lab_pin.sym} 520 -110 0 1 {name=l31 lab=XB}
C {lab_pin.sym} 520 -140 0 1 {name=l32 lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M9 W=12 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -20 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 520 -50 0 1 {name=l34 lab=XA}
C {lab_pin.sym} 520 10 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 -20 0 1 {name=l36 lab=VSS}
T {6 uA fixes Vsg, sets loop speed} 600 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=M10 W=12 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 80 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 520 50 0 1 {name=l38 lab=XB}
C {lab_pin.sym} 520 110 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 80 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M11 W=0.42 L=1 nf=1 mult=128 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 200 0 0 {name=l41 lab=XA}
C {lab_pin.sym} 520 170 0 1 {name=l42 lab=KA}
C {lab_pin.sym} 520 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l44 lab=VSS}
T {128 units, so a leg unit copies a quarter} 600 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M12 W=0.42 L=1 nf=1 mult=128 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 300 0 0 {name=l45 lab=XB}
C {lab_pin.sym} 520 270 0 1 {name=l46 lab=KB}
C {lab_pin.sym} 520 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l48 lab=VSS}
T {128 units, so a leg unit copies a quarter} 600 292 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 420 0 0 {name=R1 L=815.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 390 0 1 {name=l49 lab=SA}
C {lab_pin.sym} 500 450 0 1 {name=l50 lab=SB}
C {lab_pin.sym} 480 420 0 0 {name=l51 lab=VSS}
T {188 kOhm, filter resistor kind, half the first gm} 600 412 0 0 0.15 0.15 {}
T {TRIM LEGS, 16 UNITS AT CODE 16} 1000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -460 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -460 0 0 {name=l52 lab=XA}
C {lab_pin.sym} 1020 -490 0 1 {name=l53 lab=LA}
C {lab_pin.sym} 1020 -430 0 1 {name=l54 lab=T0}
C {lab_pin.sym} 1020 -460 0 1 {name=l55 lab=VSS}
T {1 unit source leg} 1100 -468 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -360 0 0 {name=M14 W=0.42 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -360 0 0 {name=l56 lab=XA}
C {lab_pin.sym} 1020 -390 0 1 {name=l57 lab=LA}
C {lab_pin.sym} 1020 -330 0 1 {name=l58 lab=T1}
C {lab_pin.sym} 1020 -360 0 1 {name=l59 lab=VSS}
T {2 unit source leg} 1100 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -260 0 0 {name=M15 W=0.42 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -260 0 0 {name=l60 lab=XA}
C {lab_pin.sym} 1020 -290 0 1 {name=l61 lab=LA}
C {lab_pin.sym} 1020 -230 0 1 {name=l62 lab=T2}
C {lab_pin.sym} 1020 -260 0 1 {name=l63 lab=VSS}
T {4 unit source leg} 1100 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=M16 W=0.42 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -160 0 0 {name=l64 lab=XA}
C {lab_pin.sym} 1020 -190 0 1 {name=l65 lab=LA}
C {lab_pin.sym} 1020 -130 0 1 {name=l66 lab=T3}
C {lab_pin.sym} 1020 -160 0 1 {name=l67 lab=VSS}
T {8 unit source leg} 1100 -168 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=M17 W=0.42 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -60 0 0 {name=l68 lab=XA}
C {lab_pin.sym} 1020 -90 0 1 {name=l69 lab=LA}
C {lab_pin.sym} 1020 -30 0 1 {name=l70 lab=T4}
C {lab_pin.sym} 1020 -60 0 1 {name=l71 lab=VSS}
T {16 unit source leg} 1100 -68 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -460 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -460 0 0 {name=l72 lab=XB}
C {lab_pin.sym} 1520 -490 0 1 {name=l73 lab=LB}
C {lab_pin.sym} 1520 -430 0 1 {name=l74 lab=T0}
C {lab_pin.sym} 1520 -460 0 1 {name=l75 lab=VSS}
T {1 unit sink leg} 1600 -468 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -360 0 0 {name=M19 W=0.42 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -360 0 0 {name=l76 lab=XB}
C {lab_pin.sym} 1520 -390 0 1 {name=l77 lab=LB}
C {lab_pin.sym} 1520 -330 0 1 {name=l78 lab=T1}
C {lab_pin.sym} 1520 -360 0 1 {name=l79 lab=VSS}
T {2 unit sink leg} 1600 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=M20 W=0.42 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -260 0 0 {name=l80 lab=XB}
C {lab_pin.sym} 1520 -290 0 1 {name=l81 lab=LB}
C {lab_pin.sym} 1520 -230 0 1 {name=l82 lab=T2}
C {lab_pin.sym} 1520 -260 0 1 {name=l83 lab=VSS}
T {4 unit sink leg} 1600 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=M21 W=0.42 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -160 0 0 {name=l84 lab=XB}
C {lab_pin.sym} 1520 -190 0 1 {name=l85 lab=LB}
C {lab_pin.sym} 1520 -130 0 1 {name=l86 lab=T3}
C {lab_pin.sym} 1520 -160 0 1 {name=l87 lab=VSS}
T {8 unit sink leg} 1600 -168 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=M22 W=0.42 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -60 0 0 {name=l88 lab=XB}
C {lab_pin.sym} 1520 -90 0 1 {name=l89 lab=LB}
C {lab_pin.sym} 1520 -30 0 1 {name=l90 lab=T4}
C {lab_pin.sym} 1520 -60 0 1 {name=l91 lab=VSS}
T {16 unit sink leg} 1600 -68 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=M23 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 80 0 0 {name=l92 lab=TRIM0}
C {lab_pin.sym} 1020 50 0 1 {name=l93 lab=T0}
C {lab_pin.sym} 1020 110 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1020 80 0 1 {name=l95 lab=VSS}
T {one wide switch for both legs} 1100 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 180 0 0 {name=M24 W=4 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 180 0 0 {name=l96 lab=TRIM1}
C {lab_pin.sym} 1020 150 0 1 {name=l97 lab=T1}
C {lab_pin.sym} 1020 210 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1020 180 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=M25 W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 280 0 0 {name=l100 lab=TRIM2}
C {lab_pin.sym} 1020 250 0 1 {name=l101 lab=T2}
C {lab_pin.sym} 1020 310 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1020 280 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=M26 W=4 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 380 0 0 {name=l104 lab=TRIM3}
C {lab_pin.sym} 1020 350 0 1 {name=l105 lab=T3}
C {lab_pin.sym} 1020 410 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1020 380 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=M27 W=4 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 480 0 0 {name=l108 lab=TRIM4}
C {lab_pin.sym} 1020 450 0 1 {name=l109 lab=T4}
C {lab_pin.sym} 1020 510 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1020 480 0 1 {name=l111 lab=VSS}
T {The two legs of a bit share a switch because their sum is fixed.} 1000 600 0 0 0.15 0.15 {}
T {SOURCE MIRROR} 2000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -460 0 0 {name=M28 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -460 0 0 {name=l112 lab=NP}
C {lab_pin.sym} 2020 -490 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2020 -430 0 1 {name=l114 lab=NPX}
C {lab_pin.sym} 2020 -460 0 1 {name=l115 lab=VDD}
T {short, light gate load for speed} 2100 -468 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -360 0 0 {name=M29 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -360 0 0 {name=l116 lab=NP}
C {lab_pin.sym} 2020 -390 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2020 -330 0 1 {name=l118 lab=OPX}
C {lab_pin.sym} 2020 -360 0 1 {name=l119 lab=VDD}
T {STEERING} 2000 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 180 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 180 0 0 {name=l120 lab=GB}
C {lab_pin.sym} 2020 150 0 1 {name=l121 lab=OP}
C {lab_pin.sym} 2020 210 0 1 {name=l122 lab=VCTRL}
C {lab_pin.sym} 2020 180 0 1 {name=l123 lab=VDD}
T {minimum size, small switching charge} 2100 172 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 280 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 280 0 0 {name=l124 lab=G}
C {lab_pin.sym} 2020 250 0 1 {name=l125 lab=OP}
C {lab_pin.sym} 2020 310 0 1 {name=l126 lab=DUMP}
C {lab_pin.sym} 2020 280 0 1 {name=l127 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 380 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 380 0 0 {name=l128 lab=G}
C {lab_pin.sym} 2020 350 0 1 {name=l129 lab=VCTRL}
C {lab_pin.sym} 2020 410 0 1 {name=l130 lab=ON}
C {lab_pin.sym} 2020 380 0 1 {name=l131 lab=VSS}
T {minimum size, small switching charge} 2100 372 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 480 0 0 {name=l132 lab=GB}
C {lab_pin.sym} 2020 450 0 1 {name=l133 lab=DUMP}
C {lab_pin.sym} 2020 510 0 1 {name=l134 lab=ON}
C {lab_pin.sym} 2020 480 0 1 {name=l135 lab=VSS}
T {G = PULSE AND EN} 2500 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -460 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 -460 0 0 {name=l136 lab=PULSE}
C {lab_pin.sym} 2520 -490 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2520 -430 0 1 {name=l138 lab=GB}
C {lab_pin.sym} 2520 -460 0 1 {name=l139 lab=VDD}
T {minimum gate} 2600 -468 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -360 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 -360 0 0 {name=l140 lab=EN}
C {lab_pin.sym} 2520 -390 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 2520 -330 0 1 {name=l142 lab=GB}
C {lab_pin.sym} 2520 -360 0 1 {name=l143 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -260 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 -260 0 0 {name=l144 lab=PULSE}
C {lab_pin.sym} 2520 -290 0 1 {name=l145 lab=GB}
C {lab_pin.sym} 2520 -230 0 1 {name=l146 lab=N1}
C {lab_pin.sym} 2520 -260 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -160 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 -160 0 0 {name=l148 lab=EN}
C {lab_pin.sym} 2520 -190 0 1 {name=l149 lab=N1}
C {lab_pin.sym} 2520 -130 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 2520 -160 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -40 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 -40 0 0 {name=l152 lab=GB}
C {lab_pin.sym} 2520 -70 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 2520 -10 0 1 {name=l154 lab=G}
C {lab_pin.sym} 2520 -40 0 1 {name=l155 lab=VDD}
T {equal rise and fall} 2600 -48 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 60 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 60 0 0 {name=l156 lab=GB}
C {lab_pin.sym} 2520 30 0 1 {name=l157 lab=G}
C {lab_pin.sym} 2520 90 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 2520 60 0 1 {name=l159 lab=VSS}
T {DUMP FOLLOWS VCTRL} 3000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -460 0 0 {name=M40 W=6 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -460 0 0 {name=l160 lab=BD}
C {lab_pin.sym} 3020 -490 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 3020 -430 0 1 {name=l162 lab=BD}
C {lab_pin.sym} 3020 -460 0 1 {name=l163 lab=VDD}
T {mirror load} 3100 -468 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -360 0 0 {name=M41 W=6 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -360 0 0 {name=l164 lab=BD}
C {lab_pin.sym} 3020 -390 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 3020 -330 0 1 {name=l166 lab=DUMP}
C {lab_pin.sym} 3020 -360 0 1 {name=l167 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -240 0 0 {name=M42 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -240 0 0 {name=l168 lab=VCTRL}
C {lab_pin.sym} 3020 -270 0 1 {name=l169 lab=BD}
C {lab_pin.sym} 3020 -210 0 1 {name=l170 lab=BT}
C {lab_pin.sym} 3020 -240 0 1 {name=l171 lab=VSS}
T {low threshold for 0.5 V VCTRL} 3100 -248 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -140 0 0 {name=M43 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -140 0 0 {name=l172 lab=DUMP}
C {lab_pin.sym} 3020 -170 0 1 {name=l173 lab=DUMP}
C {lab_pin.sym} 3020 -110 0 1 {name=l174 lab=BT}
C {lab_pin.sym} 3020 -140 0 1 {name=l175 lab=VSS}
T {unity gain} 3100 -148 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -20 0 0 {name=M44 W=2.4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -20 0 0 {name=l176 lab=NBIAS}
C {lab_pin.sym} 3020 -50 0 1 {name=l177 lab=BT}
C {lab_pin.sym} 3020 10 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 3020 -20 0 1 {name=l179 lab=VSS}
T {12 uA tail, low output resistance} 3100 -28 0 0 0.15 0.15 {}
T {CASCODE BIAS} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M49 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 40 0 0 {name=l201 lab=PB}
C {lab_pin.sym} 20 10 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l203 lab=NCAS}
C {lab_pin.sym} 20 40 0 1 {name=l204 lab=VDD}
T {1 uA from PB} 100 32 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M50 W=0.42 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 140 0 0 {name=l205 lab=NCAS}
C {lab_pin.sym} 20 110 0 1 {name=l206 lab=NCAS}
C {lab_pin.sym} 20 170 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l208 lab=VSS}
T {long diode, legs near 0.2 V} 100 132 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M51 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 240 0 0 {name=l209 lab=NB}
C {lab_pin.sym} 20 210 0 1 {name=l210 lab=PCAS}
C {lab_pin.sym} 20 270 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l212 lab=VSS}
T {1 uA from NB} 100 232 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=M52 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 340 0 0 {name=l213 lab=PCAS}
C {lab_pin.sym} 20 310 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 20 370 0 1 {name=l215 lab=PCAS}
C {lab_pin.sym} 20 340 0 1 {name=l216 lab=VDD}
T {narrow diode, mirror at 0.2 V} 100 332 0 0 0.15 0.15 {}
T {NFET CASCODES} 1500 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 180 0 0 {name=M45 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 180 0 0 {name=l217 lab=NCAS}
C {lab_pin.sym} 1520 150 0 1 {name=l218 lab=NP}
C {lab_pin.sym} 1520 210 0 1 {name=l219 lab=LA}
C {lab_pin.sym} 1520 180 0 1 {name=l220 lab=VSS}
T {weak inversion, low Vdsat} 1600 172 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 280 0 0 {name=M46 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 280 0 0 {name=l221 lab=NCAS}
C {lab_pin.sym} 1520 250 0 1 {name=l222 lab=ON}
C {lab_pin.sym} 1520 310 0 1 {name=l223 lab=LB}
C {lab_pin.sym} 1520 280 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 380 0 0 {name=M53 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 380 0 0 {name=l225 lab=NCAS}
C {lab_pin.sym} 1520 350 0 1 {name=l226 lab=SA}
C {lab_pin.sym} 1520 410 0 1 {name=l227 lab=KA}
C {lab_pin.sym} 1520 380 0 1 {name=l228 lab=VSS}
T {same density as leg cascodes} 1600 372 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=M54 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 480 0 0 {name=l229 lab=NCAS}
C {lab_pin.sym} 1520 450 0 1 {name=l230 lab=SB}
C {lab_pin.sym} 1520 510 0 1 {name=l231 lab=KB}
C {lab_pin.sym} 1520 480 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -260 0 0 {name=M47 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -260 0 0 {name=l233 lab=PCAS}
C {lab_pin.sym} 2020 -290 0 1 {name=l234 lab=NPX}
C {lab_pin.sym} 2020 -230 0 1 {name=l235 lab=NP}
C {lab_pin.sym} 2020 -260 0 1 {name=l236 lab=VDD}
T {cascode, low Vsd for 1.3 V out} 2100 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -160 0 0 {name=M48 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -160 0 0 {name=l237 lab=PCAS}
C {lab_pin.sym} 2020 -190 0 1 {name=l238 lab=OPX}
C {lab_pin.sym} 2020 -130 0 1 {name=l239 lab=OP}
C {lab_pin.sym} 2020 -160 0 1 {name=l240 lab=VDD}
