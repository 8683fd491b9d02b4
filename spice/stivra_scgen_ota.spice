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
XMPR5 VCP VCP RCP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCP VCP IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPCPOFF VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS cascode bias, a replica cascode lifted by I R
XMPCN VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNR7 VCN VCN RCN VSS sky130_fd_pr__nfet_01v8 w=2.66 l=1 ad=0.77 as=0.77 pd=6.0 ps=6.0
XRCN RCN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=175
XMNCNOFF VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair and tail
* 120 uA tail, twelve units of the bias diode
XM0 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=247 ps=247
* gm/ID 23 at L=0.5 (nfet_L0.5 table): 0.25 uA/um, 60 uA a side for about 1.35 mS
* 120 um2 a side, because the pair set most of the output offset at 60 um2.
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=494 ps=494
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=494 ps=494

* folding sources, fixed part and common-mode part
* gm/ID 12 at L=1 (pfet_L1 table): 0.67 uA/um, 30 uA fixed part
XM3 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=13.05 as=13.05 pd=94 ps=94
XM4 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=1 nf=5 ad=13.05 as=13.05 pd=94 ps=94
* gm/ID 10.5 at L=1 (pfet_L1 table): 1 uA/um, 48 uA set by the CMFB
* L=1 for matching, with the CMFB's diodes at L=1 too
XM3C FOLDN CMC VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=13.92 as=13.92 pd=100.6 ps=100.6
XM4C FOLDP CMC VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=13.92 as=13.92 pd=100.6 ps=100.6

* cascodes and output sinks
* Cascodes at L=1 for twice the intrinsic gain. The output resistance sits in parallel
* with lpf1's input resistors, so it sets the transfer loop gain together with gm1.
* gm/ID 11.5 at L=1 (pfet_L1 table), 18 uA
XM5 OUTN VCP FOLDN VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.4 ps=50.4
XM6 OUTP VCP FOLDP VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.4 ps=50.4
* gm/ID 16 at L=1 (nfet_L1 table)
XM7 OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=34.4 ps=34.4
XM8 OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=34.4 ps=34.4
* 18 uA sinks at the bias diode's density
XM9 SINKN IB VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=5.22 as=5.22 pd=37.2 ps=37.2
XM10 SINKP IB VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=5.22 as=5.22 pd=37.2 ps=37.2

* common-mode sense, one pair per output against VREF
XMCA1 CMA SENSEP DA1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMCA2 CMC VREF DA2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMCB1 CMA SENSEN DB1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMCB2 CMC VREF DB2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
* 15 kOhm of degeneration in each source lowers the loop's crossover. The larger
* common-mode sources at L=1 load CMC, and the loop had kept only 43 deg at ff_hot.
XRDA1 DA1 CSA VSS sky130_fd_pr__res_high_po w=0.5 l=22.5
XRDA2 DA2 CSA VSS sky130_fd_pr__res_high_po w=0.5 l=22.5
XRDB1 DB1 CSB VSS sky130_fd_pr__res_high_po w=0.5 l=22.5
XRDB2 DB2 CSB VSS sky130_fd_pr__res_high_po w=0.5 l=22.5
XMCAT CSA IB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16
XMCBT CSB IB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16
XMPCA CMA CMA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCB XCMC CMC VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCBC CMC VCP XCMC VDD sky130_fd_pr__pfet_01v8 w=5.4 l=0.5 ad=1.57 as=1.57 pd=11.4 ps=11.4
XMPCOFF CMC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output load, 1.25 pF a side
* With twice the gm1 the loop crossed over near 150 MHz, close to the folding-node pole,
* so we slow it down at the output. The bottom plates sit on VSS.
XCLN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCLP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* wiring estimates
CWFN FOLDN VSS 15f
CWFP FOLDP VSS 15f
CWON OUTN VSS 20f
CWOP OUTP VSS 20f
CWCMC CMC VSS 10f
.ends stivra_scgen_ota
