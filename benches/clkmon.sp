* scgen clock monitor: power-on reset during a 1 us supply ramp, then the timeout after the clock stops
.param pdlev=1

* supply ramp, bias only while PD is low
VDD vdd 0 PWL(0 0 1u {vdd})
VREFS vrefs 0 {vref}
RREF vrefs vref 1k
IB vdd ib {10u*(1-pdlev)}

* static lines: PD and RST from the sequencer's idle state, every segment idle
RPD vpd pd 1k
EPD vpd 0 vdd 0 {pdlev}
RRST vdd rst 1k
RHI vdd hi 1k
RLO lo 0 1k

* clock through 1 kOhm and a kit buffer on the same supply, last edge at 11.876 us
VCLK sclk 0 PWL(0 0 312.5n 0 313.5n {vdd} 625.0n {vdd} 626.0n 0 937.5n 0 938.5n {vdd} 1250.0n {vdd}
+ 1251.0n 0 1562.5n 0 1563.5n {vdd} 1875.0n {vdd} 1876.0n 0 2187.5n 0 2188.5n {vdd} 2500.0n {vdd}
+ 2501.0n 0 2812.5n 0 2813.5n {vdd} 3125.0n {vdd} 3126.0n 0 3437.5n 0 3438.5n {vdd} 3750.0n {vdd}
+ 3751.0n 0 4062.5n 0 4063.5n {vdd} 4375.0n {vdd} 4376.0n 0 4687.5n 0 4688.5n {vdd} 5000.0n {vdd}
+ 5001.0n 0 5312.5n 0 5313.5n {vdd} 5625.0n {vdd} 5626.0n 0 5937.5n 0 5938.5n {vdd} 6250.0n {vdd}
+ 6251.0n 0 6562.5n 0 6563.5n {vdd} 6875.0n {vdd} 6876.0n 0 7187.5n 0 7188.5n {vdd} 7500.0n {vdd}
+ 7501.0n 0 7812.5n 0 7813.5n {vdd} 8125.0n {vdd} 8126.0n 0 8437.5n 0 8438.5n {vdd} 8750.0n {vdd}
+ 8751.0n 0 9062.5n 0 9063.5n {vdd} 9375.0n {vdd} 9376.0n 0 9687.5n 0 9688.5n {vdd} 10000.0n {vdd}
+ 10001.0n 0 10312.5n 0 10313.5n {vdd} 10625.0n {vdd} 10626.0n 0 10937.5n 0 10938.5n {vdd} 11250.0n
+ {vdd} 11251.0n 0 11562.5n 0 11563.5n {vdd} 11875.0n {vdd} 11876.0n 0)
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
.endc
.end
