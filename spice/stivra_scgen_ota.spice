* stivra_scgen_ota: fully differential folded cascode with its common-mode feedback

.subckt stivra_scgen_ota VDD VSS INP INN OUTP OUTN SENSEP SENSEN VREF IB PD PDB

* bias from IB (10 uA)
* gm/ID 17 at L=1 (nfet_L1 table): 1 uA/um, 10 uA
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMNBOFF IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNBP VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB XBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPBC VBP VCP XBP VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 ad=0.78 as=0.78 pd=6.0 ps=6.0
XMPBOFF VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS cascode bias, a replica cascode lifted by I R
XRCP VDD RCP VSS sky130_fd_pr__res_high_po w=0.69 l=175
XMPR5 VCP VCP RCP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCP VCP IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPCPOFF VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS cascode bias, a replica cascode lifted by I R
XMPCN VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNR7 VCN VCN RCN VSS sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.39 as=0.39 pd=3.24 ps=3.24
XRCN RCN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=175
XMNCNOFF VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair and tail
* 60 uA tail, six units of the bias diode
XM0 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
* gm/ID 21 at L=0.5 (nfet_L0.5 table): 0.5 uA/um, 30 uA a side for about 0.6 mS
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5

* folding sources, fixed part and common-mode part
* gm/ID 12 at L=1 (pfet_L1 table): 0.67 uA/um, 12 uA fixed part
XM3 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=1 nf=3 ad=5.22 as=5.22 pd=37.7 ps=37.7
XM4 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=1 nf=3 ad=5.22 as=5.22 pd=37.7 ps=37.7
* gm/ID 12 at L=0.5 (pfet_L0.5 table): 1.3 uA/um, 36 uA set by the CMFB
XM3C FOLDN CMC VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=0.5 nf=3 ad=7.83 as=7.83 pd=55.7 ps=55.7
XM4C FOLDP CMC VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=0.5 nf=3 ad=7.83 as=7.83 pd=55.7 ps=55.7

* cascodes and output sinks
* gm/ID 11.5 at L=0.5 (pfet_L0.5 table): 1.5 uA/um, 18 uA
XM5 OUTN VCP FOLDN VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XM6 OUTP VCP FOLDP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
* gm/ID 16 at L=0.5 (nfet_L0.5 table): 2.25 uA/um
XM7 OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XM8 OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
* 18 uA sinks at the bias diode's density
XM9 SINKN IB VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=5.22 as=5.22 pd=37.2 ps=37.2
XM10 SINKP IB VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=5.22 as=5.22 pd=37.2 ps=37.2

* common-mode sense, one pair per output against VREF
XMCA1 CMA SENSEP CSA VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMCA2 CMC VREF CSA VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMCB1 CMA SENSEN CSB VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMCB2 CMC VREF CSB VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMCAT CSA IB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16
XMCBT CSB IB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16
XMPCA CMA CMA VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPCB XCMC CMC VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPCBC CMC VCP XCMC VDD sky130_fd_pr__pfet_01v8 w=5.4 l=0.5 ad=1.57 as=1.57 pd=11.4 ps=11.4
XMPCOFF CMC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring estimates
CWFN FOLDN VSS 15f
CWFP FOLDP VSS 15f
CWON OUTN VSS 20f
CWOP OUTP VSS 20f
CWCMC CMC VSS 10f
.ends stivra_scgen_ota
