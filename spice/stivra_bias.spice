* stivra_bias: beta-multiplier bias with start-up and power-down

.subckt stivra_bias VDD VSS PD IB_SCGEN IB_LPF1 IB_LPF2 IB_CORE

* core pair, 5 uA a branch
* gm/ID 12 at L=2 (nfet_L2 table): 1.65 uA/um, so W = 3
XMN1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* K = 4, four repeated units for matching
XMN2A pbias nbias nsrc VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2B pbias nbias nsrc VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2C pbias nbias nsrc VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2D pbias nbias nsrc VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* R_B sets I = 5 uA at tt (the startup bench reads twice that at IB_CORE), 1 um wide
* for about 2% matching
XRB nsrc VSS VSS sky130_fd_pr__res_high_po w=1 l=46

* PMOS mirror, gm/ID 16 at L=2 (pfet_L2 table) keeps Vsg near 1.0 V for headroom at 1.62 V
XMP1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* start-up: sense is high while nbias rests near VSS and pulls pbias down
XMS1 pbias sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMS2 sense PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 sense nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 sense PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
XMI1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD1 nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 pbias pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* generator output, 10 uA sourced into its NMOS diode: two units of XMP2
XMO1A IB_SCGEN pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO1B IB_SCGEN pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* other outputs, 10 uA sunk from each block's PMOS diode: two units of XMN1
XMO2A IB_LPF1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMO2B IB_LPF1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMO3A IB_LPF2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMO3B IB_LPF2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMO4A IB_CORE nbias VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMO4B IB_CORE nbias VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wiring: bias lines run to every block, about 300 um each
Cw_nbias nbias VSS 30f
Cw_pbias pbias VSS 30f
.ends stivra_bias
