* stivra_core: reference branch, driver, trim DAC and common-mode loop

.include stivra_core_amp.spice
.include stivra_core_dda.spice
.include stivra_core_dac.spice

.subckt stivra_core VDD VSS VREF IB PD INP INN VCMD OFS0 OFS1 OFS2 OFS3 OFS4 OUTP OUTN

* power-down inverter
Xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias input, 10 uA
* L=8 like the fold sources it feeds, at 0.25 uA/um so that Vsg stays near 1.15 V
Xib IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS bias line, 2 uA
Xpnb nbias IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 14 at L=2 (nfet_L2 table): 1 uA/um
Xnnb nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascode bias, 2 uA, strong inversion so Vsg is near 1.35 V
* gm/ID 6 at L=4 (pfet_L4 table): 0.9 uA/um
Xnpc pbc nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xppc pbc pbc VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=4 ad=0.638 as=0.638 pd=4.98 ps=4.98

* reference amplifier, 2 uA tail
Xrtail rtail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 20 at L=2 (nfet_L2 table): 0.12 uA/um
Xrin1 rmir ref rtail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrin2 PG VREF rtail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 14 at L=2 (pfet_L2 table): 0.25 uA/um
Xrld1 rmir rmir VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrld2 PG rmir VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* compensation of the reference loop, beside the gates of every PG mirror (about 10 pF)
* 3.6 pF puts the crossover at 2.3 to 3.1 MHz in the whole macro, clear of the poles at ref
* and VCMD (whole-macro stability deck).
XCPG1 PG VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCPG2 PG VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* I_ref mirrors on PG, 10 uA each except the sink reference
* gm/ID 17 at L=1 (pfet_L1 table): 0.128 uA/um
* Every PG mirror uses 2 um fingers like the DAC unit, because narrow fingers carry
* about 1.7 times the current per um of wide ones (core_dac bench, make design).
Xmref yref PG VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=1 nf=39 ad=11.6 as=11.6 pd=91.6 ps=91.6
Xmcmd VCMD PG VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=1 nf=39 ad=11.6 as=11.6 pd=91.6 ps=91.6
* The sink reference takes 156 units (40 uA): at 39 units its mismatch set most of the
* source-sink imbalance that the common-mode loop must absorb (make core-offset).
Xmsnk ysnk PG VDD VDD sky130_fd_pr__pfet_01v8 w=312 l=1 nf=156 ad=45.5 as=45.5 pd=366 ps=366

* PBC cascodes hold mref and msnk near the Vsd of the top sources (about 0.4 V), so
* channel-length modulation does not unbalance sources and sinks by 3% (core_dac bench)
* gm/ID 16 at L=0.5 (pfet_L0.5 table): 0.5 uA/um
Xkref ref pbc yref VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xksnk nb pbc ysnk VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=91.2 ps=136.8

* R_ref carries both legs (20 uA), so ref sits at VREF with I_ref = VREF/(2 R_ref) and
* VCMD = VREF (1 + R_x/(2 R_ref)). R_x returns to ref, so VREF itself takes no current.
* unit 2.5 kOhm: w = 2.85, l = 20.66 (59 um2)
XRR1 ref rr1 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR4 rr3 rr4 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR5 rr4 rr5 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR6 rr5 rr6 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR7 rr6 rr7 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR8 rr7 rr8 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR9 rr8 rr9 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR10 rr9 rr10 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR11 rr10 rr11 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR12 rr11 rr12 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR13 rr12 rr13 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR14 rr13 rr14 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR15 rr14 rr15 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR16 rr15 rr16 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR17 rr16 rr17 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRR18 rr17 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20.66

* R_x, 15 units
XRX1 VCMD rx1 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX2 rx1 rx2 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX3 rx2 rx3 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX4 rx3 rx4 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX5 rx4 rx5 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX6 rx5 rx6 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX7 rx6 rx7 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX8 rx7 rx8 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX9 rx8 rx9 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX10 rx9 rx10 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX11 rx10 rx11 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX12 rx11 rx12 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX13 rx12 rx13 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX14 rx13 rx14 VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRX15 rx14 ref VSS sky130_fd_pr__res_high_po w=2.85 l=20.66

* sink reference: wide-swing cascode replica, 40 sink units
Xrcas nb vcasc nsr VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=16.58 ps=33.16
* sink unit: w=1 l=8 at 1 uA, gm/ID near 9 (nfet_L4 table at twice the density), so a
* unit's mismatch moves its current little
Xrbot nsr nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18

* sink cascode bias, 2.6 uA into a strong-inversion diode near 1.2 V, which leaves the
* long sink units 0.4 V of Vds against their 0.23 V Vdsat
Xpca vcasc PG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
Xnca vcasc vcasc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* top sources, I_B = 80 uA, 312 units of I_ref/39
* gm/ID 17 at L=1 (pfet_L1 table): Vdsat near 0.1 V, 0.21 V is left at 1.62 V
Xtopa A PG VDD VDD sky130_fd_pr__pfet_01v8 w=624 l=1 nf=312 ad=90.48 as=91.06 pd=714.5 ps=719.1
Xtopb B PG VDD VDD sky130_fd_pr__pfet_01v8 w=624 l=1 nf=312 ad=90.48 as=91.06 pd=714.5 ps=719.1

* R_S = 5 kOhm, two units (118 um2)
XRS1 A rsm VSS sky130_fd_pr__res_high_po w=2.85 l=20.66
XRS2 rsm B VSS sky130_fd_pr__res_high_po w=2.85 l=20.66

* driver loops: A follows INP, B follows INN
XAP VDD VSS INP A gp IB pbc nbias PD pdb stivra_core_amp
XAN VDD VSS INN B gn IB pbc nbias PD pdb stivra_core_amp
* The gate of the output PMOS follows A, so its Cgs hardly loads the amplifier and the loops
* crossed near 54 MHz with 26 deg (driver loops of the stability bench). 0.8 pF at each
* gate sets the crossover lower.
XCGP gp VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCGN gn VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Output capacitors set the common-mode loop's crossover below the driver loops'. Without
* them the drawn core's common-mode margin fell to 36 deg at ss_cold with one output device
* at 130 uA (stability bench on the extracted core), because above the driver crossover the
* wiring on A and B loads the outputs. About 0.65 pF each costs 0.2 MOhm of output impedance
* at ss_cold.
XCOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XCON OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* output PMOS, 30 to 130 uA, well tied to its source to avoid the body effect
* L=0.25 (pfet_L0.25 table) lowers Vsg by about 0.1 V against L=0.5. At 130 uA the gate
* reaches 0.24 V at tt and 0.12 V at ss_cold (core_tran bench).
Xmp OUTP gp A A sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
Xmn OUTN gn B B sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9

* trim DAC
XDAC VDD VSS PG A B OFS0 OFS1 OFS2 OFS3 OFS4 stivra_core_dac

* sinks: 78 sink units (78 uA) plus the correction, 0 to 15 uA
Xsbotp sp nb VSS VSS sky130_fd_pr__nfet_01v8 w=78 l=8 nf=78 ad=11.6 as=11.9 pd=101.6 ps=104.2
Xsbotn sn nb VSS VSS sky130_fd_pr__nfet_01v8 w=78 l=8 nf=78 ad=11.6 as=11.9 pd=101.6 ps=104.2
* gm/ID 15 at L=0.5 (nfet_L0.5 table): 3 uA/um
Xscasp OUTP vcasc sp VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
Xscasn OUTN vcasc sn VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
Xscorp sp nc VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xscorn sn nc VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* common-mode loop
* The DDA tails come from I_ref, so the correction range tracks the source and sink
* currents that it balances instead of the beta multiplier.
Xptl ntl PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
Xntl ntl ntl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDA VDD VSS OUTP OUTN VREF ntl nc PD stivra_core_dda

* power-down: every bias line to its rail
Xoffib IB pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffpg PG pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoffpbc pbc pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffnb nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffntl ntl PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffsnk nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffca vcasc PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends stivra_core
