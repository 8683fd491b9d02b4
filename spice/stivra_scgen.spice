* stivra_scgen: sine-weighted switched-capacitor generator

.include stivra_scgen_ota.spice
.include stivra_scgen_clkmon.spice

* unit capacitor, top plate to the summing node
.subckt stivra_scgen_cu TOP BOT VSS
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
CWB BOT VSS 0.5f
CWT TOP VSS 0.2f
.ends stivra_scgen_cu

.subckt stivra_scgen_cu2 TOP BOT VSS
X1 TOP BOT VSS stivra_scgen_cu
X2 TOP BOT VSS stivra_scgen_cu
.ends stivra_scgen_cu2

.subckt stivra_scgen_cu4 TOP BOT VSS
X1 TOP BOT VSS stivra_scgen_cu2
X2 TOP BOT VSS stivra_scgen_cu2
.ends stivra_scgen_cu4

.subckt stivra_scgen_cu8 TOP BOT VSS
X1 TOP BOT VSS stivra_scgen_cu4
X2 TOP BOT VSS stivra_scgen_cu4
.ends stivra_scgen_cu8

.subckt stivra_scgen_cu16 TOP BOT VSS
X1 TOP BOT VSS stivra_scgen_cu8
X2 TOP BOT VSS stivra_scgen_cu8
.ends stivra_scgen_cu16

.subckt stivra_scgen_cu32 TOP BOT VSS
X1 TOP BOT VSS stivra_scgen_cu16
X2 TOP BOT VSS stivra_scgen_cu16
.ends stivra_scgen_cu32

.subckt stivra_scgen_cu64 TOP BOT VSS
X1 TOP BOT VSS stivra_scgen_cu32
X2 TOP BOT VSS stivra_scgen_cu32
.ends stivra_scgen_cu64

* bottom-plate switches of one segment, widths scale with its size
.subckt stivra_scgen_sw BP ACT ACTB IDLE VREF VDD VSS wn=1 wi=0.42
XMA BP ACT VREF VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMAP BP ACTB VREF VDD sky130_fd_pr__pfet_01v8_lvt w={2*wn} l=0.35 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
XMI BP IDLE VSS VSS sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
.ends stivra_scgen_sw

* transmission gate
.subckt stivra_scgen_tg A B ON OFF VDD VSS wn=1
XMN A ON B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP A OFF B VDD sky130_fd_pr__pfet_01v8_lvt w={2*wn} l=0.35 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
.ends stivra_scgen_tg

* trim capacitor: free plate to the output when selected, else to the summing node
.subckt stivra_scgen_trim SUM OUT T SEL SELB VDD VSS wn=1
XIN T OUT SEL SELB VDD VSS stivra_scgen_tg wn={wn}
XOUT T SUM SELB SEL VDD VSS stivra_scgen_tg wn={wn}
.ends stivra_scgen_trim

* one side: array of 64 units in eight segments, feedback capacitor, trim and reset
.subckt stivra_scgen_half VDD VSS VREF SUM OUT RST RSTB
+ AMP0 AMP1 AMP2 AMP3 AMPB0 AMPB1 AMPB2 AMPB3
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7
+ ACTB0 ACTB1 ACTB2 ACTB3 ACTB4 ACTB5 ACTB6 ACTB7
+ IDLE0 IDLE1 IDLE2 IDLE3 IDLE4 IDLE5 IDLE6 IDLE7

* segments of 12, 13, 10, 10, 8, 6, 3 and 2 units
XA0A SUM BPC0 VSS stivra_scgen_cu8
XA0B SUM BPC0 VSS stivra_scgen_cu4
XA1A SUM BPC1 VSS stivra_scgen_cu8
XA1B SUM BPC1 VSS stivra_scgen_cu4
XA1C SUM BPC1 VSS stivra_scgen_cu
XA2A SUM BPC2 VSS stivra_scgen_cu8
XA2B SUM BPC2 VSS stivra_scgen_cu2
XA3A SUM BPC3 VSS stivra_scgen_cu8
XA3B SUM BPC3 VSS stivra_scgen_cu2
XA4A SUM BPC4 VSS stivra_scgen_cu8
XA5A SUM BPC5 VSS stivra_scgen_cu4
XA5B SUM BPC5 VSS stivra_scgen_cu2
XA6A SUM BPC6 VSS stivra_scgen_cu2
XA6B SUM BPC6 VSS stivra_scgen_cu
XA7A SUM BPC7 VSS stivra_scgen_cu2

* series resistors set every segment's time constant to 10 ns
XRS0 BPC0 BP0 VSS sky130_fd_pr__res_high_po w=0.35 l=43.8
XRS1 BPC1 BP1 VSS sky130_fd_pr__res_high_po w=0.35 l=40.4
XRS2 BPC2 BP2 VSS sky130_fd_pr__res_high_po w=0.35 l=52.5
XRS3 BPC3 BP3 VSS sky130_fd_pr__res_high_po w=0.35 l=52.5
XRS4 BPC4 BP4 VSS sky130_fd_pr__res_high_po w=0.35 l=65.6
XRS5 BPC5 BP5 VSS sky130_fd_pr__res_high_po w=0.35 l=87.0
XRS6 BPC6 BP6 VSS sky130_fd_pr__res_high_po w=0.35 l=167.9
XRS7 BPC7 BP7 VSS sky130_fd_pr__res_high_po w=0.35 l=238.7

XS0 BP0 ACT0 ACTB0 IDLE0 VREF VDD VSS stivra_scgen_sw wn=1.92 wi=0.42
XS1 BP1 ACT1 ACTB1 IDLE1 VREF VDD VSS stivra_scgen_sw wn=2.08 wi=0.42
XS2 BP2 ACT2 ACTB2 IDLE2 VREF VDD VSS stivra_scgen_sw wn=1.6 wi=0.42
XS3 BP3 ACT3 ACTB3 IDLE3 VREF VDD VSS stivra_scgen_sw wn=1.6 wi=0.42
XS4 BP4 ACT4 ACTB4 IDLE4 VREF VDD VSS stivra_scgen_sw wn=1.28 wi=0.42
XS5 BP5 ACT5 ACTB5 IDLE5 VREF VDD VSS stivra_scgen_sw wn=0.96 wi=0.42
XS6 BP6 ACT6 ACTB6 IDLE6 VREF VDD VSS stivra_scgen_sw wn=0.48 wi=0.42
XS7 BP7 ACT7 ACTB7 IDLE7 VREF VDD VSS stivra_scgen_sw wn=0.42 wi=0.42

* feedback capacitor, 163 units fixed
* C_F0 is 203.75 units, centred between the needs at the two extreme passive crossings.
XF0 SUM OUT VSS stivra_scgen_cu64
XF1 SUM OUT VSS stivra_scgen_cu64
XF2 SUM OUT VSS stivra_scgen_cu32
XF3 SUM OUT VSS stivra_scgen_cu2
XF4 SUM OUT VSS stivra_scgen_cu

* trim of 5, 11, 22 and 43 units
XT0A SUM T0 VSS stivra_scgen_cu4
XT0B SUM T0 VSS stivra_scgen_cu
XT1A SUM T1 VSS stivra_scgen_cu8
XT1B SUM T1 VSS stivra_scgen_cu2
XT1C SUM T1 VSS stivra_scgen_cu
XT2A SUM T2 VSS stivra_scgen_cu16
XT2B SUM T2 VSS stivra_scgen_cu4
XT2C SUM T2 VSS stivra_scgen_cu2
XT3A SUM T3 VSS stivra_scgen_cu32
XT3B SUM T3 VSS stivra_scgen_cu8
XT3C SUM T3 VSS stivra_scgen_cu2
XT3D SUM T3 VSS stivra_scgen_cu
XW0 SUM OUT T0 AMP0 AMPB0 VDD VSS stivra_scgen_trim wn=1.5
XW1 SUM OUT T1 AMP1 AMPB1 VDD VSS stivra_scgen_trim wn=3
XW2 SUM OUT T2 AMP2 AMPB2 VDD VSS stivra_scgen_trim wn=6
XW3 SUM OUT T3 AMP3 AMPB3 VDD VSS stivra_scgen_trim wn=12

* reset across the feedback capacitor
XR SUM OUT RST RSTB VDD VSS stivra_scgen_tg wn=10

CWS SUM VSS 30f
CWO OUT VSS 30f
.ends stivra_scgen_half

.subckt stivra_scgen VDD VSS VREF IB PD RST CLK AMP0 AMP1 AMP2 AMP3
+ ACTP0 ACTP1 ACTP2 ACTP3 ACTP4 ACTP5 ACTP6 ACTP7
+ IDLEP0 IDLEP1 IDLEP2 IDLEP3 IDLEP4 IDLEP5 IDLEP6 IDLEP7
+ ACTN0 ACTN1 ACTN2 ACTN3 ACTN4 ACTN5 ACTN6 ACTN7
+ IDLEN0 IDLEN1 IDLEN2 IDLEN3 IDLEN4 IDLEN5 IDLEN6 IDLEN7
+ OUTP OUTN CLK_LOST

* complementary drive
XIPD PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1
XIRST RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_2
XIA0 AMP0 VSS VSS VDD VDD AMPB0 sky130_fd_sc_hd__inv_1
XIA1 AMP1 VSS VSS VDD VDD AMPB1 sky130_fd_sc_hd__inv_1
XIA2 AMP2 VSS VSS VDD VDD AMPB2 sky130_fd_sc_hd__inv_1
XIA3 AMP3 VSS VSS VDD VDD AMPB3 sky130_fd_sc_hd__inv_1
XIP0 ACTP0 VSS VSS VDD VDD ACTBP0 sky130_fd_sc_hd__inv_1
XIP1 ACTP1 VSS VSS VDD VDD ACTBP1 sky130_fd_sc_hd__inv_1
XIP2 ACTP2 VSS VSS VDD VDD ACTBP2 sky130_fd_sc_hd__inv_1
XIP3 ACTP3 VSS VSS VDD VDD ACTBP3 sky130_fd_sc_hd__inv_1
XIP4 ACTP4 VSS VSS VDD VDD ACTBP4 sky130_fd_sc_hd__inv_1
XIP5 ACTP5 VSS VSS VDD VDD ACTBP5 sky130_fd_sc_hd__inv_1
XIP6 ACTP6 VSS VSS VDD VDD ACTBP6 sky130_fd_sc_hd__inv_1
XIP7 ACTP7 VSS VSS VDD VDD ACTBP7 sky130_fd_sc_hd__inv_1
XIN0 ACTN0 VSS VSS VDD VDD ACTBN0 sky130_fd_sc_hd__inv_1
XIN1 ACTN1 VSS VSS VDD VDD ACTBN1 sky130_fd_sc_hd__inv_1
XIN2 ACTN2 VSS VSS VDD VDD ACTBN2 sky130_fd_sc_hd__inv_1
XIN3 ACTN3 VSS VSS VDD VDD ACTBN3 sky130_fd_sc_hd__inv_1
XIN4 ACTN4 VSS VSS VDD VDD ACTBN4 sky130_fd_sc_hd__inv_1
XIN5 ACTN5 VSS VSS VDD VDD ACTBN5 sky130_fd_sc_hd__inv_1
XIN6 ACTN6 VSS VSS VDD VDD ACTBN6 sky130_fd_sc_hd__inv_1
XIN7 ACTN7 VSS VSS VDD VDD ACTBN7 sky130_fd_sc_hd__inv_1

* P array on the input whose feedback goes to OUTN, so OUTP - OUTN follows N_P - N_N
XHP VDD VSS VREF SUMP OUTN RST RSTB AMP0 AMP1 AMP2 AMP3 AMPB0 AMPB1 AMPB2 AMPB3
+ ACTP0 ACTP1 ACTP2 ACTP3 ACTP4 ACTP5 ACTP6 ACTP7
+ ACTBP0 ACTBP1 ACTBP2 ACTBP3 ACTBP4 ACTBP5 ACTBP6 ACTBP7
+ IDLEP0 IDLEP1 IDLEP2 IDLEP3 IDLEP4 IDLEP5 IDLEP6 IDLEP7 stivra_scgen_half
XHN VDD VSS VREF SUMN OUTP RST RSTB AMP0 AMP1 AMP2 AMP3 AMPB0 AMPB1 AMPB2 AMPB3
+ ACTN0 ACTN1 ACTN2 ACTN3 ACTN4 ACTN5 ACTN6 ACTN7
+ ACTBN0 ACTBN1 ACTBN2 ACTBN3 ACTBN4 ACTBN5 ACTBN6 ACTBN7
+ IDLEN0 IDLEN1 IDLEN2 IDLEN3 IDLEN4 IDLEN5 IDLEN6 IDLEN7 stivra_scgen_half

XOTA VDD VSS SUMP SUMN OUTP OUTN OUTP OUTN VREF IB PD PDB stivra_scgen_ota
XMON VDD VSS CLK CLK_LOST stivra_scgen_clkmon
.ends stivra_scgen
