* stivra_lpf: first-order active-RC low-pass section, 125 kHz, gain 1

.include stivra_lpf_opamp.spice

* 1 MOhm in four straight segments of 787 um2
* lpf1's input resistors load the generator's output, and at 1 MOhm they let its
* folded cascode reach 54 dB of loop gain.
* Narrower poly spreads more over the kit's resistor corners: at W=0.5 the two sections'
* gain at 50 kHz moved 0.8% more between the passive crossings than at W=1.
* The segments carry the poly's own capacitance along the resistor, which as one lumped
* pair at its ends would hide the pole shift of the distributed line.
.subckt stivra_lpf_r A B VSS
xs1 A N1 VSS sky130_fd_pr__res_high_po w=1 l=786.6
xs2 N1 N2 VSS sky130_fd_pr__res_high_po w=1 l=786.6
xs3 N2 N3 VSS sky130_fd_pr__res_high_po w=1 l=786.6
xs4 N3 B VSS sky130_fd_pr__res_high_po w=1 l=786.6
.ends stivra_lpf_r

* Passives sit in their own cell so that a testbench can open the loop between the
* op-amp outputs and everything they drive.
.subckt stivra_lpf_rc VSS INP INN SUMP SUMN OUTP OUTN CMS

* input resistors, 1 MOhm each
xr1p INP SUMN VSS stivra_lpf_r
xr1n INN SUMP VSS stivra_lpf_r

* feedback, 1 MOhm parallel C2 for the 125 kHz pole
xr2p OUTN SUMN VSS stivra_lpf_r
xr2n OUTP SUMP VSS stivra_lpf_r
xc2p SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=25.31 l=25.31
xc2n SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=25.31 l=25.31

* output common-mode sense, 300 kOhm per side
xrcmp OUTP CMS VSS sky130_fd_pr__res_high_po w=0.5 l=460
xrcmn OUTN CMS VSS sky130_fd_pr__res_high_po w=0.5 l=460
xccmp CMS OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccmn CMS OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* MIM bottom plates, estimated until drawn
* Metal3 over a metal1 floor (34.5 aF/um2 and 54.8 aF/um of edge in the kit's Magic
* extraction rules) gives 2.1% of each MIM, plus 5 fF of lead. C2 and the sense
* capacitor both have their bottom plate on the output.
Cbp_outp OUTP VSS 35f
Cbp_outn OUTN VSS 35f

* wire load estimates
* outputs run to the next stage across the macro
Cw_outp OUTP VSS 20f
Cw_outn OUTN VSS 20f
Cw_sump SUMP VSS 10f
Cw_sumn SUMN VSS 10f
Cw_cms CMS VSS 5f

.ends stivra_lpf_rc

.subckt stivra_lpf VDD VSS IB PD VCM INP INN OUTP OUTN

xrc VSS INP INN SUMP SUMN OUTP OUTN CMS stivra_lpf_rc

* The op-amp outputs are crossed here, so the section is non-inverting at DC
* (OUTP - OUTN follows INP - INN).
xamp VDD VSS IB PD VCM CMS SUMP SUMN OUTN OUTP stivra_lpf_opamp

.ends stivra_lpf
