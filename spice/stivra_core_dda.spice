* stivra_core_dda: common-mode sense, tail-limited correction current

.subckt stivra_core_dda VDD VSS OUTP OUTN VREF NBIAS NC PD

* tails, 7.7 uA each from a 2 uA diode, so the correction stays within 0 to 15 uA
Xtail1 tail1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xtail2 tail2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58

* pairs (OUTP, VREF) and (OUTN, VREF), drains summed
* gm/ID 12 at L=4 (nfet_L4 table): 0.85 uA/um, 30 uS a device at 2.5 uA
Xp1 sense OUTP tail1 VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xr1 dump VREF tail1 VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp2 sense OUTN tail2 VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xr2 dump VREF tail2 VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* loads, 7.7 uA nominal each
* gm/ID 10 at L=1 (pfet_L1 table): 1.1 uA/um
Xlsense sense sense VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xldump dump dump VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy of the sense current into the NC diode, 1:1
Xcopy NC sense VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 15 at L=2 (nfet_L2 table): 1 uA/um, the same device as the two correction sinks
Xdiode NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down
Xoff NC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends stivra_core_dda
