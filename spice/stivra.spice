* stivra: top netlist

* stivra_analog: every analog block of the macro and the wiring between them, driven by the
* sequencer's buffered lines

.subckt stivra_analog VDD VSS VREF CLK EN RST PD OFS0 OFS1 OFS2 OFS3 OFS4 AMP0 AMP1 AMP2 AMP3
+ ACTP0 ACTP1 ACTP2 ACTP3 ACTP4 ACTP5 ACTP6 ACTP7 IDLEP0 IDLEP1 IDLEP2 IDLEP3 IDLEP4 IDLEP5 IDLEP6 IDLEP7 ACTN0 ACTN1 ACTN2 ACTN3 ACTN4 ACTN5 ACTN6 ACTN7 IDLEN0 IDLEN1 IDLEN2 IDLEN3 IDLEN4 IDLEN5 IDLEN6 IDLEN7
+ OUTP OUTN CLK_LOST FAULT

* analog chain
XBIAS VDD VSS PD ib_scgen ib_lpf1 ib_lpf2 ib_core stivra_bias
XSCGEN VDD VSS VREF ib_scgen PD RST CLK AMP0 AMP1 AMP2 AMP3
+ ACTP0 ACTP1 ACTP2 ACTP3 ACTP4 ACTP5 ACTP6 ACTP7 IDLEP0 IDLEP1 IDLEP2 IDLEP3 IDLEP4 IDLEP5 IDLEP6 IDLEP7 ACTN0 ACTN1 ACTN2 ACTN3 ACTN4 ACTN5 ACTN6 ACTN7 IDLEN0 IDLEN1 IDLEN2 IDLEN3 IDLEN4 IDLEN5 IDLEN6 IDLEN7 gen_p gen_n CLK_LOST stivra_scgen
XLPF1 VDD VSS ib_lpf1 PD VREF gen_p gen_n lpf1_p lpf1_n stivra_lpf
XLPF2 VDD VSS ib_lpf2 PD vcmd lpf1_p lpf1_n lpf2_p lpf2_n stivra_lpf
XCORE VDD VSS VREF ib_core PD lpf2_p lpf2_n vcmd OFS0 OFS1 OFS2 OFS3 OFS4 OUTP OUTN stivra_core

* output guard, biased from the core's input diode
XGUARD VDD VSS PD EN ib_core OUTP OUTN FAULT stivra_guard

* wiring between blocks, about 200 um a net
Cw_gen_p gen_p VSS 20f
Cw_gen_n gen_n VSS 20f
Cw_lpf1_p lpf1_p VSS 20f
Cw_lpf1_n lpf1_n VSS 20f
Cw_lpf2_p lpf2_p VSS 20f
Cw_lpf2_n lpf2_n VSS 20f
* VCMD also runs along the core's reference branch
Cw_vcmd vcmd VSS 120f
* outputs, about 1 mm from the core to the macro edge
Cw_outp OUTP VSS 200f
Cw_outn OUTN VSS 200f
Cw_pd PD VSS 40f
Cw_rst RST VSS 20f
Cw_fault FAULT VSS 20f
.ends stivra_analog

.subckt stivra VDD VSS CLK EN VREF OFS0 OFS1 OFS2 OFS3 OFS4 AMP0 AMP1 AMP2 AMP3 OUTP OUTN

* input buffers
XBCLK CLK VSS VSS VDD VDD clk_i sky130_fd_sc_hd__clkbuf_2
XBEN EN VSS VSS VDD VDD en_i sky130_fd_sc_hd__buf_2

* sequencer, co-simulated in Icarus
* The deck defines stivra_seq_model (d_cosim) with the path of the compiled sequencer.
.model stivra_bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model stivra_bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
AIN [clk_i en_i clk_lost fault] [d_clk d_en d_clk_lost d_fault] stivra_bridge_in
ASEQ [d_clk d_en d_clk_lost d_fault] [d_actp0 d_actp1 d_actp2 d_actp3 d_actp4 d_actp5 d_actp6 d_actp7 d_idlep0 d_idlep1 d_idlep2 d_idlep3 d_idlep4 d_idlep5 d_idlep6 d_idlep7 d_actn0 d_actn1 d_actn2 d_actn3 d_actn4 d_actn5 d_actn6 d_actn7 d_idlen0 d_idlen1 d_idlen2 d_idlen3 d_idlen4 d_idlen5 d_idlen6 d_idlen7 d_rst d_pd] stivra_seq_model
AOUT [d_actp0 d_actp1 d_actp2 d_actp3 d_actp4 d_actp5 d_actp6 d_actp7 d_idlep0 d_idlep1 d_idlep2 d_idlep3 d_idlep4 d_idlep5 d_idlep6 d_idlep7 d_actn0 d_actn1 d_actn2 d_actn3 d_actn4 d_actn5 d_actn6 d_actn7 d_idlen0 d_idlen1 d_idlen2 d_idlen3 d_idlen4 d_idlen5 d_idlen6 d_idlen7 d_rst d_pd] [l_actp0 l_actp1 l_actp2 l_actp3 l_actp4 l_actp5 l_actp6 l_actp7 l_idlep0 l_idlep1 l_idlep2 l_idlep3 l_idlep4 l_idlep5 l_idlep6 l_idlep7 l_actn0 l_actn1 l_actn2 l_actn3 l_actn4 l_actn5 l_actn6 l_actn7 l_idlen0 l_idlen1 l_idlen2 l_idlen3 l_idlen4 l_idlen5 l_idlen6 l_idlen7 l_rst l_pd] stivra_bridge_out

* switch drivers
XBACTP0 l_actp0 VSS VSS VDD VDD ACTP0 sky130_fd_sc_hd__buf_2
XBACTP1 l_actp1 VSS VSS VDD VDD ACTP1 sky130_fd_sc_hd__buf_2
XBACTP2 l_actp2 VSS VSS VDD VDD ACTP2 sky130_fd_sc_hd__buf_2
XBACTP3 l_actp3 VSS VSS VDD VDD ACTP3 sky130_fd_sc_hd__buf_2
XBACTP4 l_actp4 VSS VSS VDD VDD ACTP4 sky130_fd_sc_hd__buf_2
XBACTP5 l_actp5 VSS VSS VDD VDD ACTP5 sky130_fd_sc_hd__buf_2
XBACTP6 l_actp6 VSS VSS VDD VDD ACTP6 sky130_fd_sc_hd__buf_2
XBACTP7 l_actp7 VSS VSS VDD VDD ACTP7 sky130_fd_sc_hd__buf_2
XBIDLEP0 l_idlep0 VSS VSS VDD VDD IDLEP0 sky130_fd_sc_hd__buf_2
XBIDLEP1 l_idlep1 VSS VSS VDD VDD IDLEP1 sky130_fd_sc_hd__buf_2
XBIDLEP2 l_idlep2 VSS VSS VDD VDD IDLEP2 sky130_fd_sc_hd__buf_2
XBIDLEP3 l_idlep3 VSS VSS VDD VDD IDLEP3 sky130_fd_sc_hd__buf_2
XBIDLEP4 l_idlep4 VSS VSS VDD VDD IDLEP4 sky130_fd_sc_hd__buf_2
XBIDLEP5 l_idlep5 VSS VSS VDD VDD IDLEP5 sky130_fd_sc_hd__buf_2
XBIDLEP6 l_idlep6 VSS VSS VDD VDD IDLEP6 sky130_fd_sc_hd__buf_2
XBIDLEP7 l_idlep7 VSS VSS VDD VDD IDLEP7 sky130_fd_sc_hd__buf_2
XBACTN0 l_actn0 VSS VSS VDD VDD ACTN0 sky130_fd_sc_hd__buf_2
XBACTN1 l_actn1 VSS VSS VDD VDD ACTN1 sky130_fd_sc_hd__buf_2
XBACTN2 l_actn2 VSS VSS VDD VDD ACTN2 sky130_fd_sc_hd__buf_2
XBACTN3 l_actn3 VSS VSS VDD VDD ACTN3 sky130_fd_sc_hd__buf_2
XBACTN4 l_actn4 VSS VSS VDD VDD ACTN4 sky130_fd_sc_hd__buf_2
XBACTN5 l_actn5 VSS VSS VDD VDD ACTN5 sky130_fd_sc_hd__buf_2
XBACTN6 l_actn6 VSS VSS VDD VDD ACTN6 sky130_fd_sc_hd__buf_2
XBACTN7 l_actn7 VSS VSS VDD VDD ACTN7 sky130_fd_sc_hd__buf_2
XBIDLEN0 l_idlen0 VSS VSS VDD VDD IDLEN0 sky130_fd_sc_hd__buf_2
XBIDLEN1 l_idlen1 VSS VSS VDD VDD IDLEN1 sky130_fd_sc_hd__buf_2
XBIDLEN2 l_idlen2 VSS VSS VDD VDD IDLEN2 sky130_fd_sc_hd__buf_2
XBIDLEN3 l_idlen3 VSS VSS VDD VDD IDLEN3 sky130_fd_sc_hd__buf_2
XBIDLEN4 l_idlen4 VSS VSS VDD VDD IDLEN4 sky130_fd_sc_hd__buf_2
XBIDLEN5 l_idlen5 VSS VSS VDD VDD IDLEN5 sky130_fd_sc_hd__buf_2
XBIDLEN6 l_idlen6 VSS VSS VDD VDD IDLEN6 sky130_fd_sc_hd__buf_2
XBIDLEN7 l_idlen7 VSS VSS VDD VDD IDLEN7 sky130_fd_sc_hd__buf_2
XBRST l_rst VSS VSS VDD VDD rst sky130_fd_sc_hd__buf_2
XBPD l_pd VSS VSS VDD VDD pd sky130_fd_sc_hd__buf_2

* analog blocks
XANALOG VDD VSS VREF clk_i en_i rst pd OFS0 OFS1 OFS2 OFS3 OFS4 AMP0 AMP1 AMP2 AMP3
+ ACTP0 ACTP1 ACTP2 ACTP3 ACTP4 ACTP5 ACTP6 ACTP7 IDLEP0 IDLEP1 IDLEP2 IDLEP3 IDLEP4 IDLEP5 IDLEP6 IDLEP7 ACTN0 ACTN1 ACTN2 ACTN3 ACTN4 ACTN5 ACTN6 ACTN7 IDLEN0 IDLEN1 IDLEN2 IDLEN3 IDLEN4 IDLEN5 IDLEN6 IDLEN7
+ OUTP OUTN clk_lost fault stivra_analog
.ends stivra
