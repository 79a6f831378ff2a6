v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -700 -340 0 0 {name=p11 lab=BYPASS}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=VCTRL}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=BAND3}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=BAND2}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=BAND1}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=BAND0}
C {opin.sym} -600 -160 0 0 {name=p9 lab=CK}
C {opin.sym} -600 -130 0 0 {name=p10 lab=TAP}
T {PORTS} -620 -460 0 0 0.2 0.2 {}
T {V-TO-I AND STARVING BIAS} -340 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -400 0 0 {name=MPD W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 -400 0 0 {name=l1 lab=PB}
C {lab_pin.sym} -280 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -280 -370 0 1 {name=l3 lab=PB}
C {lab_pin.sym} -280 -400 0 1 {name=l4 lab=VDD}
T {diode sums floor and tuning} -240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -280 0 0 {name=MFL W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 -280 0 0 {name=l5 lab=NBIAS}
C {lab_pin.sym} -280 -310 0 1 {name=l6 lab=PB}
C {lab_pin.sym} -280 -250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -280 0 1 {name=l8 lab=VSS}
T {floor of 25 uA keeps ring alive} -240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -50 -280 0 0 {name=MV W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -70 -280 0 0 {name=l9 lab=VCTRL}
C {lab_pin.sym} -30 -310 0 1 {name=l10 lab=PB}
C {lab_pin.sym} -30 -250 0 1 {name=l11 lab=VR}
C {lab_pin.sym} -30 -280 0 1 {name=l12 lab=VSS}
T {low Vt, wide, tunes from 0.5 V} 10 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=MV2 W=1 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -280 0 0 {name=l13 lab=VCTRL}
C {lab_pin.sym} 220 -310 0 1 {name=l14 lab=PB}
C {lab_pin.sym} 220 -250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -280 0 1 {name=l16 lab=VSS}
T {square law offsets ring compression} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -30 -160 0 0 {name=RV W=1 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -30 -190 0 1 {name=l17 lab=VR}
C {lab_pin.sym} -30 -130 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -50 -160 0 0 {name=l19 lab=VSS}
T {degeneration sets linear Kvco} -10 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=MPN W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 -100 0 0 {name=l20 lab=PB}
C {lab_pin.sym} -280 -130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -280 -70 0 1 {name=l22 lab=NB}
C {lab_pin.sym} -280 -100 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 20 0 0 {name=MND W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 20 0 0 {name=l24 lab=NB}
C {lab_pin.sym} -280 -10 0 1 {name=l25 lab=NB}
C {lab_pin.sym} -280 50 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -280 20 0 1 {name=l27 lab=VSS}
T {copy of the sum for nfet starving} -240 -40 0 0 0.2 0.2 {}
T {RING STAGE 1} 510 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -400 0 0 {name=MPS1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 530 -400 0 0 {name=l28 lab=PB}
C {lab_pin.sym} 570 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 570 -370 0 1 {name=l30 lab=PS1}
C {lab_pin.sym} 570 -400 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 550 -280 0 0 {name=MP1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 530 -280 0 0 {name=l32 lab=R3}
C {lab_pin.sym} 570 -310 0 1 {name=l33 lab=PS1}
C {lab_pin.sym} 570 -250 0 1 {name=l34 lab=R1}
C {lab_pin.sym} 570 -280 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 -160 0 0 {name=MN1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 530 -160 0 0 {name=l36 lab=R3}
C {lab_pin.sym} 570 -190 0 1 {name=l37 lab=R1}
C {lab_pin.sym} 570 -130 0 1 {name=l38 lab=NS1}
C {lab_pin.sym} 570 -160 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 -40 0 0 {name=MNS1 W=9 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 530 -40 0 0 {name=l40 lab=NB}
C {lab_pin.sym} 570 -70 0 1 {name=l41 lab=NS1}
C {lab_pin.sym} 570 -10 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 570 -40 0 1 {name=l43 lab=VSS}
T {long starving devices for flicker} 610 -440 0 0 0.2 0.2 {}
T {minimum length, band 0 needs speed} 610 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 120 0 0 {name=C10 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 90 0 1 {name=l44 lab=R1S0}
C {lab_pin.sym} 550 150 0 1 {name=l45 lab=R1}
C {sky130_fd_pr/nfet_01v8.sym} 650 200 0 0 {name=MS10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 630 200 0 0 {name=l46 lab=BAND0}
C {lab_pin.sym} 670 170 0 1 {name=l47 lab=R1S0}
C {lab_pin.sym} 670 230 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 670 200 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 320 0 0 {name=C11 model=cap_mim_m3_1 W=1.3 L=1.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 550 290 0 1 {name=l50 lab=R1S1}
C {lab_pin.sym} 550 350 0 1 {name=l51 lab=R1}
C {sky130_fd_pr/nfet_01v8.sym} 650 400 0 0 {name=MS11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 630 400 0 0 {name=l52 lab=BAND1}
C {lab_pin.sym} 670 370 0 1 {name=l53 lab=R1S1}
C {lab_pin.sym} 670 430 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 670 400 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 520 0 0 {name=C12 model=cap_mim_m3_1 W=1.3 L=1.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 550 490 0 1 {name=l56 lab=R1S2}
C {lab_pin.sym} 550 550 0 1 {name=l57 lab=R1}
C {sky130_fd_pr/nfet_01v8.sym} 650 600 0 0 {name=MS12 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 630 600 0 0 {name=l58 lab=BAND2}
C {lab_pin.sym} 670 570 0 1 {name=l59 lab=R1S2}
C {lab_pin.sym} 670 630 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 670 600 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 720 0 0 {name=C13 model=cap_mim_m3_1 W=1.3 L=1.3 MF=8 spiceprefix=X}
C {lab_pin.sym} 550 690 0 1 {name=l62 lab=R1S3}
C {lab_pin.sym} 550 750 0 1 {name=l63 lab=R1}
C {sky130_fd_pr/nfet_01v8.sym} 650 800 0 0 {name=MS13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 630 800 0 0 {name=l64 lab=BAND3}
C {lab_pin.sym} 670 770 0 1 {name=l65 lab=R1S3}
C {lab_pin.sym} 670 830 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 670 800 0 1 {name=l67 lab=VSS}
T {BANK ON R1} 510 50 0 0 0.2 0.2 {}
T {binary MIM units, small switches} 610 70 0 0 0.2 0.2 {}
C {capa.sym} 750 -160 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 750 -190 0 0 {name=l68 lab=R1}
C {lab_pin.sym} 750 -130 0 0 {name=l69 lab=VSS}
T {wire load} 770 -170 0 0 0.2 0.2 {}
T {RING STAGE 2} 810 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -400 0 0 {name=MPS2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 830 -400 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 870 -430 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 870 -370 0 1 {name=l72 lab=PS2}
C {lab_pin.sym} 870 -400 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 -280 0 0 {name=MP2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 830 -280 0 0 {name=l74 lab=R1}
C {lab_pin.sym} 870 -310 0 1 {name=l75 lab=PS2}
C {lab_pin.sym} 870 -250 0 1 {name=l76 lab=R2}
C {lab_pin.sym} 870 -280 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 -160 0 0 {name=MN2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 830 -160 0 0 {name=l78 lab=R1}
C {lab_pin.sym} 870 -190 0 1 {name=l79 lab=R2}
C {lab_pin.sym} 870 -130 0 1 {name=l80 lab=NS2}
C {lab_pin.sym} 870 -160 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -40 0 0 {name=MNS2 W=9 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 830 -40 0 0 {name=l82 lab=NB}
C {lab_pin.sym} 870 -70 0 1 {name=l83 lab=NS2}
C {lab_pin.sym} 870 -10 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 870 -40 0 1 {name=l85 lab=VSS}
T {long starving devices for flicker} 910 -440 0 0 0.2 0.2 {}
T {minimum length, band 0 needs speed} 910 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 120 0 0 {name=C20 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 90 0 1 {name=l86 lab=R2S0}
C {lab_pin.sym} 850 150 0 1 {name=l87 lab=R2}
C {sky130_fd_pr/nfet_01v8.sym} 950 200 0 0 {name=MS20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 930 200 0 0 {name=l88 lab=BAND0}
C {lab_pin.sym} 970 170 0 1 {name=l89 lab=R2S0}
C {lab_pin.sym} 970 230 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 970 200 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 320 0 0 {name=C21 model=cap_mim_m3_1 W=1.3 L=1.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 850 290 0 1 {name=l92 lab=R2S1}
C {lab_pin.sym} 850 350 0 1 {name=l93 lab=R2}
C {sky130_fd_pr/nfet_01v8.sym} 950 400 0 0 {name=MS21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 930 400 0 0 {name=l94 lab=BAND1}
C {lab_pin.sym} 970 370 0 1 {name=l95 lab=R2S1}
C {lab_pin.sym} 970 430 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 970 400 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 520 0 0 {name=C22 model=cap_mim_m3_1 W=1.3 L=1.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 850 490 0 1 {name=l98 lab=R2S2}
C {lab_pin.sym} 850 550 0 1 {name=l99 lab=R2}
C {sky130_fd_pr/nfet_01v8.sym} 950 600 0 0 {name=MS22 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 930 600 0 0 {name=l100 lab=BAND2}
C {lab_pin.sym} 970 570 0 1 {name=l101 lab=R2S2}
C {lab_pin.sym} 970 630 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 970 600 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 720 0 0 {name=C23 model=cap_mim_m3_1 W=1.3 L=1.3 MF=8 spiceprefix=X}
C {lab_pin.sym} 850 690 0 1 {name=l104 lab=R2S3}
C {lab_pin.sym} 850 750 0 1 {name=l105 lab=R2}
C {sky130_fd_pr/nfet_01v8.sym} 950 800 0 0 {name=MS23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 930 800 0 0 {name=l106 lab=BAND3}
C {lab_pin.sym} 970 770 0 1 {name=l107 lab=R2S3}
C {lab_pin.sym} 970 830 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 970 800 0 1 {name=l109 lab=VSS}
T {BANK ON R2} 810 50 0 0 0.2 0.2 {}
T {binary MIM units, small switches} 910 70 0 0 0.2 0.2 {}
C {capa.sym} 1050 -160 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1050 -190 0 0 {name=l110 lab=R2}
C {lab_pin.sym} 1050 -130 0 0 {name=l111 lab=VSS}
T {wire load} 1070 -170 0 0 0.2 0.2 {}
T {RING STAGE 3} 1110 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -400 0 0 {name=MPS3 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1130 -400 0 0 {name=l112 lab=PB}
C {lab_pin.sym} 1170 -430 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1170 -370 0 1 {name=l114 lab=PS3}
C {lab_pin.sym} 1170 -400 0 1 {name=l115 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -280 0 0 {name=MP3 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1130 -280 0 0 {name=l116 lab=R2}
C {lab_pin.sym} 1170 -310 0 1 {name=l117 lab=PS3}
C {lab_pin.sym} 1170 -250 0 1 {name=l118 lab=R3}
C {lab_pin.sym} 1170 -280 0 1 {name=l119 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -160 0 0 {name=MN3 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1130 -160 0 0 {name=l120 lab=R2}
C {lab_pin.sym} 1170 -190 0 1 {name=l121 lab=R3}
C {lab_pin.sym} 1170 -130 0 1 {name=l122 lab=NS3}
C {lab_pin.sym} 1170 -160 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -40 0 0 {name=MNS3 W=9 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1130 -40 0 0 {name=l124 lab=NB}
C {lab_pin.sym} 1170 -70 0 1 {name=l125 lab=NS3}
C {lab_pin.sym} 1170 -10 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1170 -40 0 1 {name=l127 lab=VSS}
T {long starving devices for flicker} 1210 -440 0 0 0.2 0.2 {}
T {minimum length, band 0 needs speed} 1210 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 120 0 0 {name=C30 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 90 0 1 {name=l128 lab=R3S0}
C {lab_pin.sym} 1150 150 0 1 {name=l129 lab=R3}
C {sky130_fd_pr/nfet_01v8.sym} 1250 200 0 0 {name=MS30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 200 0 0 {name=l130 lab=BAND0}
C {lab_pin.sym} 1270 170 0 1 {name=l131 lab=R3S0}
C {lab_pin.sym} 1270 230 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1270 200 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 320 0 0 {name=C31 model=cap_mim_m3_1 W=1.3 L=1.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 1150 290 0 1 {name=l134 lab=R3S1}
C {lab_pin.sym} 1150 350 0 1 {name=l135 lab=R3}
C {sky130_fd_pr/nfet_01v8.sym} 1250 400 0 0 {name=MS31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 400 0 0 {name=l136 lab=BAND1}
C {lab_pin.sym} 1270 370 0 1 {name=l137 lab=R3S1}
C {lab_pin.sym} 1270 430 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1270 400 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 520 0 0 {name=C32 model=cap_mim_m3_1 W=1.3 L=1.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 1150 490 0 1 {name=l140 lab=R3S2}
C {lab_pin.sym} 1150 550 0 1 {name=l141 lab=R3}
C {sky130_fd_pr/nfet_01v8.sym} 1250 600 0 0 {name=MS32 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 600 0 0 {name=l142 lab=BAND2}
C {lab_pin.sym} 1270 570 0 1 {name=l143 lab=R3S2}
C {lab_pin.sym} 1270 630 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 1270 600 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 720 0 0 {name=C33 model=cap_mim_m3_1 W=1.3 L=1.3 MF=8 spiceprefix=X}
C {lab_pin.sym} 1150 690 0 1 {name=l146 lab=R3S3}
C {lab_pin.sym} 1150 750 0 1 {name=l147 lab=R3}
C {sky130_fd_pr/nfet_01v8.sym} 1250 800 0 0 {name=MS33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 800 0 0 {name=l148 lab=BAND3}
C {lab_pin.sym} 1270 770 0 1 {name=l149 lab=R3S3}
C {lab_pin.sym} 1270 830 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 1270 800 0 1 {name=l151 lab=VSS}
T {BANK ON R3} 1110 50 0 0 0.2 0.2 {}
T {binary MIM units, small switches} 1210 70 0 0 0.2 0.2 {}
C {capa.sym} 1350 -160 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 -190 0 0 {name=l152 lab=R3}
C {lab_pin.sym} 1350 -130 0 0 {name=l153 lab=VSS}
T {wire load} 1370 -170 0 0 0.2 0.2 {}
T {TAP, STARVED COPY OF STAGE 1} 1410 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -400 0 0 {name=MPST W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1430 -400 0 0 {name=l154 lab=PB}
C {lab_pin.sym} 1470 -430 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1470 -370 0 1 {name=l156 lab=PST}
C {lab_pin.sym} 1470 -400 0 1 {name=l157 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -280 0 0 {name=MPT W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1430 -280 0 0 {name=l158 lab=R3}
C {lab_pin.sym} 1470 -310 0 1 {name=l159 lab=PST}
C {lab_pin.sym} 1470 -250 0 1 {name=l160 lab=TAP}
C {lab_pin.sym} 1470 -280 0 1 {name=l161 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -160 0 0 {name=MNT W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1430 -160 0 0 {name=l162 lab=R3}
C {lab_pin.sym} 1470 -190 0 1 {name=l163 lab=TAP}
C {lab_pin.sym} 1470 -130 0 1 {name=l164 lab=NST}
C {lab_pin.sym} 1470 -160 0 1 {name=l165 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -40 0 0 {name=MNST W=9 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1430 -40 0 0 {name=l166 lab=NB}
C {lab_pin.sym} 1470 -70 0 1 {name=l167 lab=NST}
C {lab_pin.sym} 1470 -10 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 1470 -40 0 1 {name=l169 lab=VSS}
T {long starving devices for flicker} 1510 -440 0 0 0.2 0.2 {}
T {minimum length, band 0 needs speed} 1510 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 120 0 0 {name=CT0 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 90 0 1 {name=l170 lab=TAPS0}
C {lab_pin.sym} 1450 150 0 1 {name=l171 lab=TAP}
C {sky130_fd_pr/nfet_01v8.sym} 1550 200 0 0 {name=MST0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1530 200 0 0 {name=l172 lab=BAND0}
C {lab_pin.sym} 1570 170 0 1 {name=l173 lab=TAPS0}
C {lab_pin.sym} 1570 230 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 1570 200 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 320 0 0 {name=CT1 model=cap_mim_m3_1 W=1.3 L=1.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 1450 290 0 1 {name=l176 lab=TAPS1}
C {lab_pin.sym} 1450 350 0 1 {name=l177 lab=TAP}
C {sky130_fd_pr/nfet_01v8.sym} 1550 400 0 0 {name=MST1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1530 400 0 0 {name=l178 lab=BAND1}
C {lab_pin.sym} 1570 370 0 1 {name=l179 lab=TAPS1}
C {lab_pin.sym} 1570 430 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 1570 400 0 1 {name=l181 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 520 0 0 {name=CT2 model=cap_mim_m3_1 W=1.3 L=1.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 1450 490 0 1 {name=l182 lab=TAPS2}
C {lab_pin.sym} 1450 550 0 1 {name=l183 lab=TAP}
C {sky130_fd_pr/nfet_01v8.sym} 1550 600 0 0 {name=MST2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1530 600 0 0 {name=l184 lab=BAND2}
C {lab_pin.sym} 1570 570 0 1 {name=l185 lab=TAPS2}
C {lab_pin.sym} 1570 630 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 1570 600 0 1 {name=l187 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 720 0 0 {name=CT3 model=cap_mim_m3_1 W=1.3 L=1.3 MF=8 spiceprefix=X}
C {lab_pin.sym} 1450 690 0 1 {name=l188 lab=TAPS3}
C {lab_pin.sym} 1450 750 0 1 {name=l189 lab=TAP}
C {sky130_fd_pr/nfet_01v8.sym} 1550 800 0 0 {name=MST3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1530 800 0 0 {name=l190 lab=BAND3}
C {lab_pin.sym} 1570 770 0 1 {name=l191 lab=TAPS3}
C {lab_pin.sym} 1570 830 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 1570 800 0 1 {name=l193 lab=VSS}
T {BANK ON TAP} 1410 50 0 0 0.2 0.2 {}
T {binary MIM units, small switches} 1510 70 0 0 0.2 0.2 {}
C {capa.sym} 1650 -160 0 0 {name=CWT m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1650 -190 0 0 {name=l194 lab=TAP}
C {lab_pin.sym} 1650 -130 0 0 {name=l195 lab=VSS}
T {wire load} 1670 -170 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 1810 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -400 0 0 {name=MB1P W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1830 -400 0 0 {name=l196 lab=R1}
C {lab_pin.sym} 1870 -430 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1870 -370 0 1 {name=l198 lab=CKB}
C {lab_pin.sym} 1870 -400 0 1 {name=l199 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -280 0 0 {name=MB1N W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1830 -280 0 0 {name=l200 lab=R1}
C {lab_pin.sym} 1870 -310 0 1 {name=l201 lab=CKB}
C {lab_pin.sym} 1870 -250 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 1870 -280 0 1 {name=l203 lab=VSS}
T {ring inverter size balances R1} 1910 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MB2P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -400 0 0 {name=l204 lab=CKB}
C {lab_pin.sym} 2120 -430 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2120 -370 0 1 {name=l206 lab=CK}
C {lab_pin.sym} 2120 -400 0 1 {name=l207 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -280 0 0 {name=MB2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -280 0 0 {name=l208 lab=CKB}
C {lab_pin.sym} 2120 -310 0 1 {name=l209 lab=CK}
C {lab_pin.sym} 2120 -250 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 2120 -280 0 1 {name=l211 lab=VSS}
T {drives divider and duty corrector} 2160 -440 0 0 0.2 0.2 {}
T {DUMMY LOAD ON R2} 1810 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -100 0 0 {name=MDP W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1830 -100 0 0 {name=l212 lab=R2}
C {lab_pin.sym} 1870 -130 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1870 -70 0 1 {name=l214 lab=DUMMY}
C {lab_pin.sym} 1870 -100 0 1 {name=l215 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 20 0 0 {name=MDN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1830 20 0 0 {name=l216 lab=R2}
C {lab_pin.sym} 1870 -10 0 1 {name=l217 lab=DUMMY}
C {lab_pin.sym} 1870 50 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1870 20 0 1 {name=l219 lab=VSS}
T {matches buffer input on R1} 1910 -140 0 0 0.2 0.2 {}
T {PLATE DC PATHS} 2360 50 0 0 0.2 0.2 {}
T {0.25 MOhm from each switched plate to MID} 2360 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 180 0 0 {name=RP10 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 150 0 1 {name=lp0a lab=R1S0}
C {lab_pin.sym} 2400 210 0 1 {name=lp0b lab=MID}
C {lab_pin.sym} 2380 180 0 0 {name=lp0c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 300 0 0 {name=RP11 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 1 {name=lp1a lab=R1S1}
C {lab_pin.sym} 2400 330 0 1 {name=lp1b lab=MID}
C {lab_pin.sym} 2380 300 0 0 {name=lp1c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 420 0 0 {name=RP12 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 390 0 1 {name=lp2a lab=R1S2}
C {lab_pin.sym} 2400 450 0 1 {name=lp2b lab=MID}
C {lab_pin.sym} 2380 420 0 0 {name=lp2c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 540 0 0 {name=RP13 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 510 0 1 {name=lp3a lab=R1S3}
C {lab_pin.sym} 2400 570 0 1 {name=lp3b lab=MID}
C {lab_pin.sym} 2380 540 0 0 {name=lp3c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2550 180 0 0 {name=RP20 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2550 150 0 1 {name=lp4a lab=R2S0}
C {lab_pin.sym} 2550 210 0 1 {name=lp4b lab=MID}
C {lab_pin.sym} 2530 180 0 0 {name=lp4c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2550 300 0 0 {name=RP21 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2550 270 0 1 {name=lp5a lab=R2S1}
C {lab_pin.sym} 2550 330 0 1 {name=lp5b lab=MID}
C {lab_pin.sym} 2530 300 0 0 {name=lp5c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2550 420 0 0 {name=RP22 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2550 390 0 1 {name=lp6a lab=R2S2}
C {lab_pin.sym} 2550 450 0 1 {name=lp6b lab=MID}
C {lab_pin.sym} 2530 420 0 0 {name=lp6c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2550 540 0 0 {name=RP23 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2550 510 0 1 {name=lp7a lab=R2S3}
C {lab_pin.sym} 2550 570 0 1 {name=lp7b lab=MID}
C {lab_pin.sym} 2530 540 0 0 {name=lp7c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2700 180 0 0 {name=RP30 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 150 0 1 {name=lp8a lab=R3S0}
C {lab_pin.sym} 2700 210 0 1 {name=lp8b lab=MID}
C {lab_pin.sym} 2680 180 0 0 {name=lp8c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2700 300 0 0 {name=RP31 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 270 0 1 {name=lp9a lab=R3S1}
C {lab_pin.sym} 2700 330 0 1 {name=lp9b lab=MID}
C {lab_pin.sym} 2680 300 0 0 {name=lp9c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2700 420 0 0 {name=RP32 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 390 0 1 {name=lp10a lab=R3S2}
C {lab_pin.sym} 2700 450 0 1 {name=lp10b lab=MID}
C {lab_pin.sym} 2680 420 0 0 {name=lp10c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2700 540 0 0 {name=RP33 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 510 0 1 {name=lp11a lab=R3S3}
C {lab_pin.sym} 2700 570 0 1 {name=lp11b lab=MID}
C {lab_pin.sym} 2680 540 0 0 {name=lp11c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2850 180 0 0 {name=RPT0 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2850 150 0 1 {name=lp12a lab=TAPS0}
C {lab_pin.sym} 2850 210 0 1 {name=lp12b lab=MID}
C {lab_pin.sym} 2830 180 0 0 {name=lp12c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2850 300 0 0 {name=RPT1 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2850 270 0 1 {name=lp13a lab=TAPS1}
C {lab_pin.sym} 2850 330 0 1 {name=lp13b lab=MID}
C {lab_pin.sym} 2830 300 0 0 {name=lp13c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2850 420 0 0 {name=RPT2 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2850 390 0 1 {name=lp14a lab=TAPS2}
C {lab_pin.sym} 2850 450 0 1 {name=lp14b lab=MID}
C {lab_pin.sym} 2830 420 0 0 {name=lp14c lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2850 540 0 0 {name=RPT3 W=0.35 L=34 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2850 510 0 1 {name=lp15a lab=TAPS3}
C {lab_pin.sym} 2850 570 0 1 {name=lp15b lab=MID}
C {lab_pin.sym} 2830 540 0 0 {name=lp15c lab=VSS}
T {xhigh_po at minimum width, little parasitic on the plate} 2400 600 0 0 0.2 0.2 {}
T {7 ns on 8 units, lossless at the ring's frequency} 2400 620 0 0 0.2 0.2 {}
T {MID-SUPPLY} 3010 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3050 160 0 0 {name=RM1 W=1 L=30.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3050 130 0 1 {name=lp16a lab=VDD}
C {lab_pin.sym} 3050 190 0 1 {name=lp16b lab=MID}
C {lab_pin.sym} 3030 160 0 0 {name=lp16c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3050 280 0 0 {name=RM2 W=1 L=30.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3050 250 0 1 {name=lp17a lab=MID}
C {lab_pin.sym} 3050 310 0 1 {name=lp17b lab=VSS}
C {lab_pin.sym} 3030 280 0 0 {name=lp17c lab=VSS}
T {10 kOhm each, holds MID with 12 plates on} 3090 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3050 440 0 0 {name=CMID model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3050 410 0 1 {name=lp18a lab=MID}
C {lab_pin.sym} 3050 470 0 1 {name=lp18b lab=VSS}
T {bypass for the plates' ripple} 3090 430 0 0 0.2 0.2 {}
