Stivra with the body tied to VSS: enable to the guard's power-down, charge into the body

.include $ROOT/spice/stivra.spice
.model stivra_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stivra_seq.vvp"]

VDD vdd 0 {vdd}
VVREF vref_source 0 {vref}
RVREF vref_source vref 1k
VCLK clk_source 0 PULSE(0 {vdd} 0 2n 2n 310.5n 625n)
RCLK clk_source clk 100
* EN stays high: the guard, not EN, must end the burst
VEN en_source 0 PWL(0 0 2u 0 2.002u {vdd})
REN en_source en 100
VLO lo 0 0
VHI hi 0 {vdd}
* OFS 15, AMP 7
XDUT vdd 0 clk en vref hi hi hi hi lo hi hi hi lo outp outn stivra

VMP outp load_p 0
RSP load_p mid_p 200
RBP mid_p body 1k
CBP mid_p body 10n
VMN outn load_n 0
RSN load_n mid_n 200
RBN mid_n body 1k
CBN mid_n body 10n
VBODY body 0 0

* the main bench's coarse steps
.options klu xtrtol=3 chgtol=1e-13

.control
save i(vbody) v(vdd) v(xdut.pd) v(xdut.fault)
tran 10n 100u 0 15n
let half = v(vdd)[0]/2
meas tran t_fault when v(xdut.fault)=$&half rise=1
meas tran t_pd when v(xdut.pd)=$&half rise=1 td=10u
meas tran q_body integ i(vbody) from=2u to=100u
meas tran i_enabled avg i(vbody) from=2u to=$&t_pd
meas tran i_after avg i(vbody) from=90u to=100u
meas tran pd_end find v(xdut.pd) at=100u
let en_to_pd_us = (t_pd - 2u)*1e6
let en_to_fault_us = (t_fault - 2u)*1e6
let q_body_nc = q_body*1e9
let i_enabled_ua = i_enabled*1e6
let i_after_na = abs(i_after)*1e9
echo "en_to_fault_us = $&en_to_fault_us"
echo "en_to_pd_us = $&en_to_pd_us"
echo "q_body_nc = $&q_body_nc"
echo "i_body_enabled_ua = $&i_enabled_ua"
echo "i_body_after_na = $&i_after_na"
echo "pd_at_end_v = $&pd_end"
.endc
.end
