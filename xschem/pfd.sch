v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -620 -760 0 0 0.2 0.2 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=SCLK}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=DIV}
C {ipin.sym} -600 -580 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=BAND3}
C {ipin.sym} -600 -520 0 0 {name=p7 lab=BAND2}
C {ipin.sym} -600 -490 0 0 {name=p8 lab=BAND1}
C {ipin.sym} -600 -460 0 0 {name=p9 lab=BAND0}
C {ipin.sym} -600 -430 0 0 {name=p10 lab=NBIAS}
C {opin.sym} -600 -400 0 0 {name=p11 lab=UP}
C {opin.sym} -600 -370 0 0 {name=p12 lab=DN}
C {opin.sym} -600 -340 0 0 {name=p13 lab=INWIN}
C {opin.sym} -600 -310 0 0 {name=p14 lab=NSTARVE}
T {REFERENCE REPLICA OF THE DIVIDER RETIMING FLIP-FLOP} -300 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 0 {name=MR1P W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -700 0 0 {name=l1 lab=SCLK}
C {lab_pin.sym} -180 -730 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -670 0 1 {name=l3 lab=SB}
C {lab_pin.sym} -180 -700 0 1 {name=l4 lab=VDD}
T {matched stage, as the divider's} -130 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -590 0 0 {name=MR1N W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -590 0 0 {name=l5 lab=SCLK}
C {lab_pin.sym} -180 -620 0 1 {name=l6 lab=SB}
C {lab_pin.sym} -180 -560 0 1 {name=l7 lab=sb_s}
C {lab_pin.sym} -180 -590 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -480 0 0 {name=MR2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -480 0 0 {name=l9 lab=SB}
C {lab_pin.sym} -180 -510 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -180 -450 0 1 {name=l11 lab=SI}
C {lab_pin.sym} -180 -480 0 1 {name=l12 lab=VDD}
T {TAPI inverter copy, pfet 2 / nfet 1} -130 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -370 0 0 {name=MR2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -370 0 0 {name=l13 lab=SB}
C {lab_pin.sym} -180 -400 0 1 {name=l14 lab=SI}
C {lab_pin.sym} -180 -340 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 -370 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -260 0 0 {name=MR4 W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -260 0 0 {name=l17 lab=SI}
C {lab_pin.sym} -180 -290 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -180 -230 0 1 {name=l19 lab=dv_y}
C {lab_pin.sym} -180 -260 0 1 {name=l20 lab=VDD}
T {stage two precharge} -130 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=MRC W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -150 0 0 {name=l21 lab=RST}
C {lab_pin.sym} -180 -180 0 1 {name=l22 lab=dv_y}
C {lab_pin.sym} -180 -120 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -180 -150 0 1 {name=l24 lab=VSS}
T {clears the replica on reset} -130 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -40 0 0 {name=MR6 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -40 0 0 {name=l25 lab=dv_y}
C {lab_pin.sym} -180 -70 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -180 -10 0 1 {name=l27 lab=dv_q}
C {lab_pin.sym} -180 -40 0 1 {name=l28 lab=VDD}
T {stage three as in the divider} -130 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 70 0 0 {name=MR7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 70 0 0 {name=l29 lab=dv_y}
C {lab_pin.sym} -180 40 0 1 {name=l30 lab=dv_q}
C {lab_pin.sym} -180 100 0 1 {name=l31 lab=dv_c}
C {lab_pin.sym} -180 70 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 180 0 0 {name=MR8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 180 0 0 {name=l33 lab=SI}
C {lab_pin.sym} -180 150 0 1 {name=l34 lab=dv_c}
C {lab_pin.sym} -180 210 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -180 180 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 290 0 0 {name=MR9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 290 0 0 {name=l37 lab=dv_q}
C {lab_pin.sym} -180 260 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} -180 320 0 1 {name=l39 lab=REFQ}
C {lab_pin.sym} -180 290 0 1 {name=l40 lab=VDD}
T {output inverter as DIV, pfet 2 / nfet 1} -130 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MR10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 400 0 0 {name=l41 lab=dv_q}
C {lab_pin.sym} -180 370 0 1 {name=l42 lab=REFQ}
C {lab_pin.sym} -180 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -180 400 0 1 {name=l44 lab=VSS}
C {capa.sym} 100 400 0 0 {name=CWR m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 370 0 0 {name=l45 lab=REFQ}
C {lab_pin.sym} 100 430 0 0 {name=l46 lab=VSS}
T {wire load} 130 390 0 0 0.2 0.2 {}
T {REFERENCE SIDE, DIVIDER EDGE CELL, RESET} 500 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MU1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -700 0 0 {name=l47 lab=REFQ}
C {lab_pin.sym} 620 -730 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 620 -670 0 1 {name=l49 lab=UPB}
C {lab_pin.sym} 620 -700 0 1 {name=l50 lab=VDD}
T {same gate load as DIV sees} 670 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -590 0 0 {name=MU2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -590 0 0 {name=l51 lab=REFQ}
C {lab_pin.sym} 620 -620 0 1 {name=l52 lab=UPB}
C {lab_pin.sym} 620 -560 0 1 {name=l53 lab=UPX}
C {lab_pin.sym} 620 -590 0 1 {name=l54 lab=VSS}
T {REFQ edge pulls UPB low} 670 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -480 0 0 {name=MU4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -480 0 0 {name=l55 lab=dv_y}
C {lab_pin.sym} 620 -510 0 1 {name=l56 lab=UPX}
C {lab_pin.sym} 620 -450 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 620 -480 0 1 {name=l58 lab=VSS}
T {cut off when the replica clears} 670 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -370 0 0 {name=MU3 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -370 0 0 {name=l59 lab=dv_y}
C {lab_pin.sym} 620 -400 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 620 -340 0 1 {name=l61 lab=UPB}
C {lab_pin.sym} 620 -370 0 1 {name=l62 lab=VDD}
T {clears UPB as DNA clears DNB} 670 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -260 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -260 0 0 {name=l63 lab=DIV}
C {lab_pin.sym} 620 -290 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 620 -230 0 1 {name=l65 lab=DNA}
C {lab_pin.sym} 620 -260 0 1 {name=l66 lab=VDD}
T {weak re-arm, hvt for low leakage} 670 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MD2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -150 0 0 {name=l67 lab=RST}
C {lab_pin.sym} 620 -180 0 1 {name=l68 lab=DNA}
C {lab_pin.sym} 620 -120 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 620 -150 0 1 {name=l70 lab=VSS}
T {disarms on reset} 670 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MD3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -40 0 0 {name=l71 lab=DNA}
C {lab_pin.sym} 620 -70 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 620 -10 0 1 {name=l73 lab=DNB}
C {lab_pin.sym} 620 -40 0 1 {name=l74 lab=VDD}
T {clears B fast on reset} 670 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 70 0 0 {name=MD4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 70 0 0 {name=l75 lab=DIV}
C {lab_pin.sym} 620 40 0 1 {name=l76 lab=DNB}
C {lab_pin.sym} 620 100 0 1 {name=l77 lab=DNX}
C {lab_pin.sym} 620 70 0 1 {name=l78 lab=VSS}
T {DIV edge pulls B low} 670 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MD5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 180 0 0 {name=l79 lab=DNA}
C {lab_pin.sym} 620 150 0 1 {name=l80 lab=DNX}
C {lab_pin.sym} 620 210 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 620 180 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 290 0 0 {name=MD6 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 290 0 0 {name=l83 lab=DNB}
C {lab_pin.sym} 620 260 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 620 320 0 1 {name=l85 lab=DNI}
C {lab_pin.sym} 620 290 0 1 {name=l86 lab=VDD}
T {inverter for the keeper} 670 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MD7 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 400 0 0 {name=l87 lab=DNB}
C {lab_pin.sym} 620 370 0 1 {name=l88 lab=DNI}
C {lab_pin.sym} 620 430 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 510 0 0 {name=MD9 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 510 0 0 {name=l91 lab=DNI}
C {lab_pin.sym} 620 480 0 1 {name=l92 lab=DNB}
C {lab_pin.sym} 620 540 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 620 510 0 1 {name=l94 lab=VSS}
T {holds B low if DIV falls first} 670 500 0 0 0.2 0.2 {}
T {RESET, AND OF BOTH SIDES} 500 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 680 0 0 {name=MS1 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 680 0 0 {name=l95 lab=UPB}
C {lab_pin.sym} 620 650 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 620 710 0 1 {name=l97 lab=RX}
C {lab_pin.sym} 620 680 0 1 {name=l98 lab=VDD}
T {reset NOR, wide series pfets} 670 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 790 0 0 {name=MS2 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 790 0 0 {name=l99 lab=DNB}
C {lab_pin.sym} 620 760 0 1 {name=l100 lab=RX}
C {lab_pin.sym} 620 820 0 1 {name=l101 lab=RST}
C {lab_pin.sym} 620 790 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MS3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 900 0 0 {name=l103 lab=UPB}
C {lab_pin.sym} 620 870 0 1 {name=l104 lab=RST}
C {lab_pin.sym} 620 930 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1010 0 0 {name=MS4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1010 0 0 {name=l107 lab=DNB}
C {lab_pin.sym} 620 980 0 1 {name=l108 lab=RST}
C {lab_pin.sym} 620 1040 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 620 1010 0 1 {name=l110 lab=VSS}
T {WINDOW SOURCE, HIGH WHILE ONE SIDE IS ACTIVE} 1300 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=MX1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -700 0 0 {name=l111 lab=RST}
C {lab_pin.sym} 1420 -730 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1420 -670 0 1 {name=l113 lab=XP}
C {lab_pin.sym} 1420 -700 0 1 {name=l114 lab=VDD}
T {AOI21, wide for a fast start} 1470 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -590 0 0 {name=MX2 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -590 0 0 {name=l115 lab=UPB}
C {lab_pin.sym} 1420 -620 0 1 {name=l116 lab=XP}
C {lab_pin.sym} 1420 -560 0 1 {name=l117 lab=WIN_SOURCE}
C {lab_pin.sym} 1420 -590 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -480 0 0 {name=MX3 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -480 0 0 {name=l119 lab=DNB}
C {lab_pin.sym} 1420 -510 0 1 {name=l120 lab=XP}
C {lab_pin.sym} 1420 -450 0 1 {name=l121 lab=WIN_SOURCE}
C {lab_pin.sym} 1420 -480 0 1 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -370 0 0 {name=MX4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -370 0 0 {name=l123 lab=UPB}
C {lab_pin.sym} 1420 -400 0 1 {name=l124 lab=WIN_SOURCE}
C {lab_pin.sym} 1420 -340 0 1 {name=l125 lab=XN}
C {lab_pin.sym} 1420 -370 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -260 0 0 {name=MX5 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -260 0 0 {name=l127 lab=DNB}
C {lab_pin.sym} 1420 -290 0 1 {name=l128 lab=XN}
C {lab_pin.sym} 1420 -230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1420 -260 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MX6 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -150 0 0 {name=l131 lab=REFQ}
C {lab_pin.sym} 1420 -180 0 1 {name=l132 lab=WIN_SOURCE}
C {lab_pin.sym} 1420 -120 0 1 {name=l133 lab=XQ}
C {lab_pin.sym} 1420 -150 0 1 {name=l134 lab=VSS}
T {ends the window at the second edge} 1470 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MX7 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -40 0 0 {name=l135 lab=DIV}
C {lab_pin.sym} 1420 -70 0 1 {name=l136 lab=XQ}
C {lab_pin.sym} 1420 -10 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1420 -40 0 1 {name=l138 lab=VSS}
T {V-TO-I AND STARVING BIAS, COPY OF THE VCO} 1300 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 130 0 0 {name=MPD W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 130 0 0 {name=l139 lab=PB}
C {lab_pin.sym} 1420 100 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1420 160 0 1 {name=l141 lab=PB}
C {lab_pin.sym} 1420 130 0 1 {name=l142 lab=VDD}
T {starving diode, as vco} 1470 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=MFL W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 240 0 0 {name=l143 lab=NBIAS}
C {lab_pin.sym} 1420 210 0 1 {name=l144 lab=PB}
C {lab_pin.sym} 1420 270 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1420 240 0 1 {name=l146 lab=VSS}
T {40 uA floor from NBIAS} 1470 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 350 0 0 {name=MV W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 350 0 0 {name=l147 lab=VCTRL}
C {lab_pin.sym} 1420 320 0 1 {name=l148 lab=PB}
C {lab_pin.sym} 1420 380 0 1 {name=l149 lab=VR}
C {lab_pin.sym} 1420 350 0 1 {name=l150 lab=VSS}
T {V-to-I, as vco} 1470 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 350 0 0 {name=RV W=1 L=52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 320 0 1 {name=l151 lab=VR}
C {lab_pin.sym} 1700 380 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 1680 350 0 0 {name=l153 lab=VSS}
T {degeneration, as vco} 1720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 460 0 0 {name=MV2 W=1 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 460 0 0 {name=l154 lab=VCTRL}
C {lab_pin.sym} 1420 430 0 1 {name=l155 lab=PB}
C {lab_pin.sym} 1420 490 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 1420 460 0 1 {name=l157 lab=VSS}
T {square-law part, as vco} 1470 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 570 0 0 {name=MPN W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 570 0 0 {name=l158 lab=PB}
C {lab_pin.sym} 1420 540 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1420 600 0 1 {name=l160 lab=NSTARVE}
C {lab_pin.sym} 1420 570 0 1 {name=l161 lab=VDD}
T {copy of the diode current} 1470 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 680 0 0 {name=MND W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 680 0 0 {name=l162 lab=NSTARVE}
C {lab_pin.sym} 1420 650 0 1 {name=l163 lab=NSTARVE}
C {lab_pin.sym} 1420 710 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 1420 680 0 1 {name=l165 lab=VSS}
T {nfet starving diode, as vco} 1470 670 0 0 0.2 0.2 {}
T {WINDOW STAGE A, COPY OF A RING STAGE} 2100 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -700 0 0 {name=MPA W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 -700 0 0 {name=l166 lab=WIN_SOURCE}
C {lab_pin.sym} 2220 -730 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 2220 -670 0 1 {name=l168 lab=SA}
C {lab_pin.sym} 2220 -700 0 1 {name=l169 lab=VDD}
T {ring inverter, unstarved rise ends the window fast} 2270 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -590 0 0 {name=MNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 -590 0 0 {name=l170 lab=WIN_SOURCE}
C {lab_pin.sym} 2220 -620 0 1 {name=l171 lab=SA}
C {lab_pin.sym} 2220 -560 0 1 {name=l172 lab=NSA}
C {lab_pin.sym} 2220 -590 0 1 {name=l173 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -480 0 0 {name=MNSA W=6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 -480 0 0 {name=l174 lab=NSTARVE}
C {lab_pin.sym} 2220 -510 0 1 {name=l175 lab=NSA}
C {lab_pin.sym} 2220 -450 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 2220 -480 0 1 {name=l177 lab=VSS}
T {starving nfet, as vco} 2270 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -370 0 0 {name=CA0 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -400 0 1 {name=l178 lab=SAS0}
C {lab_pin.sym} 2200 -340 0 1 {name=l179 lab=SA}
T {bank unit, as vco} 2250 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -340 0 0 {name=MSA0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2430 -340 0 0 {name=l180 lab=BAND0}
C {lab_pin.sym} 2470 -370 0 1 {name=l181 lab=SAS0}
C {lab_pin.sym} 2470 -310 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 2470 -340 0 1 {name=l183 lab=VSS}
T {bank switch, as vco} 2520 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -150 0 0 {name=CA1 model=cap_mim_m3_1 W=1.3 L=1.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 2200 -180 0 1 {name=l184 lab=SAS1}
C {lab_pin.sym} 2200 -120 0 1 {name=l185 lab=SA}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -120 0 0 {name=MSA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2430 -120 0 0 {name=l186 lab=BAND1}
C {lab_pin.sym} 2470 -150 0 1 {name=l187 lab=SAS1}
C {lab_pin.sym} 2470 -90 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 2470 -120 0 1 {name=l189 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 70 0 0 {name=CA2 model=cap_mim_m3_1 W=1.3 L=1.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 2200 40 0 1 {name=l190 lab=SAS2}
C {lab_pin.sym} 2200 100 0 1 {name=l191 lab=SA}
C {sky130_fd_pr/nfet_01v8.sym} 2450 100 0 0 {name=MSA2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2430 100 0 0 {name=l192 lab=BAND2}
C {lab_pin.sym} 2470 70 0 1 {name=l193 lab=SAS2}
C {lab_pin.sym} 2470 130 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 2470 100 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 290 0 0 {name=CA3 model=cap_mim_m3_1 W=1.3 L=1.3 MF=8 spiceprefix=X}
C {lab_pin.sym} 2200 260 0 1 {name=l196 lab=SAS3}
C {lab_pin.sym} 2200 320 0 1 {name=l197 lab=SA}
C {sky130_fd_pr/nfet_01v8.sym} 2450 320 0 0 {name=MSA3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2430 320 0 0 {name=l198 lab=BAND3}
C {lab_pin.sym} 2470 290 0 1 {name=l199 lab=SAS3}
C {lab_pin.sym} 2470 350 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 2470 320 0 1 {name=l201 lab=VSS}
C {capa.sym} 2500 -700 0 0 {name=CWA m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 -730 0 0 {name=l202 lab=SA}
C {lab_pin.sym} 2500 -670 0 0 {name=l203 lab=VSS}
T {wire load} 2530 -710 0 0 0.2 0.2 {}
T {WINDOW STAGE B, COPY OF A RING STAGE} 2900 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -700 0 0 {name=MPSB W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -700 0 0 {name=l204 lab=PB}
C {lab_pin.sym} 3020 -730 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 3020 -670 0 1 {name=l206 lab=PSB}
C {lab_pin.sym} 3020 -700 0 1 {name=l207 lab=VDD}
T {starving pfet, as vco} 3070 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -590 0 0 {name=MPB W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -590 0 0 {name=l208 lab=SA}
C {lab_pin.sym} 3020 -620 0 1 {name=l209 lab=PSB}
C {lab_pin.sym} 3020 -560 0 1 {name=l210 lab=WIN_DELAYED}
C {lab_pin.sym} 3020 -590 0 1 {name=l211 lab=VDD}
T {ring inverter, as vco} 3070 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -480 0 0 {name=MNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -480 0 0 {name=l212 lab=SA}
C {lab_pin.sym} 3020 -510 0 1 {name=l213 lab=WIN_DELAYED}
C {lab_pin.sym} 3020 -450 0 1 {name=l214 lab=NSB}
C {lab_pin.sym} 3020 -480 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -370 0 0 {name=MNSB W=6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -370 0 0 {name=l216 lab=NSTARVE}
C {lab_pin.sym} 3020 -400 0 1 {name=l217 lab=NSB}
C {lab_pin.sym} 3020 -340 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 3020 -370 0 1 {name=l219 lab=VSS}
T {starving nfet, as vco} 3070 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -260 0 0 {name=CB0 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -290 0 1 {name=l220 lab=WIN_DELAYEDS0}
C {lab_pin.sym} 3000 -230 0 1 {name=l221 lab=WIN_DELAYED}
T {bank unit, as vco} 3050 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -230 0 0 {name=MSB0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3230 -230 0 0 {name=l222 lab=BAND0}
C {lab_pin.sym} 3270 -260 0 1 {name=l223 lab=WIN_DELAYEDS0}
C {lab_pin.sym} 3270 -200 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 3270 -230 0 1 {name=l225 lab=VSS}
T {bank switch, as vco} 3320 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -40 0 0 {name=CB1 model=cap_mim_m3_1 W=1.3 L=1.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 3000 -70 0 1 {name=l226 lab=WIN_DELAYEDS1}
C {lab_pin.sym} 3000 -10 0 1 {name=l227 lab=WIN_DELAYED}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -10 0 0 {name=MSB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3230 -10 0 0 {name=l228 lab=BAND1}
C {lab_pin.sym} 3270 -40 0 1 {name=l229 lab=WIN_DELAYEDS1}
C {lab_pin.sym} 3270 20 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 3270 -10 0 1 {name=l231 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 180 0 0 {name=CB2 model=cap_mim_m3_1 W=1.3 L=1.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 3000 150 0 1 {name=l232 lab=WIN_DELAYEDS2}
C {lab_pin.sym} 3000 210 0 1 {name=l233 lab=WIN_DELAYED}
C {sky130_fd_pr/nfet_01v8.sym} 3250 210 0 0 {name=MSB2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3230 210 0 0 {name=l234 lab=BAND2}
C {lab_pin.sym} 3270 180 0 1 {name=l235 lab=WIN_DELAYEDS2}
C {lab_pin.sym} 3270 240 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 3270 210 0 1 {name=l237 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 400 0 0 {name=CB3 model=cap_mim_m3_1 W=1.3 L=1.3 MF=8 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 1 {name=l238 lab=WIN_DELAYEDS3}
C {lab_pin.sym} 3000 430 0 1 {name=l239 lab=WIN_DELAYED}
C {sky130_fd_pr/nfet_01v8.sym} 3250 430 0 0 {name=MSB3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3230 430 0 0 {name=l240 lab=BAND3}
C {lab_pin.sym} 3270 400 0 1 {name=l241 lab=WIN_DELAYEDS3}
C {lab_pin.sym} 3270 460 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 3270 430 0 1 {name=l243 lab=VSS}
C {capa.sym} 3300 -700 0 0 {name=CWB m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3300 -730 0 0 {name=l244 lab=WIN_DELAYED}
C {lab_pin.sym} 3300 -670 0 0 {name=l245 lab=VSS}
T {wire load} 3330 -710 0 0 0.2 0.2 {}
T {OUTPUT GATES AND WINDOW SAMPLE} 3700 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -700 0 0 {name=MO1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 -700 0 0 {name=l246 lab=WIN_DELAYED}
C {lab_pin.sym} 3820 -730 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 3820 -670 0 1 {name=l248 lab=ORDB}
C {lab_pin.sym} 3820 -700 0 1 {name=l249 lab=VDD}
T {low threshold, early window edge} 3870 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -590 0 0 {name=MO2 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 -590 0 0 {name=l250 lab=WIN_DELAYED}
C {lab_pin.sym} 3820 -620 0 1 {name=l251 lab=ORDB}
C {lab_pin.sym} 3820 -560 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 3820 -590 0 1 {name=l253 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -480 0 0 {name=MO3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 -480 0 0 {name=l254 lab=UPB}
C {lab_pin.sym} 3820 -510 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 3820 -450 0 1 {name=l256 lab=UX}
C {lab_pin.sym} 3820 -480 0 1 {name=l257 lab=VDD}
T {UP is REFQ after the window} 3870 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -370 0 0 {name=MO4 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 -370 0 0 {name=l258 lab=ORDB}
C {lab_pin.sym} 3820 -400 0 1 {name=l259 lab=UX}
C {lab_pin.sym} 3820 -340 0 1 {name=l260 lab=UP}
C {lab_pin.sym} 3820 -370 0 1 {name=l261 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -260 0 0 {name=MO5 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 -260 0 0 {name=l262 lab=UPB}
C {lab_pin.sym} 3820 -290 0 1 {name=l263 lab=UP}
C {lab_pin.sym} 3820 -230 0 1 {name=l264 lab=VSS}
C {lab_pin.sym} 3820 -260 0 1 {name=l265 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -150 0 0 {name=MO6 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 -150 0 0 {name=l266 lab=ORDB}
C {lab_pin.sym} 3820 -180 0 1 {name=l267 lab=UP}
C {lab_pin.sym} 3820 -120 0 1 {name=l268 lab=VSS}
C {lab_pin.sym} 3820 -150 0 1 {name=l269 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -40 0 0 {name=MO7 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 -40 0 0 {name=l270 lab=DNB}
C {lab_pin.sym} 3820 -70 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 3820 -10 0 1 {name=l272 lab=DX}
C {lab_pin.sym} 3820 -40 0 1 {name=l273 lab=VDD}
T {DN is DIV after the window} 3870 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 70 0 0 {name=MO8 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 70 0 0 {name=l274 lab=ORDB}
C {lab_pin.sym} 3820 40 0 1 {name=l275 lab=DX}
C {lab_pin.sym} 3820 100 0 1 {name=l276 lab=DN}
C {lab_pin.sym} 3820 70 0 1 {name=l277 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 180 0 0 {name=MO9 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 180 0 0 {name=l278 lab=DNB}
C {lab_pin.sym} 3820 150 0 1 {name=l279 lab=DN}
C {lab_pin.sym} 3820 210 0 1 {name=l280 lab=VSS}
C {lab_pin.sym} 3820 180 0 1 {name=l281 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 290 0 0 {name=MO10 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 290 0 0 {name=l282 lab=ORDB}
C {lab_pin.sym} 3820 260 0 1 {name=l283 lab=DN}
C {lab_pin.sym} 3820 320 0 1 {name=l284 lab=VSS}
C {lab_pin.sym} 3820 290 0 1 {name=l285 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3800 400 0 0 {name=MW1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 400 0 0 {name=l286 lab=ORDB}
C {lab_pin.sym} 3820 370 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 3820 430 0 1 {name=l288 lab=WINS}
C {lab_pin.sym} 3820 400 0 1 {name=l289 lab=VDD}
T {marks outside once W has passed} 3870 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 510 0 0 {name=MW2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 510 0 0 {name=l290 lab=RST}
C {lab_pin.sym} 3820 480 0 1 {name=l291 lab=WINS}
C {lab_pin.sym} 3820 540 0 1 {name=l292 lab=WX}
C {lab_pin.sym} 3820 510 0 1 {name=l293 lab=VSS}
T {marks inside at reset if W not passed} 3870 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 620 0 0 {name=MW3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 620 0 0 {name=l294 lab=ORDB}
C {lab_pin.sym} 3820 590 0 1 {name=l295 lab=WX}
C {lab_pin.sym} 3820 650 0 1 {name=l296 lab=VSS}
C {lab_pin.sym} 3820 620 0 1 {name=l297 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 730 0 0 {name=MW4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 730 0 0 {name=l298 lab=WINS}
C {lab_pin.sym} 3820 700 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 3820 760 0 1 {name=l300 lab=INWIN}
C {lab_pin.sym} 3820 730 0 1 {name=l301 lab=VDD}
T {drives INWIN to the logic} 3870 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 840 0 0 {name=MW5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 840 0 0 {name=l302 lab=WINS}
C {lab_pin.sym} 3820 810 0 1 {name=l303 lab=INWIN}
C {lab_pin.sym} 3820 870 0 1 {name=l304 lab=VSS}
C {lab_pin.sym} 3820 840 0 1 {name=l305 lab=VSS}
T {MATCHED STAGE STARVING DEVICE, SI LOAD} 3940 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -640 0 0 {name=MRS W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 -640 0 0 {name=l306 lab=NSTARVE}
C {lab_pin.sym} 4020 -670 0 1 {name=l307 lab=sb_s}
C {lab_pin.sym} 4020 -610 0 1 {name=l308 lab=VSS}
C {lab_pin.sym} 4020 -640 0 1 {name=l309 lab=VSS}
T {as the divider's} 4130 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -510 0 0 {name=MRL1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 -510 0 0 {name=l310 lab=SI}
C {lab_pin.sym} 4020 -540 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 4020 -480 0 1 {name=l312 lab=VDD}
C {lab_pin.sym} 4020 -510 0 1 {name=l313 lab=VDD}
T {gate load of the divider's flop clock} 4130 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -380 0 0 {name=MRL2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3980 -380 0 0 {name=l314 lab=SI}
C {lab_pin.sym} 4020 -410 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 4020 -350 0 1 {name=l316 lab=VSS}
C {lab_pin.sym} 4020 -380 0 1 {name=l317 lab=VSS}
T {and TAPF inverter on TAPI} 4130 -390 0 0 0.2 0.2 {}
