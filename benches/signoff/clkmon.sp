* scgen clock monitor: power-on reset on 1 us and 1 ms supply ramps, and the timeout after the clock stops
.param pdlev=1 tramp=1u slow=0

* supply ramp
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VREFS vrefs 0 {vref}
RREF vrefs vref 1k

* bias block as at the top, off while PD is high, its other outputs into the diodes of the
* filters and core
XBIAS vdd 0 pd ib ib_lpf1 ib_lpf2 ib_core stivra_bias
XLLPF1 ib_lpf1 ib_lpf1 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87
XLLPF2 ib_lpf2 ib_lpf2 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87
XLCORE ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* static lines: PD and RST from the sequencer's idle state, every segment idle
RPD vpd pd 1k
EPD vpd 0 vdd 0 {pdlev}
RRST vdd rst 1k
RHI vdd hi 1k
RLO lo 0 1k

* clock through 1 kOhm and a kit buffer on the same supply, last edge at 11.876 us
VCLK sclk stop PWL(0 0 312.5n 0 313.5n {vdd*(1-slow)} 625.0n {vdd*(1-slow)} 626.0n 0 937.5n 0 938.5n {vdd*(1-slow)} 1250.0n {vdd*(1-slow)}
+ 1251.0n 0 1562.5n 0 1563.5n {vdd*(1-slow)} 1875.0n {vdd*(1-slow)} 1876.0n 0 2187.5n 0 2188.5n {vdd*(1-slow)} 2500.0n {vdd*(1-slow)}
+ 2501.0n 0 2812.5n 0 2813.5n {vdd*(1-slow)} 3125.0n {vdd*(1-slow)} 3126.0n 0 3437.5n 0 3438.5n {vdd*(1-slow)} 3750.0n {vdd*(1-slow)}
+ 3751.0n 0 4062.5n 0 4063.5n {vdd*(1-slow)} 4375.0n {vdd*(1-slow)} 4376.0n 0 4687.5n 0 4688.5n {vdd*(1-slow)} 5000.0n {vdd*(1-slow)}
+ 5001.0n 0 5312.5n 0 5313.5n {vdd*(1-slow)} 5625.0n {vdd*(1-slow)} 5626.0n 0 5937.5n 0 5938.5n {vdd*(1-slow)} 6250.0n {vdd*(1-slow)}
+ 6251.0n 0 6562.5n 0 6563.5n {vdd*(1-slow)} 6875.0n {vdd*(1-slow)} 6876.0n 0 7187.5n 0 7188.5n {vdd*(1-slow)} 7500.0n {vdd*(1-slow)}
+ 7501.0n 0 7812.5n 0 7813.5n {vdd*(1-slow)} 8125.0n {vdd*(1-slow)} 8126.0n 0 8437.5n 0 8438.5n {vdd*(1-slow)} 8750.0n {vdd*(1-slow)}
+ 8751.0n 0 9062.5n 0 9063.5n {vdd*(1-slow)} 9375.0n {vdd*(1-slow)} 9376.0n 0 9687.5n 0 9688.5n {vdd*(1-slow)} 10000.0n {vdd*(1-slow)}
+ 10001.0n 0 10312.5n 0 10313.5n {vdd*(1-slow)} 10625.0n {vdd*(1-slow)} 10626.0n 0 10937.5n 0 10938.5n {vdd*(1-slow)} 11250.0n
+ {vdd*(1-slow)} 11251.0n 0 11562.5n 0 11563.5n {vdd*(1-slow)} 11875.0n {vdd*(1-slow)} 11876.0n 0)
* a clock that keeps running, for the slow ramp
VCLKS stop 0 PULSE(0 {vdd*slow} 0 1n 1n 311.5n 625n)
RCLK sclk bclk 1k
XBCLK bclk 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

XDUT vdd 0 vref ib pd rst clk lo lo lo lo
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ outp outn clk_lost stivra_scgen

CLP outp 0 0.3p
CLN outn 0 0.3p

* KLU: the same figures as the default solver, a quarter faster
.options klu

.control
save v(clk_lost) v(vdd) v(xdut.xmon.timer)
foreach lev 1 0
  alterparam pdlev = $lev
  reset
  tran 2n 24u 0 5n
  meas tran lost_end find v(clk_lost) at=1u
  meas tran vdd_end find v(vdd) at=1u
  meas tran tfall when v(clk_lost)=0.9 fall=1
  meas tran trise when v(clk_lost)=0.9 rise=1 from=11.876u
  let lost_frac = lost_end/vdd_end
  meas tran v_timer_release find v(xdut.xmon.timer) at=tfall
  meas tran v_timer_trip find v(xdut.xmon.timer) at=trise
  let tpor = (tfall - 1e-6)*1e6
  let tlost = (trise - 11.876e-6)*1e6
  if $lev = 1
    echo "clk_lost_at_ramp_end = $&lost_frac"
    echo "t_por_us = $&tpor"
    echo "t_lost_us = $&tlost"
  else
    echo "clk_lost_at_ramp_end_pd_low = $&lost_frac"
    echo "t_por_pd_low_us = $&tpor"
    echo "t_lost_pd_low_us = $&tlost"
  end
end

* slow ramp with the clock running: the reset must last until the supply detector lets go
alterparam pdlev = 1
alterparam tramp = 1m
alterparam slow = 1
reset
tran 5n 1.02m 0 20n
meas tran trelease when v(clk_lost)=0.5 fall=last
meas tran por_release_v find v(vdd) at=trelease
echo "por_release_v = $&por_release_v"
.endc
.end
