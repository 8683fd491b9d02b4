* stivra_lpf_opamp: fully differential two-stage Miller op-amp with its own CMFB

.subckt stivra_lpf_opamp VDD VSS IB PD VCM CMS INP INN OUTP OUTN

* bias from the 10 uA IB sink
* gm/ID 15 at L=0.5 (pfet_L0.5 table): 0.46 uA/um, 10 uA
xmpb IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87
* same density, 5 uA into the nfet bias diode
xmpf NB IB VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
* gm/ID 15 at L=2 (nfet_L2 table): 0.97 uA/um, 5 uA
xmnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input stage
* tail 10 uA, 2x the bias diode
xmt TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
* gm/ID 23 at L=2 (nfet_L2 table): 0.0625 uA/um, weak inversion keeps the tail above 0.2 V at ss
* The pair sets most of the section's offset, so it has 160 um2 a side.
xm1 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
xm2 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
* gm/ID 9 (pfet_L2 table at W/L = 4), 6 uA, gates driven by the CMFB. L=3 for matching.
xm3 X1 G VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 X2 G VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 0.5 uA keepers. A low output common mode pulls the summing nodes down and starves the pair.
* The CMFB then turns the loads off, and the keepers pull X1 and X2 low to restart.
xmk1 X1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2 X2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
* gm/ID 6.5 at L=0.5 (nfet_L0.5 table): 12 uA/um, 25 uA. Strong inversion puts X1 and X2
* near 0.85 V (lpf_ac at tt), which keeps the pair saturated at 1.1 V input common mode at ff.
xm5 OUTP X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 OUTN X2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 25 uA at the bias density, 0.1 V saturation for a 1.41 V output at 1.62 V
xm7 OUTP IB VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=5 ad=9.57 as=9.57 pd=67.74 ps=67.74
xm8 OUTN IB VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=5 ad=9.57 as=9.57 pd=67.74 ps=67.74

* Miller compensation
* 0.83 pF for about 22 MHz with gm1 near 115 uS, zero nulled by about 1/gm5
xrz1 X1 Z1 VSS sky130_fd_pr__res_high_po w=2 l=50
xrz2 X2 Z2 VSS sky130_fd_pr__res_high_po w=2 l=50
xcc1 Z1 OUTP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc2 Z2 OUTN sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* common-mode error amplifier
* VCM reaches a gate only, through an RC of about 430 kHz. In lpf2 VCM is the core's VCMD,
* which moves with the core's reference loop; the RC keeps that motion from closing a second
* loop around PG through the driver inputs. At 1 MOhm the reference branch kept 6 deg less
* than at 200 kOhm (whole-macro stability deck).
xrvf VCM VCMF VSS sky130_fd_pr__res_high_po w=0.5 l=307
xcvf VCMF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 5.5 uA tail, twice what the diode needs, gm/ID 21 pair at L=1 (nfet_L1 table)
xmtc CTAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=2 ad=1.6 as=1.6 pd=11.58 ps=11.58
xmcs D CMS CSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xmcr VDD VCMF CSR VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
* 60 kOhm of degeneration cuts the pair's gm by three. The common-mode loop crossed over too
* close to the output pole once Cc was cut for the differential bandwidth.
xrcs CSS CTAIL VSS sky130_fd_pr__res_high_po w=0.5 l=90
xrcr CSR CTAIL VSS sky130_fd_pr__res_high_po w=0.5 l=90

* The diode's gate G is one nfet Vgs below its drain D through the follower. Without the
* shift D would sit one pfet Vsg below VDD and the pair would leave saturation at VCM = 1.27 V.
* The follower carries none of the diode's current, so the loads turn fully off at low CMS.
xmd D G VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gm/ID 20 at L=1 (nfet_L1 table): 0.3 uA/um, 2 uA
xmf VDD D G VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsh G NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The diode, the follower and the gate load of G form a local loop that rang without this
* bypass. With 2 pF it keeps 58 deg at ff_hot (a one-off deck with the loop opened at G).
xcsh D G sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* power-down
xmpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoffib IB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffg G PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffnb NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffx1 X1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoffx2 X2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MIM bottom plates of Cc (outputs) and of the bypass (G), 2.1% plus 5 fF lead as in stivra_lpf
Cbp_outp OUTP VSS 47f
Cbp_outn OUTN VSS 47f
Cbp_g G VSS 47f

* wire load estimates
* bias line runs to both output pfets
Cw_ib IB VSS 10f
Cw_x1 X1 VSS 5f
Cw_x2 X2 VSS 5f
Cw_vcmf VCMF VSS 5f

.ends stivra_lpf_opamp
