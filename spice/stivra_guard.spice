* stivra_guard: window comparators on OUTP and OUTN, and the fault line

.subckt stivra_guard VDD VSS PD EN IB OUTP OUTN FAULT

* Every switch and gate is L=0.5: at L=0.15 the powered-down guard leaked 200 nA at ff_hot
* (guard bench).

* power-down inverter
Xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* thresholds: vlo at 0.18 and vhi at 0.82 of VDD
* 50 units of 36 kOhm (w=0.35, about 1 kOhm/um) take about 1 uA. The switch drops about
* 15 mV, which the printed taps include.
Xdsw dtop PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD1 dtop d1 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD2 d1 d2 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD3 d2 d3 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD4 d3 d4 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD5 d4 d5 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD6 d5 d6 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD7 d6 d7 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD8 d7 d8 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD9 d8 vhi VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD10 vhi d10 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD11 d10 d11 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD12 d11 d12 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD13 d12 d13 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD14 d13 d14 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD15 d14 d15 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD16 d15 d16 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD17 d16 d17 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD18 d17 d18 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD19 d18 d19 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD20 d19 d20 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD21 d20 d21 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD22 d21 d22 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD23 d22 d23 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD24 d23 d24 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD25 d24 d25 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD26 d25 d26 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD27 d26 d27 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD28 d27 d28 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD29 d28 d29 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD30 d29 d30 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD31 d30 d31 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD32 d31 d32 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD33 d32 d33 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD34 d33 d34 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD35 d34 d35 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD36 d35 d36 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD37 d36 d37 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD38 d37 d38 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD39 d38 d39 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD40 d39 d40 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD41 d40 vlo VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD42 vlo d42 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD43 d42 d43 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD44 d43 d44 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD45 d44 d45 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD46 d45 d46 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD47 d46 d47 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD48 d47 d48 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD49 d48 d49 VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRD50 d49 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36

* bias: IB is the core's 10 uA input diode (w=40 l=8), so each w=1 l=8 unit gives 0.25 uA
* and the guard turns off with the core's bias lines
Xbp nbg IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 17 at L=4 (nfet_L4 table): 0.25 uA/um
Xbn nbg nbg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vpc sits about 0.25 V below what the cascodes need, which leaves the fold sources that
* much of Vsd. A long narrow diode at 0.6 uA/um (gm/ID 7, pfet_L4 table) does it.
Xcn vpc nbg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcp vpc vpc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low side: PMOS pair, the lower of OUTP and OUTN against vlo
* Each input side has two devices so that both outputs together trip at vlo itself.
Xlt ltail IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 17 at L=1 (pfet_L1 table) when balanced. The wells sit on the tail, because the
* body effect would cost the tail source its headroom at 1.62 V.
Xlap la OUTP ltail ltail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlan la OUTN ltail ltail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlb1 lb vlo ltail ltail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlb2 lb vlo ltail ltail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 14 at L=4 (nfet_L4 table)
Xlm1 lb lb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlm2 la lb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage, lok low on a fault
Xlg lok la VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xll lok IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high side: NMOS pair, the higher of OUTP and OUTN against vhi
* A PMOS mirror load would need 1 V of Vsg above the tail at 1.62 V and -20 C, so the
* pair folds into PMOS cascodes and an NMOS mirror instead.
Xht htail nbg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/ID 22 at L=1 (nfet_L1 table) when balanced
Xhap ha OUTP htail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhan ha OUTN htail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhb1 hb vhi htail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhb2 hb vhi htail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* each fold source carries twice the tail, so both branches keep current
Xhsa ha IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhsb hb IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhca hma vpc ha VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhcb hf vpc hb VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhm1 hma hma VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhm2 hf hma VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* raw fault = not lok or hf
Xhip hok hf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhin hok hf VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfp1 raw lok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfp2 raw hok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfn1 raw lok fs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfn2 fs hok VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FAULT = raw and EN
* Only a running macro is judged, and with EN low the line stays low. Without the gate the
* comparators flipped the sequencer's input at every step of ngspice's operating-point
* search, which then gave up on too many analog and event-driven alternations.
Xgp1 fb raw VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgp2 fb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgn1 fb raw gs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgn2 gs EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xop FAULT fb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xon FAULT fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down: no fault, gain stages at rest
Xoffnb nbg PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xoffla la PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xofflok lok pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffhf hf PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends stivra_guard
