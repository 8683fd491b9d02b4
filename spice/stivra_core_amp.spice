* stivra_core_amp: folded-cascode driver amplifier with a low-reaching output

.subckt stivra_core_amp VDD VSS INPOS INNEG OUT PB PBC NBIAS PD PDB

* tail, 4 uA from four NBIAS units
Xtail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 2 uA each
* gm/ID 22 at L=2 (nfet_L2 table): 0.05 uA/um, 80 um2 for 0.45 mV sigma
Xin1 fold1 INPOS tail VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xin2 fold2 INNEG tail VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* fold sources, 4 uA
* Their mismatch reached the input one to one at L=2 and led the offset (make
* core-offset). gm/ID 12 at L=8 and 128 um2 take it down about three times.
Xsrc1 fold1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsrc2 fold2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS cascodes, 2 uA each
* gm/ID 17 at L=0.5 (pfet_L0.5 table): 0.5 uA/um
Xcas1 mirror PBC fold1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcas2 OUT PBC fold2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* plain NMOS mirror, so the output reaches 0.1 V
* gm/ID 16 at L=4 (nfet_L4 table): 0.25 uA/um keeps Vdsat near 0.1 V, 32 um2 for matching
Xmir1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmir2 OUT mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down: output to VDD, mirror to VSS
Xoff1 OUT PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff2 mirror PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends stivra_core_amp
