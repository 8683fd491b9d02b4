* stivra_lpf: first-order active-RC low-pass section, 125 kHz, gain 1

.include stivra_lpf_opamp.spice

* Passives sit in their own cell so that a testbench can open the loop between the
* op-amp outputs and everything they drive.
.subckt stivra_lpf_rc VSS INP INN SUMP SUMN OUTP OUTN CMS

* input resistors, 200 kOhm and 614 um2 each
xr1p INP SUMN VSS sky130_fd_pr__res_high_po w=1 l=614.5
xr1n INN SUMP VSS sky130_fd_pr__res_high_po w=1 l=614.5

* feedback, 200 kOhm parallel 6.36 pF for the 125 kHz pole
xr2p OUTN SUMN VSS sky130_fd_pr__res_high_po w=1 l=614.5
xr2n OUTP SUMP VSS sky130_fd_pr__res_high_po w=1 l=614.5
xc2p SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=56.25 l=56.25
xc2n SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=56.25 l=56.25

* output common-mode sense, 300 kOhm per side
xrcmp OUTP CMS VSS sky130_fd_pr__res_high_po w=0.5 l=460
xrcmn OUTN CMS VSS sky130_fd_pr__res_high_po w=0.5 l=460
xccmp CMS OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccmn CMS OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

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
