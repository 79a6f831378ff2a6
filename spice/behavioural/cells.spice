* Behavioural stand-ins with the leaf cells' ports. They closed the first loop before the transistor cells
* existed, and are kept for checking the loop bench alone. The product never uses them.

.subckt bias VDD VSS EN NBIAS PBIAS
ibias VDD NBIAS 20u
xn NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
ipbias PBIAS VSS 20u
xp PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1
.ends bias

* Quadrature oscillator whose rate follows VCTRL, with a soft amplitude limit.
.subckt vco VDD VSS NBIAS BYPASS VCTRL BAND3 BAND2 BAND1 BAND0 CK TAP
.param fcentre=1.18e9 kvco=450e6
bx VSS x i={-6.283185307*(fcentre+kvco*(v(VCTRL,VSS)-0.9))*v(y) + 2e8*(1-v(x)*v(x)-v(y)*v(y))*v(x)}
cx x VSS 1
by VSS y i={6.283185307*(fcentre+kvco*(v(VCTRL,VSS)-0.9))*v(x) + 2e8*(1-v(x)*v(x)-v(y)*v(y))*v(y)}
cy y VSS 1
bck CK VSS v={v(VDD,VSS)/2*(1+tanh(6*v(y)))}
btap TAP VSS v={v(VDD,VSS)/2+0.6*v(y)}
.ends vco

* Pulse of four ring cycles that starts 1 ns after each sampling edge.
.subckt divider VDD VSS CK TAP SCLK N4 N3 N2 N1 N0 M2 M1 M0 RST NSTARVE DIV PULSE
bdelay sd VSS v={v(SCLK,VSS)}
rdelay sd sdd 1k
cdelay sdd VSS 1p
bpulse PULSE VSS v={v(SCLK,VSS) > 0.9 && v(sdd,VSS) > 0.9 && v(sdd,VSS) < 1.7 ? v(VDD,VSS) : 0}
rdiv DIV VSS 1meg
.ends divider

.subckt pfd VDD VSS SCLK DIV VCTRL BAND3 BAND2 BAND1 BAND0 NBIAS UP DN INWIN NSTARVE
rup UP VSS 1meg
rstarve NSTARVE VSS 1meg
rdn DN VSS 1meg
rwin INWIN VDD 1meg
.ends pfd

.subckt helper_cp VDD VSS NBIAS EN UP DN VCTRL
.ends helper_cp

.subckt sspd VDD VSS REF TAP SCLK VS VDC
bclk SCLK VSS v={v(VDD,VSS)/2*(1+tanh(20*(v(REF,VSS)-v(VDD,VSS)/2)))}
ssample TAP VS VSS SCLK switch
chold VS VSS 20f
raverage TAP VDC 100k
caverage VDC VSS 1p
.model switch sw vt=-0.9 vh=0.01 ron=500 roff=1e12
.ends sspd

.subckt sscp VDD VSS NBIAS VS VDC PULSE EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCTRL
bout VCTRL VSS i={v(EN,VSS) > 0.9 && v(PULSE,VSS) > 0.9 ? 10u*(v(VS,VSS)-v(VDC,VSS)) : 0}
.ends sscp

.subckt loop_filter VDD VSS VCTRL PRESET PSEL1 PSEL0
rzero VCTRL NC1 8k
c1 NC1 VSS 120p
c2 VCTRL VSS 2p
.ends loop_filter

.subckt dcc VDD VSS NBIAS CK EN SENSE SENSEB OUT
bout OUT VSS v={v(CK,VSS)}
.ends dcc

.subckt spine VDD VSS IN OUT FAR OUTB
rout IN OUT 100
bfarb OUTB VSS v={v(VDD,VSS)-v(FAR,VSS)}
.ends spine
