Stivra disabled: current out of each output once a burst has ended

.include $ROOT/spice/stivra.spice
.model stivra_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stivra_seq.vvp"]

VDD vdd 0 {vdd}
* VREF drops to 0 V after the first reading
VVREF vref_source 0 PWL(0 {vref} 72u {vref} 73u 0)
RVREF vref_source vref 1k
VCLK clk_source 0 PULSE(0 {vdd} 0 2n 2n 310.5n 625n)
RCLK clk_source clk 100
* one burst, then the sequencer finishes the period and the drain and powers down
VEN en_source 0 PWL(0 0 2u 0 2.002u {vdd} 30u {vdd} 30.002u 0)
REN en_source en 100
VLO lo 0 0
VHI hi 0 {vdd}
XDUT vdd 0 clk en vref hi hi hi hi lo hi hi hi lo outp outn stivra

VMP outp load_p 0
RSP load_p mid_p 200
RBP mid_p body 1k
CBP mid_p body 10n
VMN outn load_n 0
RSN load_n mid_n 200
RBN mid_n body 1k
CBN mid_n body 10n
* body held at 0.9 V so that each output sees a level
VBODY body 0 0.9

* KLU runs a quarter faster, and at tt it read i_off_na within 0.006 nA of the default solver.
* xtrtol=3, chgtol=1e-13 and a 15 ns step read 2.354 nA at tt against 2.355 nA with KLU
* alone, in 0.57 of the time. They move SFDR (make solver-study), which this bench doesn't read
.options klu xtrtol=3 chgtol=1e-13

.control
save i(vmp) i(vmn) v(xdut.pd)
tran 10n 82u 0 15n
meas tran pd_idle find v(xdut.pd) at=70u
* read with VREF present, then at 0 V
meas tran p_vref find i(vmp) at=70u
meas tran n_vref find i(vmn) at=70u
meas tran p_zero find i(vmp) at=82u
meas tran n_zero find i(vmn) at=82u
let off_vref = 1e9 * max(abs(p_vref), abs(n_vref))
let off_zero = 1e9 * max(abs(p_zero), abs(n_zero))
echo "pd_at_read = $&pd_idle"
echo "i_off_na = $&off_vref"
echo "i_off_na = $&off_zero"
.endc
.end
