v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=SCLK}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=DIV}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=BAND3}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=BAND2}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=BAND1}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=BAND0}
C {ipin.sym} -600 -330 0 0 {name=p10 lab=NBIAS}
C {opin.sym} -600 -300 0 0 {name=p11 lab=UP}
C {opin.sym} -600 -270 0 0 {name=p12 lab=DN}
C {opin.sym} -600 -240 0 0 {name=p13 lab=INWIN}
T {REPLICA OF THE RETIMING FLIP-FLOP} -100 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -550 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -550 0 0 {name=l1 lab=SCLK}
C {lab_pin.sym} 20 -580 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -550 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -520 0 1 {name=l4 lab=REPA}
T {weak, loses to reset} 70 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -400 0 0 {name=l5 lab=UPAB}
C {lab_pin.sym} 20 -430 0 1 {name=l6 lab=REPA}
C {lab_pin.sym} 20 -400 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -370 0 1 {name=l8 lab=VSS}
T {disarms on reset} 70 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -250 0 0 {name=l9 lab=REPA}
C {lab_pin.sym} 20 -280 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l12 lab=REPB}
T {clears B fast on reset} 70 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -150 0 0 {name=l13 lab=SCLK}
C {lab_pin.sym} 20 -180 0 1 {name=l14 lab=REPB}
C {lab_pin.sym} 20 -150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l16 lab=REPBX}
T {clock edge pulls B low} 70 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -50 0 0 {name=l17 lab=REPA}
C {lab_pin.sym} 20 -80 0 1 {name=l18 lab=REPBX}
C {lab_pin.sym} 20 -50 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -20 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M6 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=REPB}
C {lab_pin.sym} 20 70 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l24 lab=REFQ}
T {output inverter} 70 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=REPB}
C {lab_pin.sym} 20 170 0 1 {name=l26 lab=REFQ}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 350 0 0 {name=l29 lab=REFQ}
C {lab_pin.sym} 20 320 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 380 0 1 {name=l32 lab=REPB}
T {weak keeper, static over 20 ns} 70 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 450 0 0 {name=l33 lab=REFQ}
C {lab_pin.sym} 20 420 0 1 {name=l34 lab=REPB}
C {lab_pin.sym} 20 450 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=VSS}
T {REFERENCE EDGE CELL} 500 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -550 0 0 {name=l37 lab=REFQ}
C {lab_pin.sym} 620 -580 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 620 -550 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 -520 0 1 {name=l40 lab=UPA}
T {weak, loses to reset} 670 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -400 0 0 {name=l41 lab=RST}
C {lab_pin.sym} 620 -430 0 1 {name=l42 lab=UPA}
C {lab_pin.sym} 620 -400 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 -370 0 1 {name=l44 lab=VSS}
T {disarms on reset} 670 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M12 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -250 0 0 {name=l45 lab=UPA}
C {lab_pin.sym} 620 -280 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 620 -250 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 620 -220 0 1 {name=l48 lab=UPB}
T {clears B fast on reset} 670 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -150 0 0 {name=l49 lab=REFQ}
C {lab_pin.sym} 620 -180 0 1 {name=l50 lab=UPB}
C {lab_pin.sym} 620 -150 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 -120 0 1 {name=l52 lab=UPBX}
T {clock edge pulls B low} 670 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -50 0 0 {name=l53 lab=UPA}
C {lab_pin.sym} 620 -80 0 1 {name=l54 lab=UPBX}
C {lab_pin.sym} 620 -50 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 -20 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M15 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 100 0 0 {name=l57 lab=UPB}
C {lab_pin.sym} 620 70 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 620 130 0 1 {name=l60 lab=UPI}
T {output inverter} 670 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M16 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 200 0 0 {name=l61 lab=UPB}
C {lab_pin.sym} 620 170 0 1 {name=l62 lab=UPI}
C {lab_pin.sym} 620 200 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 350 0 0 {name=l65 lab=UPI}
C {lab_pin.sym} 620 320 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 620 350 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 620 380 0 1 {name=l68 lab=UPB}
T {weak keeper, static over 20 ns} 670 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 450 0 0 {name=l69 lab=UPI}
C {lab_pin.sym} 620 420 0 1 {name=l70 lab=UPB}
C {lab_pin.sym} 620 450 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 480 0 1 {name=l72 lab=VSS}
T {REPLICA RESET} 500 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 700 0 0 {name=l73 lab=UPA}
C {lab_pin.sym} 620 670 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 620 700 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 620 730 0 1 {name=l76 lab=UPAB}
T {clears replica while REF cell disarmed} 670 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 800 0 0 {name=l77 lab=UPA}
C {lab_pin.sym} 620 770 0 1 {name=l78 lab=UPAB}
C {lab_pin.sym} 620 800 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 830 0 1 {name=l80 lab=VSS}
T {DIVIDER EDGE CELL} 1100 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -550 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -550 0 0 {name=l81 lab=DIV}
C {lab_pin.sym} 1220 -580 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1220 -550 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1220 -520 0 1 {name=l84 lab=DNA}
T {weak, loses to reset} 1270 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -400 0 0 {name=l85 lab=RST}
C {lab_pin.sym} 1220 -430 0 1 {name=l86 lab=DNA}
C {lab_pin.sym} 1220 -400 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 -370 0 1 {name=l88 lab=VSS}
T {disarms on reset} 1270 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=M23 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -250 0 0 {name=l89 lab=DNA}
C {lab_pin.sym} 1220 -280 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1220 -250 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1220 -220 0 1 {name=l92 lab=DNB}
T {clears B fast on reset} 1270 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -150 0 0 {name=l93 lab=DIV}
C {lab_pin.sym} 1220 -180 0 1 {name=l94 lab=DNB}
C {lab_pin.sym} 1220 -150 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 -120 0 1 {name=l96 lab=DNBX}
T {clock edge pulls B low} 1270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -50 0 0 {name=l97 lab=DNA}
C {lab_pin.sym} 1220 -80 0 1 {name=l98 lab=DNBX}
C {lab_pin.sym} 1220 -50 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 -20 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M26 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 100 0 0 {name=l101 lab=DNB}
C {lab_pin.sym} 1220 70 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 1220 100 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1220 130 0 1 {name=l104 lab=DNI}
T {output inverter} 1270 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M27 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 200 0 0 {name=l105 lab=DNB}
C {lab_pin.sym} 1220 170 0 1 {name=l106 lab=DNI}
C {lab_pin.sym} 1220 200 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 230 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 350 0 0 {name=M28 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 350 0 0 {name=l109 lab=DNI}
C {lab_pin.sym} 1220 320 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1220 350 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1220 380 0 1 {name=l112 lab=DNB}
T {weak keeper, static over 20 ns} 1270 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M29 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 450 0 0 {name=l113 lab=DNI}
C {lab_pin.sym} 1220 420 0 1 {name=l114 lab=DNB}
C {lab_pin.sym} 1220 450 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 480 0 1 {name=l116 lab=VSS}
T {RESET, AND OF UP AND DN} 1700 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=M30 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -600 0 0 {name=l117 lab=UPB}
C {lab_pin.sym} 1820 -630 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1820 -600 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1820 -570 0 1 {name=l120 lab=RX}
T {NOR rise and cells set reset delay} 1870 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=M31 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -500 0 0 {name=l121 lab=DNB}
C {lab_pin.sym} 1820 -530 0 1 {name=l122 lab=RX}
C {lab_pin.sym} 1820 -500 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1820 -470 0 1 {name=l124 lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=M32 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -400 0 0 {name=l125 lab=UPB}
C {lab_pin.sym} 1820 -430 0 1 {name=l126 lab=RST}
C {lab_pin.sym} 1820 -400 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1820 -370 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M33 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -300 0 0 {name=l129 lab=DNB}
C {lab_pin.sym} 1820 -330 0 1 {name=l130 lab=RST}
C {lab_pin.sym} 1820 -300 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1820 -270 0 1 {name=l132 lab=VSS}
T {NOR OF UP AND DN} 1700 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -50 0 0 {name=M34 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -50 0 0 {name=l133 lab=UPI}
C {lab_pin.sym} 1820 -80 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 1820 -50 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1820 -20 0 1 {name=l136 lab=OX}
T {fast, its delay adds to W} 1870 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 50 0 0 {name=M35 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 50 0 0 {name=l137 lab=DNI}
C {lab_pin.sym} 1820 20 0 1 {name=l138 lab=OX}
C {lab_pin.sym} 1820 50 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1820 80 0 1 {name=l140 lab=ORB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 150 0 0 {name=l141 lab=UPI}
C {lab_pin.sym} 1820 120 0 1 {name=l142 lab=ORB}
C {lab_pin.sym} 1820 150 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1820 180 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 250 0 0 {name=l145 lab=DNI}
C {lab_pin.sym} 1820 220 0 1 {name=l146 lab=ORB}
C {lab_pin.sym} 1820 250 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1820 280 0 1 {name=l148 lab=VSS}
T {WINDOW DELAY, FOLLOWS THE RING} 2300 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -600 0 0 {name=M38 W=12 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 -600 0 0 {name=l149 lab=VCTRL}
C {lab_pin.sym} 2420 -630 0 1 {name=l150 lab=PB}
C {lab_pin.sym} 2420 -600 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2420 -570 0 1 {name=l152 lab=VSS}
T {V-to-I of the ring} 2470 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -500 0 0 {name=M39 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 -500 0 0 {name=l153 lab=NBIAS}
C {lab_pin.sym} 2420 -530 0 1 {name=l154 lab=PB}
C {lab_pin.sym} 2420 -500 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2420 -470 0 1 {name=l156 lab=VSS}
T {floor current from NBIAS} 2470 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M40 W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 -400 0 0 {name=l157 lab=PB}
C {lab_pin.sym} 2420 -430 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 2420 -400 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 2420 -370 0 1 {name=l160 lab=PB}
T {starve mirror diode} 2470 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -250 0 0 {name=M41 W=24 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 -250 0 0 {name=l161 lab=PB}
C {lab_pin.sym} 2420 -280 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 2420 -250 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 2420 -220 0 1 {name=l164 lab=SX}
T {starved pull-up, copy of ring stage} 2470 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -150 0 0 {name=M42 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 -150 0 0 {name=l165 lab=ORB}
C {lab_pin.sym} 2420 -180 0 1 {name=l166 lab=SX}
C {lab_pin.sym} 2420 -150 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 2420 -120 0 1 {name=l168 lab=ORD}
T {ring stage inverter} 2470 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -50 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 -50 0 0 {name=l169 lab=ORB}
C {lab_pin.sym} 2420 -80 0 1 {name=l170 lab=ORD}
C {lab_pin.sym} 2420 -50 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2420 -20 0 1 {name=l172 lab=VSS}
T {fast fall resets the line} 2470 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -550 0 0 {name=C1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -580 0 1 {name=l173 lab=ORD}
C {lab_pin.sym} 2700 -520 0 1 {name=l174 lab=BK0}
T {band unit, copy of ring bank} 2740 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -550 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -550 0 0 {name=l175 lab=BAND0}
C {lab_pin.sym} 3020 -580 0 1 {name=l176 lab=BK0}
C {lab_pin.sym} 3020 -550 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 3020 -520 0 1 {name=l178 lab=VSS}
T {switch scaled with its cap} 3070 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -350 0 0 {name=C2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 2700 -380 0 1 {name=l179 lab=ORD}
C {lab_pin.sym} 2700 -320 0 1 {name=l180 lab=BK1}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -350 0 0 {name=M45 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -350 0 0 {name=l181 lab=BAND1}
C {lab_pin.sym} 3020 -380 0 1 {name=l182 lab=BK1}
C {lab_pin.sym} 3020 -350 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 3020 -320 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -150 0 0 {name=C3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 2700 -180 0 1 {name=l185 lab=ORD}
C {lab_pin.sym} 2700 -120 0 1 {name=l186 lab=BK2}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=M46 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -150 0 0 {name=l187 lab=BAND2}
C {lab_pin.sym} 3020 -180 0 1 {name=l188 lab=BK2}
C {lab_pin.sym} 3020 -150 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 3020 -120 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 50 0 0 {name=C4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 2700 20 0 1 {name=l191 lab=ORD}
C {lab_pin.sym} 2700 80 0 1 {name=l192 lab=BK3}
C {sky130_fd_pr/nfet_01v8.sym} 3000 50 0 0 {name=M47 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 50 0 0 {name=l193 lab=BAND3}
C {lab_pin.sym} 3020 20 0 1 {name=l194 lab=BK3}
C {lab_pin.sym} 3020 50 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 3020 80 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 150 0 0 {name=M48 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 150 0 0 {name=l197 lab=ORD}
C {lab_pin.sym} 2420 120 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 2420 150 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 2420 180 0 1 {name=l200 lab=ORDB}
T {restores the slow edge} 2470 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=M49 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 250 0 0 {name=l201 lab=ORD}
C {lab_pin.sym} 2420 220 0 1 {name=l202 lab=ORDB}
C {lab_pin.sym} 2420 250 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2420 280 0 1 {name=l204 lab=VSS}
T {OUTPUTS, PULSE PART BEYOND W} 3300 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -600 0 0 {name=M50 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -600 0 0 {name=l205 lab=UPB}
C {lab_pin.sym} 3420 -630 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 3420 -600 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 3420 -570 0 1 {name=l208 lab=UX}
T {drives the helper pump NAND} 3470 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -500 0 0 {name=M51 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -500 0 0 {name=l209 lab=ORDB}
C {lab_pin.sym} 3420 -530 0 1 {name=l210 lab=UX}
C {lab_pin.sym} 3420 -500 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 3420 -470 0 1 {name=l212 lab=UP}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -400 0 0 {name=M52 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -400 0 0 {name=l213 lab=UPB}
C {lab_pin.sym} 3420 -430 0 1 {name=l214 lab=UP}
C {lab_pin.sym} 3420 -400 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 3420 -370 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -300 0 0 {name=M53 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -300 0 0 {name=l217 lab=ORDB}
C {lab_pin.sym} 3420 -330 0 1 {name=l218 lab=UP}
C {lab_pin.sym} 3420 -300 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 3420 -270 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -150 0 0 {name=M54 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -150 0 0 {name=l221 lab=DNB}
C {lab_pin.sym} 3420 -180 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 3420 -150 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 3420 -120 0 1 {name=l224 lab=DX}
T {same as UP} 3470 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -50 0 0 {name=M55 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -50 0 0 {name=l225 lab=ORDB}
C {lab_pin.sym} 3420 -80 0 1 {name=l226 lab=DX}
C {lab_pin.sym} 3420 -50 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 3420 -20 0 1 {name=l228 lab=DN}
C {sky130_fd_pr/nfet_01v8.sym} 3400 50 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 50 0 0 {name=l229 lab=DNB}
C {lab_pin.sym} 3420 20 0 1 {name=l230 lab=DN}
C {lab_pin.sym} 3420 50 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 3420 80 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 150 0 0 {name=M57 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 150 0 0 {name=l233 lab=ORDB}
C {lab_pin.sym} 3420 120 0 1 {name=l234 lab=DN}
C {lab_pin.sym} 3420 150 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 3420 180 0 1 {name=l236 lab=VSS}
T {WINDOW FLAG, SAMPLED AT RESET} 3900 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -600 0 0 {name=M58 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 -600 0 0 {name=l237 lab=ORDB}
C {lab_pin.sym} 4020 -630 0 1 {name=l238 lab=VDD}
C {lab_pin.sym} 4020 -600 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 4020 -570 0 1 {name=l240 lab=F1}
T {TSPC flip-flop} 4070 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -500 0 0 {name=M59 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 -500 0 0 {name=l241 lab=RST}
C {lab_pin.sym} 4020 -530 0 1 {name=l242 lab=F1}
C {lab_pin.sym} 4020 -500 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 4020 -470 0 1 {name=l244 lab=FX}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -400 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 -400 0 0 {name=l245 lab=ORDB}
C {lab_pin.sym} 4020 -430 0 1 {name=l246 lab=FX}
C {lab_pin.sym} 4020 -400 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 4020 -370 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -250 0 0 {name=M61 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 -250 0 0 {name=l249 lab=RST}
C {lab_pin.sym} 4020 -280 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 4020 -250 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 4020 -220 0 1 {name=l252 lab=FY}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -150 0 0 {name=M62 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 -150 0 0 {name=l253 lab=FX}
C {lab_pin.sym} 4020 -180 0 1 {name=l254 lab=FY}
C {lab_pin.sym} 4020 -150 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 4020 -120 0 1 {name=l256 lab=F2}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -50 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 -50 0 0 {name=l257 lab=RST}
C {lab_pin.sym} 4020 -80 0 1 {name=l258 lab=F2}
C {lab_pin.sym} 4020 -50 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 4020 -20 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 100 0 0 {name=M64 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 100 0 0 {name=l261 lab=FY}
C {lab_pin.sym} 4020 70 0 1 {name=l262 lab=VDD}
C {lab_pin.sym} 4020 100 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 4020 130 0 1 {name=l264 lab=FQB}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=M65 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 200 0 0 {name=l265 lab=RST}
C {lab_pin.sym} 4020 170 0 1 {name=l266 lab=FQB}
C {lab_pin.sym} 4020 200 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 4020 230 0 1 {name=l268 lab=F3}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 300 0 0 {name=l269 lab=FY}
C {lab_pin.sym} 4020 270 0 1 {name=l270 lab=F3}
C {lab_pin.sym} 4020 300 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 4020 330 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -600 0 0 {name=M67 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4480 -600 0 0 {name=l273 lab=FQB}
C {lab_pin.sym} 4520 -630 0 1 {name=l274 lab=VDD}
C {lab_pin.sym} 4520 -600 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 4520 -570 0 1 {name=l276 lab=INWIN}
T {output inverter} 4570 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -500 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4480 -500 0 0 {name=l277 lab=FQB}
C {lab_pin.sym} 4520 -530 0 1 {name=l278 lab=INWIN}
C {lab_pin.sym} 4520 -500 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 4520 -470 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -350 0 0 {name=M69 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4480 -350 0 0 {name=l281 lab=INWIN}
C {lab_pin.sym} 4520 -380 0 1 {name=l282 lab=VDD}
C {lab_pin.sym} 4520 -350 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 4520 -320 0 1 {name=l284 lab=FQB}
T {weak keeper, holds a full cycle} 4570 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -250 0 0 {name=M70 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4480 -250 0 0 {name=l285 lab=INWIN}
C {lab_pin.sym} 4520 -280 0 1 {name=l286 lab=FQB}
C {lab_pin.sym} 4520 -250 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 4520 -220 0 1 {name=l288 lab=VSS}
