v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=REF}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=TAP}
C {opin.sym} -400 -280 0 0 {name=p5 lab=SCLK}
C {opin.sym} -400 -250 0 0 {name=p6 lab=VS}
C {opin.sym} -400 -220 0 0 {name=p7 lab=VDC}
T {REFERENCE BUFFER} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -360 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=A}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=VDD}
T {small first stage on REF} 100 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=REF}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=A}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=M3 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -140 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 -170 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -110 0 1 {name=l11 lab=SCLK}
C {lab_pin.sym} 20 -140 0 1 {name=l12 lab=VDD}
T {drives 10 fF off cell plus gates} 100 -148 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -40 0 0 {name=l13 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l14 lab=SCLK}
C {lab_pin.sym} 20 -10 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l16 lab=VSS}
C {capa.sym} -120 -90 0 0 {name=C3 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} -120 -120 0 0 {name=l17 lab=SCLK}
C {lab_pin.sym} -120 -60 0 0 {name=l18 lab=VSS}
T {wire load} -100 -98 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 80 0 0 {name=l19 lab=SCLK}
C {lab_pin.sym} 20 50 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 20 110 0 1 {name=l21 lab=SCLKB}
C {lab_pin.sym} 20 80 0 1 {name=l22 lab=VDD}
T {fast edge sets sampling instant} 100 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 180 0 0 {name=l23 lab=SCLK}
C {lab_pin.sym} 20 150 0 1 {name=l24 lab=SCLKB}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l26 lab=VSS}
T {TRANSFER PHASE, NOR(A, SCLKB)} 500 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -360 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -360 0 0 {name=l27 lab=A}
C {lab_pin.sym} 520 -390 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 520 -330 0 1 {name=l29 lab=N1}
C {lab_pin.sym} 520 -360 0 1 {name=l30 lab=VDD}
T {series pull-up, PH2 rise not critical} 600 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -260 0 0 {name=l31 lab=SCLKB}
C {lab_pin.sym} 520 -290 0 1 {name=l32 lab=N1}
C {lab_pin.sym} 520 -230 0 1 {name=l33 lab=PH2}
C {lab_pin.sym} 520 -260 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -160 0 0 {name=l35 lab=A}
C {lab_pin.sym} 520 -190 0 1 {name=l36 lab=PH2}
C {lab_pin.sym} 520 -130 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 520 -160 0 1 {name=l38 lab=VSS}
T {A ends PH2 before tracking starts} 600 -168 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -60 0 0 {name=l39 lab=SCLKB}
C {lab_pin.sym} 520 -90 0 1 {name=l40 lab=PH2}
C {lab_pin.sym} 520 -30 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 520 -60 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 60 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 60 0 0 {name=l43 lab=PH2}
C {lab_pin.sym} 520 30 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 520 90 0 1 {name=l45 lab=PH2B}
C {lab_pin.sym} 520 60 0 1 {name=l46 lab=VDD}
T {minimum inverter for PH2B} 600 52 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 160 0 0 {name=l47 lab=PH2}
C {lab_pin.sym} 520 130 0 1 {name=l48 lab=PH2B}
C {lab_pin.sym} 520 190 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 520 160 0 1 {name=l50 lab=VSS}
T {SAMPLER AND DUMMIES} 1000 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -360 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -360 0 0 {name=l51 lab=SCLKB}
C {lab_pin.sym} 1020 -390 0 1 {name=l52 lab=TAP}
C {lab_pin.sym} 1020 -330 0 1 {name=l53 lab=HOLD}
C {lab_pin.sym} 1020 -360 0 1 {name=l54 lab=VSS}
T {low threshold conducts at mid-rail} 1100 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -260 0 0 {name=l55 lab=SCLK}
C {lab_pin.sym} 1020 -290 0 1 {name=l56 lab=HOLD}
C {lab_pin.sym} 1020 -230 0 1 {name=l57 lab=TAP}
C {lab_pin.sym} 1020 -260 0 1 {name=l58 lab=VDD}
T {pfet for the high tap range} 1100 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -160 0 0 {name=M15 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -160 0 0 {name=l59 lab=SCLK}
C {lab_pin.sym} 1020 -190 0 1 {name=l60 lab=TAP}
C {lab_pin.sym} 1020 -130 0 1 {name=l61 lab=TAP}
C {lab_pin.sym} 1020 -160 0 1 {name=l62 lab=VSS}
T {dummies sized to null the net kick with the 10 fF hold} 1100 -168 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=M16 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -60 0 0 {name=l63 lab=SCLKB}
C {lab_pin.sym} 1020 -90 0 1 {name=l64 lab=TAP}
C {lab_pin.sym} 1020 -30 0 1 {name=l65 lab=TAP}
C {lab_pin.sym} 1020 -60 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 40 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 40 0 0 {name=l67 lab=PH2}
C {lab_pin.sym} 1020 10 0 1 {name=l68 lab=HOLD}
C {lab_pin.sym} 1020 70 0 1 {name=l69 lab=HOLD}
C {lab_pin.sym} 1020 40 0 1 {name=l70 lab=VSS}
T {half-size dummy takes hold-side charge} 1100 32 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 140 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 140 0 0 {name=l71 lab=PH2B}
C {lab_pin.sym} 1020 110 0 1 {name=l72 lab=HOLD}
C {lab_pin.sym} 1020 170 0 1 {name=l73 lab=HOLD}
C {lab_pin.sym} 1020 140 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 260 0 0 {name=C1 model=cap_mim_m3_1 W=2.08 L=2.08 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 230 0 1 {name=l75 lab=HOLD}
C {lab_pin.sym} 1000 290 0 1 {name=l76 lab=VSS}
T {hold capacitor, 10 fF, half the sampler's time constant} 1100 252 0 0 0.15 0.15 {}
T {TRANSFER TO VS} 1500 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -360 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -360 0 0 {name=l77 lab=PH2}
C {lab_pin.sym} 1520 -390 0 1 {name=l78 lab=HOLD}
C {lab_pin.sym} 1520 -330 0 1 {name=l79 lab=VS}
C {lab_pin.sym} 1520 -360 0 1 {name=l80 lab=VSS}
T {VS sees only held samples} 1600 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -260 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -260 0 0 {name=l81 lab=PH2B}
C {lab_pin.sym} 1520 -290 0 1 {name=l82 lab=VS}
C {lab_pin.sym} 1520 -230 0 1 {name=l83 lab=HOLD}
C {lab_pin.sym} 1520 -260 0 1 {name=l84 lab=VDD}
T {complementary charge cancels} 1600 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -140 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -170 0 1 {name=l85 lab=VS}
C {lab_pin.sym} 1500 -110 0 1 {name=l86 lab=VSS}
T {2.6 fF, halved with C1 so VS still takes most of HOLD} 1600 -148 0 0 0.15 0.15 {}
T {TAP AVERAGE} 1500 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 80 0 0 {name=R1 L=67 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 50 0 1 {name=l87 lab=TAP}
C {lab_pin.sym} 1500 110 0 1 {name=l88 lab=VDC}
C {lab_pin.sym} 1480 80 0 0 {name=l89 lab=VSS}
T {75 kOhm, 74 ns with C4} 1600 72 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l90 lab=VDC}
C {lab_pin.sym} 1500 230 0 1 {name=l91 lab=VSS}
T {1 pF, 2.5 mV ripple at 1.2 GHz} 1600 192 0 0 0.15 0.15 {}
T {TAP LOAD DUMMY} 2000 -460 0 0 0.3 0.3 {}
T {The dummy sampler takes the hold capacitor's place on TAP while SCLK is high, so the tap's load
stays the same through the reference cycle. Without it the ring ran 5 ps a period faster while tracking.} 2000 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -360 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -360 0 0 {name=l92 lab=SCLK}
C {lab_pin.sym} 2020 -390 0 1 {name=l93 lab=TAP}
C {lab_pin.sym} 2020 -360 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2020 -330 0 1 {name=l95 lab=DUMMY_HOLD}
T {copy of M13, opposite clock} 2100 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -260 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -260 0 0 {name=l96 lab=SCLKB}
C {lab_pin.sym} 2020 -290 0 1 {name=l97 lab=TAP}
C {lab_pin.sym} 2020 -260 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 2020 -230 0 1 {name=l99 lab=DUMMY_HOLD}
T {copy of M14, opposite clock} 2100 -268 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -140 0 0 {name=C5 model=cap_mim_m3_1 W=2.08 L=2.08 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -170 0 1 {name=l100 lab=DUMMY_HOLD}
C {lab_pin.sym} 2000 -110 0 1 {name=l101 lab=VSS}
T {equal to the hold capacitor, 10 fF} 2100 -148 0 0 0.15 0.15 {}
