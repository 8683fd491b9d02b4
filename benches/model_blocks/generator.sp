Stivra model parameters: generator steps and settling, loaded by both filter sections

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RVREF vref_src vref 1k
VCLK clk_source 0 PULSE(0 {vdd} {clock_delay} 2n 2n {clock_ns/2 - 2n} {clock_ns})
RCLK clk_source clk 100

* the sequencer's lines as the RTL drives them, through the top's buffers
*LINES*

XBIAS vdd 0 pd ib_scgen ib_lpf1 ib_lpf2 ib_core stivra_bias
XSCGEN vdd 0 vref ib_scgen pd rst clk amp0 amp1 amp2 amp3
+ actp0 actp1 actp2 actp3 actp4 actp5 actp6 actp7 idlep0 idlep1 idlep2 idlep3 idlep4 idlep5 idlep6 idlep7
+ actn0 actn1 actn2 actn3 actn4 actn5 actn6 actn7 idlen0 idlen1 idlen2 idlen3 idlen4 idlen5 idlen6 idlen7
+ gen_p gen_n clk_lost stivra_scgen
XLPF1 vdd 0 ib_lpf1 pd vref gen_p gen_n lpf1_p lpf1_n stivra_lpf
XLPF2 vdd 0 ib_lpf2 pd vcmd lpf1_p lpf1_n lpf2_p lpf2_n stivra_lpf

* the core's bias input and its VCMD, near 1.28 V
Xibcore ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
VCMD vcmd_source 0 {1.42*vref}
RCMD vcmd_source vcmd 1k

* wiring, as in the top netlist
Cw_gen_p gen_p 0 20f
Cw_gen_n gen_n 0 20f
Cw_lpf1_p lpf1_p 0 20f
Cw_lpf1_n lpf1_n 0 20f

* AMP code
VAMP0 amp0 0 {vdd*(amp-2*floor(amp/2))}
VAMP1 amp1 0 {vdd*(floor(amp/2)-2*floor(amp/4))}
VAMP2 amp2 0 {vdd*(floor(amp/4)-2*floor(amp/8))}
VAMP3 amp3 0 {vdd*floor(amp/8)}

.options klu
.tran 1n {stop} 0 2n
.control
save v(gen_p) v(gen_n) v(rst)
run
set wr_singlescale
set wr_vecnames
wrdata generator.dat v(gen_p) v(gen_n) v(rst)
.endc
.end
