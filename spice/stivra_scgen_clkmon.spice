* stivra_scgen_clkmon: clock-loss detector and power-on reset

.subckt stivra_scgen_clkmon VDD VSS CLK CLK_LOST

XICLK CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__inv_1

* two charge pumps, one for each clock edge
XPA1 PA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA2 TIMER CLKB PA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCPA PA VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XPB1 PB CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB2 TIMER CLK PB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCPB PB VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* timer, always discharging through its resistor
XCT TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XRT TIMER VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3910

* Schmitt trigger on the timer
XSN1 SX TIMER SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2 SN TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3 VDD SX SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1 SX TIMER SP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP2 SP TIMER VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP3 VSS SX SP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

XO1 SX VSS VSS VDD VDD SXB sky130_fd_sc_hd__inv_1
XO2 SXB VSS VSS VDD VDD CLK_LOST sky130_fd_sc_hd__inv_2

* supply detector: holds the timer empty until VDD is high enough for the logic
* The gate sees 0.44 VDD, so SENSE falls once VDD passes about 1.25 V (1.1 to 1.4 V over corners).
XRD1 VDD DIV VSS sky130_fd_pr__res_high_po w=0.35 l=1300
XRD2 DIV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRD3 VDD SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=2200
XMD1 SENSE DIV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 TIMER SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

CWT TIMER VSS 5f
.ends stivra_scgen_clkmon
