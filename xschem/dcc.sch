v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=CK}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=EN}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=SENSE}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=SENSEB}
C {opin.sym} -600 -390 0 0 {name=p8 lab=OUT}
T {SENSE AVERAGING} -220 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -560 0 0 {name=R1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -590 0 1 {name=l1 lab=SENSE}
C {lab_pin.sym} -200 -530 0 1 {name=l2 lab=SENSE_AVG}
C {lab_pin.sym} -220 -560 0 0 {name=l3 lab=VSS}
T {50 kOhm, 26 ns with C1} -20 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -400 0 0 {name=C1 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 1 {name=l4 lab=SENSE_AVG}
C {lab_pin.sym} -200 -370 0 1 {name=l5 lab=VSS}
T {0.53 pF, 26 ns averaging} -20 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -200 0 0 {name=R2 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -230 0 1 {name=l6 lab=SENSEB}
C {lab_pin.sym} -200 -170 0 1 {name=l7 lab=SENSEB_AVG}
C {lab_pin.sym} -220 -200 0 0 {name=l8 lab=VSS}
T {same as R1} -20 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -40 0 0 {name=C2 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 -70 0 1 {name=l9 lab=SENSEB_AVG}
C {lab_pin.sym} -200 -10 0 1 {name=l10 lab=VSS}
T {same as C1} -20 -50 0 0 0.2 0.2 {}
T {INTEGRATOR} 380 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=M3 W=8 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -560 0 0 {name=l11 lab=MIRROR}
C {lab_pin.sym} 420 -590 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 420 -560 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 420 -530 0 1 {name=l14 lab=MIRROR}
T {wide, keeps MIRROR near VC} 580 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4 W=8 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -400 0 0 {name=l15 lab=MIRROR}
C {lab_pin.sym} 420 -430 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 420 -370 0 1 {name=l18 lab=VC}
T {L = 4 um for load matching} 580 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -240 0 0 {name=M1 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -240 0 0 {name=l19 lab=SENSEB_AVG}
C {lab_pin.sym} 420 -270 0 1 {name=l20 lab=MIRROR}
C {lab_pin.sym} 420 -240 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 420 -210 0 1 {name=l22 lab=TAIL}
T {16 um2 each for matching, wide for gm} 580 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=M2 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -80 0 0 {name=l23 lab=SENSE_AVG}
C {lab_pin.sym} 420 -110 0 1 {name=l24 lab=VC}
C {lab_pin.sym} 420 -80 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l26 lab=TAIL}
T {lvt for headroom at 0.9 V input} 580 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=M5 W=1.68 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 80 0 0 {name=l27 lab=NBIAS}
C {lab_pin.sym} 420 50 0 1 {name=l28 lab=TAIL}
C {lab_pin.sym} 420 80 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 420 110 0 1 {name=l30 lab=TAIL_SWITCH}
T {8.4 uA tail, slews VC at 4 V/us} 580 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 240 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 420 210 0 1 {name=l32 lab=TAIL_SWITCH}
C {lab_pin.sym} 420 240 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 420 270 0 1 {name=l34 lab=VSS}
T {cuts the tail in reset} 580 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C3 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l35 lab=VCAP}
C {lab_pin.sym} 400 430 0 1 {name=l36 lab=VSS}
T {2 pF sets loop bandwidth} 580 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 560 0 0 {name=RZ L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 530 0 1 {name=l101 lab=VC}
C {lab_pin.sym} 400 590 0 1 {name=l102 lab=VCAP}
C {lab_pin.sym} 380 560 0 0 {name=l103 lab=VSS}
T {15 kOhm zero, damps the ring at 58% in} 580 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 720 0 0 {name=CP W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 690 0 1 {name=l104 lab=VC}
C {lab_pin.sym} 400 750 0 1 {name=l105 lab=VSS}
T {50 fF, filters ripple through RZ} 580 710 0 0 0.2 0.2 {}
T {MID REFERENCE AND RESET} 980 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -560 0 0 {name=R3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -590 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1000 -530 0 1 {name=l38 lab=VMID}
C {lab_pin.sym} 980 -560 0 0 {name=l39 lab=VSS}
T {0.7 VDD, 9 uA, more overdrive for M16 when slow and cold} 1180 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -400 0 0 {name=R4 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -430 0 1 {name=l40 lab=VMID}
C {lab_pin.sym} 1000 -370 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 980 -400 0 0 {name=l42 lab=VSS}
T {with R3 sets VMID} 1180 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -240 0 0 {name=C4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -270 0 1 {name=l43 lab=VMID}
C {lab_pin.sym} 1000 -210 0 1 {name=l44 lab=VSS}
T {0.8 pF holds VMID against kicks} 1180 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -60 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 1020 -90 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1020 -60 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 -30 0 1 {name=l48 lab=EN_B}
T {minimum inverter} 1180 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 100 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 1020 70 0 1 {name=l50 lab=EN_B}
C {lab_pin.sym} 1020 100 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l52 lab=VSS}
T {minimum inverter} 1180 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 260 0 0 {name=l53 lab=EN_B}
C {lab_pin.sym} 1020 230 0 1 {name=l54 lab=VC}
C {lab_pin.sym} 1020 260 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 290 0 1 {name=l56 lab=VMID}
T {reset switch, leakage only} 1180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 420 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 1020 390 0 1 {name=l58 lab=VMID}
C {lab_pin.sym} 1020 420 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 450 0 1 {name=l60 lab=VC}
T {reset switch, leakage only} 1180 410 0 0 0.2 0.2 {}
T {EDGE CORRECTION} 1580 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -560 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -560 0 0 {name=l61 lab=CK}
C {lab_pin.sym} 1620 -590 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1620 -560 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1620 -530 0 1 {name=l64 lab=STAGE1}
T {fast pull-up} 1780 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -400 0 0 {name=l65 lab=CK}
C {lab_pin.sym} 1620 -430 0 1 {name=l66 lab=STAGE1}
C {lab_pin.sym} 1620 -400 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 -370 0 1 {name=l68 lab=FOOT1}
T {wide so the foot sets current} 1780 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -240 0 0 {name=M13 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -240 0 0 {name=l69 lab=VC}
C {lab_pin.sym} 1620 -270 0 1 {name=l70 lab=FOOT1}
C {lab_pin.sym} 1620 -240 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 -210 0 1 {name=l72 lab=VSS}
T {long L for gentle control gain} 1780 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -40 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -40 0 0 {name=l73 lab=STAGE1}
C {lab_pin.sym} 1620 -70 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1620 -40 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1620 -10 0 1 {name=l76 lab=STAGE2}
T {same as stage one} 1780 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 120 0 0 {name=l77 lab=STAGE1}
C {lab_pin.sym} 1620 90 0 1 {name=l78 lab=STAGE2}
C {lab_pin.sym} 1620 120 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1620 150 0 1 {name=l80 lab=FOOT2}
T {same as stage one} 1780 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 280 0 0 {name=M16 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 280 0 0 {name=l81 lab=VMID}
C {lab_pin.sym} 1620 250 0 1 {name=l82 lab=FOOT2}
C {lab_pin.sym} 1620 280 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 310 0 1 {name=l84 lab=VSS}
T {minimum width at 0.7 VDD, keeps the delay at ff} 1780 270 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 2180 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -560 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 -560 0 0 {name=l85 lab=STAGE2}
C {lab_pin.sym} 2220 -590 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 2220 -560 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2220 -530 0 1 {name=l88 lab=BUFFER}
T {minimum load on stage two} 2380 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 -400 0 0 {name=l89 lab=STAGE2}
C {lab_pin.sym} 2220 -430 0 1 {name=l90 lab=BUFFER}
C {lab_pin.sym} 2220 -400 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2220 -370 0 1 {name=l92 lab=VSS}
T {minimum load on stage two} 2380 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -240 0 0 {name=M19 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 -240 0 0 {name=l93 lab=BUFFER}
C {lab_pin.sym} 2220 -270 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2220 -240 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2220 -210 0 1 {name=l96 lab=OUT}
T {drives the spine input} 2380 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -80 0 0 {name=M20 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 -80 0 0 {name=l97 lab=BUFFER}
C {lab_pin.sym} 2220 -110 0 1 {name=l98 lab=OUT}
C {lab_pin.sym} 2220 -80 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2220 -50 0 1 {name=l100 lab=VSS}
T {drives the spine input} 2380 -90 0 0 0.2 0.2 {}
