v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER CORE} -200 -560 0 0 0.4 0.4 {}
T {PBIAS output diode, W 8 L 1} -160 -350 0 0 0.2 0.2 {}
T {copies M1 into the NBIAS diode} 140 -350 0 0 0.2 0.2 {}
T {sixteen units of M4, K = 16} -160 -170 0 0 0.2 0.2 {}
T {NBIAS output diode, W 4 L 1} 140 -170 0 0 0.2 0.2 {}
T {sets 20 uA, same width as sscp} -140 -30 0 0 0.2 0.2 {}
T {START-UP} 500 -560 0 0 0.4 0.4 {}
T {weak pull-up, about 0.4 uA} 540 -350 0 0 0.2 0.2 {}
T {running core pulls START low} 540 -170 0 0 0.2 0.2 {}
T {pulls PBIAS low, then off} 840 -250 0 0 0.2 0.2 {}
T {ENABLE} 500 -60 0 0 0.4 0.4 {}
T {static enable, minimum size} 540 90 0 0 0.2 0.2 {}
T {static enable, minimum size} 540 190 0 0 0.2 0.2 {}
T {holds PBIAS at VDD when off} 840 90 0 0 0.2 0.2 {}
T {holds NBIAS at VSS when off} 840 190 0 0 0.2 0.2 {}
T {keeps M7 off when disabled} 1090 190 0 0 0.2 0.2 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=EN}
C {opin.sym} -700 -410 0 0 {name=p4 lab=NBIAS}
C {opin.sym} -700 -380 0 0 {name=p5 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=M1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 -400 0 0 {name=l1 lab=PBIAS}
C {lab_pin.sym} -80 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -80 -370 0 1 {name=l3 lab=PBIAS}
C {lab_pin.sym} -80 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M2 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -400 0 0 {name=l5 lab=PBIAS}
C {lab_pin.sym} 220 -430 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=NBIAS}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -220 0 0 {name=M3 W=64 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 -220 0 0 {name=l9 lab=NBIAS}
C {lab_pin.sym} -80 -250 0 1 {name=l10 lab=PBIAS}
C {lab_pin.sym} -80 -190 0 1 {name=l11 lab=NR}
C {lab_pin.sym} -80 -220 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -220 0 0 {name=l13 lab=NBIAS}
C {lab_pin.sym} 220 -250 0 1 {name=l14 lab=NBIAS}
C {lab_pin.sym} 220 -190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -220 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} -80 -80 0 0 {name=R1 L=31.21 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -80 -110 0 1 {name=l17 lab=NR}
C {lab_pin.sym} -80 -50 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -100 -80 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -400 0 0 {name=l20 lab=ENB}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l22 lab=START}
C {lab_pin.sym} 620 -400 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=M6 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -220 0 0 {name=l24 lab=NBIAS}
C {lab_pin.sym} 620 -250 0 1 {name=l25 lab=START}
C {lab_pin.sym} 620 -190 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 620 -220 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -300 0 0 {name=l28 lab=START}
C {lab_pin.sym} 920 -330 0 1 {name=l29 lab=PBIAS}
C {lab_pin.sym} 920 -270 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 920 -300 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 40 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 40 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 620 10 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 70 0 1 {name=l34 lab=ENB}
C {lab_pin.sym} 620 40 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 140 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 620 110 0 1 {name=l37 lab=ENB}
C {lab_pin.sym} 620 170 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 620 140 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 40 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 40 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 920 10 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 920 70 0 1 {name=l42 lab=PBIAS}
C {lab_pin.sym} 920 40 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 140 0 0 {name=l44 lab=ENB}
C {lab_pin.sym} 920 110 0 1 {name=l45 lab=NBIAS}
C {lab_pin.sym} 920 170 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 920 140 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 140 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1130 140 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 1170 110 0 1 {name=l49 lab=START}
C {lab_pin.sym} 1170 170 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1170 140 0 1 {name=l51 lab=VSS}
