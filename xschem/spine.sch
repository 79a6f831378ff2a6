v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -310 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=FAR}
C {opin.sym} -400 -250 0 0 {name=p6 lab=OUTB}
T {TAPERED DRIVER, FOUR STAGES, ABOUT 4X TAPER} -20 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=M1 W=1.9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -380 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -410 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -380 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=DRIVE1}
T {small input load for the dcc} 180 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -220 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -250 0 1 {name=l6 lab=DRIVE1}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -190 0 1 {name=l8 lab=VSS}
T {pull-down of the same stage} 180 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=M3 W=7.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -380 0 0 {name=l9 lab=DRIVE1}
C {lab_pin.sym} 620 -410 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -380 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -350 0 1 {name=l12 lab=DRIVE2}
T {taper of about 4} 780 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=M4 W=3.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -220 0 0 {name=l13 lab=DRIVE1}
C {lab_pin.sym} 620 -250 0 1 {name=l14 lab=DRIVE2}
C {lab_pin.sym} 620 -220 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -190 0 1 {name=l16 lab=VSS}
T {pull-down of the same stage} 780 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=M5 W=28 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -380 0 0 {name=l17 lab=DRIVE2}
C {lab_pin.sym} 1220 -410 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1220 -380 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 -350 0 1 {name=l20 lab=DRIVE3}
T {taper of about 4} 1380 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -220 0 0 {name=M6 W=12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -220 0 0 {name=l21 lab=DRIVE2}
C {lab_pin.sym} 1220 -250 0 1 {name=l22 lab=DRIVE3}
C {lab_pin.sym} 1220 -220 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 -190 0 1 {name=l24 lab=VSS}
T {pull-down of the same stage} 1380 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -380 0 0 {name=M7 W=120 L=0.15 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -380 0 0 {name=l25 lab=DRIVE3}
C {lab_pin.sym} 1820 -410 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1820 -380 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1820 -350 0 1 {name=l28 lab=OUT}
T {drives 1 pF and 200 Ohm wire} 1980 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -220 0 0 {name=M8 W=48 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -220 0 0 {name=l29 lab=DRIVE3}
C {lab_pin.sym} 1820 -250 0 1 {name=l30 lab=OUT}
C {lab_pin.sym} 1820 -220 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1820 -190 0 1 {name=l32 lab=VSS}
T {P/N ratio trimmed for equal far-end delays} 1980 -230 0 0 0.2 0.2 {}
T {FAR-END RECEIVER} -20 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M9 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 40 0 0 {name=l33 lab=FAR}
C {lab_pin.sym} 20 10 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 40 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l36 lab=OUTB}
T {wide for matching, short: a long pfet cannot reach VDD/2} 180 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M10 W=4.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 200 0 0 {name=l37 lab=FAR}
C {lab_pin.sym} 20 170 0 1 {name=l38 lab=OUTB}
C {lab_pin.sym} 20 200 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l40 lab=VSS}
T {long for matching, W centres far duty at ss and ff} 180 190 0 0 0.2 0.2 {}
