Stivra disabled: current out of each output once a burst has ended

.include $ROOT/spice/stivra.spice
.model stivra_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stivra_seq.vvp"]

VDD vdd 0 {vdd}
* VREF drops to 0 V after the first reading
VVREF vref_source 0 PWL(0 {vref} 100u {vref} 101u 0)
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

* KLU with the main bench's coarse step control (xtrtol 3, chgtol 1e-13, 15 ns) all through.
* It moves SFDR (make solver-study), which this bench doesn't read. A 60 ns step read the
* same averages within 0.001 nA at tt and saved only a tenth of the time.
.options klu xtrtol=3 chgtol=1e-13

.control
save i(vmp) i(vmn) v(xdut.pd) v(vdd)
tran 10n 112.5u 0 15n

* PD rises near 64 us, after the period and the drain. Each reading averages eight clocks
* once the load's 10 us tail has decayed about 20 times (0.08 nA at tt), then again from
* 6.5 us after VREF has dropped.
meas tran p_vref avg i(vmp) from=95u to=100u
meas tran n_vref avg i(vmn) from=95u to=100u
meas tran p_zero avg i(vmp) from=107.5u to=112.5u
meas tran n_zero avg i(vmn) from=107.5u to=112.5u
meas tran pd_min min v(xdut.pd) from=95u to=112.5u
meas tran vdd_read find v(vdd) at=95u
let off_vref = 1e9 * max(abs(p_vref), abs(n_vref))
let off_zero = 1e9 * max(abs(p_zero), abs(n_zero))
let pd_frac = pd_min / vdd_read
echo "pd_at_read = $&pd_frac"

* A macro that is not powered down by then prints no i_off_na, so its row fails.
if pd_frac > 0.9
  echo "i_off_na = $&off_vref"
  echo "i_off_na = $&off_zero"
else
  echo "off bench: PD low at the reading"
end
.endc
.end
