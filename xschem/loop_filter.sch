v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOOP FILTER} -200 -660 0 0 0.4 0.4 {}
T {8 kOhm, 1.41 um width as sscp gm resistor} -160 -450 0 0 0.2 0.2 {}
T {24 units of 5 pF make 120 pF} 40 -450 0 0 0.2 0.2 {}
T {one 2 pF unit} 240 -450 0 0 0.2 0.2 {}
T {PRESET LADDER} -200 -360 0 0 0.4 0.4 {}
T {hvt for low leakage when off} -160 -210 0 0 0.2 0.2 {}
T {wide poly for ladder matching} -160 -90 0 0 0.2 0.2 {}
T {same as upper half} -160 70 0 0 0.2 0.2 {}
T {Ron matches M1 so mid stays 0.50} -160 190 0 0 0.2 0.2 {}
T {low Ron, part of shift resistance} 140 -250 0 0 0.2 0.2 {}
T {series pair decodes code 10} 140 -150 0 0 0.2 0.2 {}
T {pulls the tap up to 0.654} 140 -30 0 0 0.2 0.2 {}
T {pulls the tap down to 0.346} 140 90 0 0 0.2 0.2 {}
T {series pair decodes code 01} 140 210 0 0 0.2 0.2 {}
T {low Ron, part of shift resistance} 140 310 0 0 0.2 0.2 {}
T {VCTRL SWITCH} 500 -360 0 0 0.4 0.4 {}
T {1.4 kOhm at mid, ample for C2} 540 -210 0 0 0.2 0.2 {}
T {both gates reverse biased when off} 540 -70 0 0 0.2 0.2 {}
T {CONTROL INVERTERS} 500 20 0 0 0.4 0.4 {}
T {fast edge, M1 and M2 turn off together} 540 150 0 0 0.2 0.2 {}
T {half of M9, balanced edges} 540 250 0 0 0.2 0.2 {}
T {light load on the PRESET driver} 1040 150 0 0 0.2 0.2 {}
T {light load on the PRESET driver} 1040 250 0 0 0.2 0.2 {}
T {strong buffer, edges independent of driver} 1290 150 0 0 0.2 0.2 {}
T {turns M2 off within a stage of M1} 1290 250 0 0 0.2 0.2 {}
T {static select, minimum size} 790 150 0 0 0.2 0.2 {}
T {static select, minimum size} 790 250 0 0 0.2 0.2 {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -900 -540 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -900 -510 0 0 {name=p4 lab=PRESET}
C {ipin.sym} -900 -480 0 0 {name=p5 lab=PSEL1}
C {ipin.sym} -900 -450 0 0 {name=p6 lab=PSEL0}
C {sky130_fd_pr/res_high_po_1p41.sym} -100 -500 0 0 {name=R1 L=33.55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -100 -530 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} -100 -470 0 1 {name=l2 lab=NC1}
C {lab_pin.sym} -120 -500 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -500 0 0 {name=C1 model=cap_mim_m3_1 W=49.85 L=49.85 MF=24 spiceprefix=X}
C {lab_pin.sym} 100 -530 0 1 {name=l4 lab=NC1}
C {lab_pin.sym} 100 -470 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=C2 model=cap_mim_m3_1 W=31.48 L=31.48 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -530 0 1 {name=l6 lab=VCTRL}
C {lab_pin.sym} 300 -470 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -100 -260 0 0 {name=M1 W=110 L=0.15 nf=10 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 -260 0 0 {name=l8 lab=PRESETB}
C {lab_pin.sym} -80 -290 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -80 -230 0 1 {name=l10 lab=XUP}
C {lab_pin.sym} -80 -260 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/res_high_po_5p73.sym} -100 -140 0 0 {name=R2 L=9.3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -100 -170 0 1 {name=l12 lab=XUP}
C {lab_pin.sym} -100 -110 0 1 {name=l13 lab=NC1}
C {lab_pin.sym} -120 -140 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -100 20 0 0 {name=R3 L=9.3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -100 -10 0 1 {name=l15 lab=NC1}
C {lab_pin.sym} -100 50 0 1 {name=l16 lab=XDN}
C {lab_pin.sym} -120 20 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 140 0 0 {name=M2 W=37 L=0.3 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 140 0 0 {name=l18 lab=PRESETI}
C {lab_pin.sym} -80 110 0 1 {name=l19 lab=XDN}
C {lab_pin.sym} -80 170 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} -80 140 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M3 W=120 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -300 0 0 {name=l22 lab=PSEL1B}
C {lab_pin.sym} 220 -330 0 1 {name=l23 lab=XUP}
C {lab_pin.sym} 220 -270 0 1 {name=l24 lab=SU1}
C {lab_pin.sym} 220 -300 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M4 W=120 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -200 0 0 {name=l26 lab=PSEL0}
C {lab_pin.sym} 220 -230 0 1 {name=l27 lab=SU1}
C {lab_pin.sym} 220 -170 0 1 {name=l28 lab=SU2}
C {lab_pin.sym} 220 -200 0 1 {name=l29 lab=VDD}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -80 0 0 {name=R4 L=8.01 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -110 0 1 {name=l30 lab=SU2}
C {lab_pin.sym} 200 -50 0 1 {name=l31 lab=NC1}
C {lab_pin.sym} 180 -80 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 40 0 0 {name=R5 L=8.33 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 10 0 1 {name=l33 lab=NC1}
C {lab_pin.sym} 200 70 0 1 {name=l34 lab=SD2}
C {lab_pin.sym} 180 40 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M5 W=40 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 160 0 0 {name=l36 lab=PSEL0}
C {lab_pin.sym} 220 130 0 1 {name=l37 lab=SD2}
C {lab_pin.sym} 220 190 0 1 {name=l38 lab=SD1}
C {lab_pin.sym} 220 160 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M6 W=40 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 260 0 0 {name=l40 lab=PSEL1B}
C {lab_pin.sym} 220 230 0 1 {name=l41 lab=SD1}
C {lab_pin.sym} 220 290 0 1 {name=l42 lab=XDN}
C {lab_pin.sym} 220 260 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=M7 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -260 0 0 {name=l44 lab=PRESETI}
C {lab_pin.sym} 620 -290 0 1 {name=l45 lab=VCTRL}
C {lab_pin.sym} 620 -230 0 1 {name=l46 lab=NC1}
C {lab_pin.sym} 620 -260 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=M8 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -120 0 0 {name=l48 lab=PRESETB}
C {lab_pin.sym} 620 -150 0 1 {name=l49 lab=NC1}
C {lab_pin.sym} 620 -90 0 1 {name=l50 lab=VCTRL}
C {lab_pin.sym} 620 -120 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M9 W=30 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 100 0 0 {name=l52 lab=PRESETI}
C {lab_pin.sym} 620 70 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 620 130 0 1 {name=l54 lab=PRESETB}
C {lab_pin.sym} 620 100 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M10 W=15 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 200 0 0 {name=l56 lab=PRESETI}
C {lab_pin.sym} 620 170 0 1 {name=l57 lab=PRESETB}
C {lab_pin.sym} 620 230 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 100 0 0 {name=l60 lab=PRESET}
C {lab_pin.sym} 1120 70 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1120 130 0 1 {name=l62 lab=PRESETN}
C {lab_pin.sym} 1120 100 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 200 0 0 {name=l64 lab=PRESET}
C {lab_pin.sym} 1120 170 0 1 {name=l65 lab=PRESETN}
C {lab_pin.sym} 1120 230 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1120 200 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 100 0 0 {name=M15 W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1330 100 0 0 {name=l68 lab=PRESETN}
C {lab_pin.sym} 1370 70 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1370 130 0 1 {name=l70 lab=PRESETI}
C {lab_pin.sym} 1370 100 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 200 0 0 {name=M16 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1330 200 0 0 {name=l72 lab=PRESETN}
C {lab_pin.sym} 1370 170 0 1 {name=l73 lab=PRESETI}
C {lab_pin.sym} 1370 230 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1370 200 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 850 100 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 830 100 0 0 {name=l76 lab=PSEL1}
C {lab_pin.sym} 870 70 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 870 130 0 1 {name=l78 lab=PSEL1B}
C {lab_pin.sym} 870 100 0 1 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 200 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 830 200 0 0 {name=l80 lab=PSEL1}
C {lab_pin.sym} 870 170 0 1 {name=l81 lab=PSEL1B}
C {lab_pin.sym} 870 230 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 870 200 0 1 {name=l83 lab=VSS}
