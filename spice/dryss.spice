* Dryss core: the leaf cells joined as in the block diagram, with the clock spine's wire.

.subckt dryss VDD VSS REF EN_BIAS EN_SSCP EN_HELPER EN_DCC BYPASS RST PRESET PSEL1 PSEL0
+ BAND3 BAND2 BAND1 BAND0 N4 N3 N2 N1 N0 M2 M1 M0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ SPINE_FAR DIV INWIN

* BIAS AND OSCILLATOR
xbias VDD VSS EN_BIAS NBIAS PBIAS bias
xvco VDD VSS NBIAS BYPASS VCTRL BAND3 BAND2 BAND1 BAND0 CK TAP vco

* HELPER FREQUENCY LOOP
xdivider VDD VSS CK TAP SCLK N4 N3 N2 N1 N0 M2 M1 M0 RST NSTARVE DIV PULSE divider
xpfd VDD VSS SCLK DIV VCTRL BAND3 BAND2 BAND1 BAND0 NBIAS UP DN INWIN NSTARVE pfd
xhelper VDD VSS NBIAS EN_HELPER UP DN VCTRL helper_cp

* SUB-SAMPLING LOOP
xsspd VDD VSS REF TAP SCLK VS VDC sspd
xsscp VDD VSS NBIAS VS VDC PULSE EN_SSCP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCTRL sscp
xfilter VDD VSS VCTRL PRESET PSEL1 PSEL0 loop_filter

* DUTY CORRECTOR AND SPINE
xdcc VDD VSS NBIAS CK EN_DCC SPINE_FAR SPINE_FARB DCC_OUT dcc
xspine VDD VSS DCC_OUT SPINE_NEAR SPINE_FAR SPINE_FARB spine

* Spine wire of 200 Ohm and 1 pF in five sections, the metal that the spine buffer drives.
rwire1 SPINE_NEAR wire1 40
cwire1 wire1 VSS 200f
rwire2 wire1 wire2 40
cwire2 wire2 VSS 200f
rwire3 wire2 wire3 40
cwire3 wire3 VSS 200f
rwire4 wire3 wire4 40
cwire4 wire4 VSS 200f
rwire5 wire4 SPINE_FAR 40
cwire5 SPINE_FAR VSS 200f
.ends dryss
