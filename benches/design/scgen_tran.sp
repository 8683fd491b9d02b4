* scgen transient: the full 32-step sequence at 1.6 MHz, AMP code 7, then codes 0 and 15
.param tck=625n t0=2u amp=7
.param tstop={t0+4*32*tck}

* supplies and bias
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 1k
IB vddb ib 10u
VPD spd 0 0
RPD spd pd 1k

* lpf1 input resistors, 1 MOhm in four segments to a node held at VREF, plus wiring
VLOAD vload 0 {vref}
XRLP1 outp lp1 0 sky130_fd_pr__res_high_po w=1 l=786.6
XRLP2 lp1 lp2 0 sky130_fd_pr__res_high_po w=1 l=786.6
XRLP3 lp2 lp3 0 sky130_fd_pr__res_high_po w=1 l=786.6
XRLP4 lp3 vload 0 sky130_fd_pr__res_high_po w=1 l=786.6
XRLN1 outn ln1 0 sky130_fd_pr__res_high_po w=1 l=786.6
XRLN2 ln1 ln2 0 sky130_fd_pr__res_high_po w=1 l=786.6
XRLN3 ln2 ln3 0 sky130_fd_pr__res_high_po w=1 l=786.6
XRLN4 ln3 vload 0 sky130_fd_pr__res_high_po w=1 l=786.6
CLP outp 0 0.3p
CLN outn 0 0.3p

* AMP code, static
VAMP0 samp0 0 {vdd*(amp-2*floor(amp/2))}
VAMP1 samp1 0 {vdd*(floor(amp/2)-2*floor(amp/4))}
VAMP2 samp2 0 {vdd*(floor(amp/4)-2*floor(amp/8))}
VAMP3 samp3 0 {vdd*floor(amp/8)}
RAMP0 samp0 amp0 1k
RAMP1 samp1 amp1 1k
RAMP2 samp2 amp2 1k
RAMP3 samp3 amp3 1k

* sequencer lines: clock, reset, then act and idle of each segment, each through 1 kOhm and a kit buffer
VCLK sclk 0 PULSE(0 {vdd} {t0} 1n 1n {0.5*tck-1n} {tck})
VRST srst 0 PULSE({vdd} 0 {t0+0.5*tck} 1n 1n {15.5*tck} {16*tck})
VACTP0 sactp0 0 PULSE(0 {vdd} {t0+1*tck} 1n 1n {14.5*tck} {32*tck})
VIDLEP0 sidlep0 0 PULSE({vdd} 0 {t0+0.5*tck} 1n 1n {15.5*tck} {32*tck})
VACTP1 sactp1 0 PULSE(0 {vdd} {t0+2*tck} 1n 1n {12.5*tck} {32*tck})
VIDLEP1 sidlep1 0 PULSE({vdd} 0 {t0+1.5*tck} 1n 1n {13.5*tck} {32*tck})
VACTP2 sactp2 0 PULSE(0 {vdd} {t0+3*tck} 1n 1n {10.5*tck} {32*tck})
VIDLEP2 sidlep2 0 PULSE({vdd} 0 {t0+2.5*tck} 1n 1n {11.5*tck} {32*tck})
VACTP3 sactp3 0 PULSE(0 {vdd} {t0+4*tck} 1n 1n {8.5*tck} {32*tck})
VIDLEP3 sidlep3 0 PULSE({vdd} 0 {t0+3.5*tck} 1n 1n {9.5*tck} {32*tck})
VACTP4 sactp4 0 PULSE(0 {vdd} {t0+5*tck} 1n 1n {6.5*tck} {32*tck})
VIDLEP4 sidlep4 0 PULSE({vdd} 0 {t0+4.5*tck} 1n 1n {7.5*tck} {32*tck})
VACTP5 sactp5 0 PULSE(0 {vdd} {t0+6*tck} 1n 1n {4.5*tck} {32*tck})
VIDLEP5 sidlep5 0 PULSE({vdd} 0 {t0+5.5*tck} 1n 1n {5.5*tck} {32*tck})
VACTP6 sactp6 0 PULSE(0 {vdd} {t0+7*tck} 1n 1n {2.5*tck} {32*tck})
VIDLEP6 sidlep6 0 PULSE({vdd} 0 {t0+6.5*tck} 1n 1n {3.5*tck} {32*tck})
VACTP7 sactp7 0 PULSE(0 {vdd} {t0+8*tck} 1n 1n {0.5*tck} {32*tck})
VIDLEP7 sidlep7 0 PULSE({vdd} 0 {t0+7.5*tck} 1n 1n {1.5*tck} {32*tck})
VACTN0 sactn0 0 PULSE(0 {vdd} {t0+17*tck} 1n 1n {14.5*tck} {32*tck})
VIDLEN0 sidlen0 0 PULSE({vdd} 0 {t0+16.5*tck} 1n 1n {15.5*tck} {32*tck})
VACTN1 sactn1 0 PULSE(0 {vdd} {t0+18*tck} 1n 1n {12.5*tck} {32*tck})
VIDLEN1 sidlen1 0 PULSE({vdd} 0 {t0+17.5*tck} 1n 1n {13.5*tck} {32*tck})
VACTN2 sactn2 0 PULSE(0 {vdd} {t0+19*tck} 1n 1n {10.5*tck} {32*tck})
VIDLEN2 sidlen2 0 PULSE({vdd} 0 {t0+18.5*tck} 1n 1n {11.5*tck} {32*tck})
VACTN3 sactn3 0 PULSE(0 {vdd} {t0+20*tck} 1n 1n {8.5*tck} {32*tck})
VIDLEN3 sidlen3 0 PULSE({vdd} 0 {t0+19.5*tck} 1n 1n {9.5*tck} {32*tck})
VACTN4 sactn4 0 PULSE(0 {vdd} {t0+21*tck} 1n 1n {6.5*tck} {32*tck})
VIDLEN4 sidlen4 0 PULSE({vdd} 0 {t0+20.5*tck} 1n 1n {7.5*tck} {32*tck})
VACTN5 sactn5 0 PULSE(0 {vdd} {t0+22*tck} 1n 1n {4.5*tck} {32*tck})
VIDLEN5 sidlen5 0 PULSE({vdd} 0 {t0+21.5*tck} 1n 1n {5.5*tck} {32*tck})
VACTN6 sactn6 0 PULSE(0 {vdd} {t0+23*tck} 1n 1n {2.5*tck} {32*tck})
VIDLEN6 sidlen6 0 PULSE({vdd} 0 {t0+22.5*tck} 1n 1n {3.5*tck} {32*tck})
VACTN7 sactn7 0 PULSE(0 {vdd} {t0+24*tck} 1n 1n {0.5*tck} {32*tck})
VIDLEN7 sidlen7 0 PULSE({vdd} 0 {t0+23.5*tck} 1n 1n {1.5*tck} {32*tck})

RCLK sclk bclk 1k
XBCLK bclk 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
RRST srst brst 1k
XBRST brst 0 0 vddb vddb rst sky130_fd_sc_hd__buf_2
RACTP0 sactp0 bactp0 1k
XBACTP0 bactp0 0 0 vddb vddb actp0 sky130_fd_sc_hd__buf_2
RACTP1 sactp1 bactp1 1k
XBACTP1 bactp1 0 0 vddb vddb actp1 sky130_fd_sc_hd__buf_2
RACTP2 sactp2 bactp2 1k
XBACTP2 bactp2 0 0 vddb vddb actp2 sky130_fd_sc_hd__buf_2
RACTP3 sactp3 bactp3 1k
XBACTP3 bactp3 0 0 vddb vddb actp3 sky130_fd_sc_hd__buf_2
RACTP4 sactp4 bactp4 1k
XBACTP4 bactp4 0 0 vddb vddb actp4 sky130_fd_sc_hd__buf_2
RACTP5 sactp5 bactp5 1k
XBACTP5 bactp5 0 0 vddb vddb actp5 sky130_fd_sc_hd__buf_2
RACTP6 sactp6 bactp6 1k
XBACTP6 bactp6 0 0 vddb vddb actp6 sky130_fd_sc_hd__buf_2
RACTP7 sactp7 bactp7 1k
XBACTP7 bactp7 0 0 vddb vddb actp7 sky130_fd_sc_hd__buf_2
RACTN0 sactn0 bactn0 1k
XBACTN0 bactn0 0 0 vddb vddb actn0 sky130_fd_sc_hd__buf_2
RACTN1 sactn1 bactn1 1k
XBACTN1 bactn1 0 0 vddb vddb actn1 sky130_fd_sc_hd__buf_2
RACTN2 sactn2 bactn2 1k
XBACTN2 bactn2 0 0 vddb vddb actn2 sky130_fd_sc_hd__buf_2
RACTN3 sactn3 bactn3 1k
XBACTN3 bactn3 0 0 vddb vddb actn3 sky130_fd_sc_hd__buf_2
RACTN4 sactn4 bactn4 1k
XBACTN4 bactn4 0 0 vddb vddb actn4 sky130_fd_sc_hd__buf_2
RACTN5 sactn5 bactn5 1k
XBACTN5 bactn5 0 0 vddb vddb actn5 sky130_fd_sc_hd__buf_2
RACTN6 sactn6 bactn6 1k
XBACTN6 bactn6 0 0 vddb vddb actn6 sky130_fd_sc_hd__buf_2
RACTN7 sactn7 bactn7 1k
XBACTN7 bactn7 0 0 vddb vddb actn7 sky130_fd_sc_hd__buf_2
RIDLEP0 sidlep0 bidlep0 1k
XBIDLEP0 bidlep0 0 0 vddb vddb idlep0 sky130_fd_sc_hd__buf_2
RIDLEP1 sidlep1 bidlep1 1k
XBIDLEP1 bidlep1 0 0 vddb vddb idlep1 sky130_fd_sc_hd__buf_2
RIDLEP2 sidlep2 bidlep2 1k
XBIDLEP2 bidlep2 0 0 vddb vddb idlep2 sky130_fd_sc_hd__buf_2
RIDLEP3 sidlep3 bidlep3 1k
XBIDLEP3 bidlep3 0 0 vddb vddb idlep3 sky130_fd_sc_hd__buf_2
RIDLEP4 sidlep4 bidlep4 1k
XBIDLEP4 bidlep4 0 0 vddb vddb idlep4 sky130_fd_sc_hd__buf_2
RIDLEP5 sidlep5 bidlep5 1k
XBIDLEP5 bidlep5 0 0 vddb vddb idlep5 sky130_fd_sc_hd__buf_2
RIDLEP6 sidlep6 bidlep6 1k
XBIDLEP6 bidlep6 0 0 vddb vddb idlep6 sky130_fd_sc_hd__buf_2
RIDLEP7 sidlep7 bidlep7 1k
XBIDLEP7 bidlep7 0 0 vddb vddb idlep7 sky130_fd_sc_hd__buf_2
RIDLEN0 sidlen0 bidlen0 1k
XBIDLEN0 bidlen0 0 0 vddb vddb idlen0 sky130_fd_sc_hd__buf_2
RIDLEN1 sidlen1 bidlen1 1k
XBIDLEN1 bidlen1 0 0 vddb vddb idlen1 sky130_fd_sc_hd__buf_2
RIDLEN2 sidlen2 bidlen2 1k
XBIDLEN2 bidlen2 0 0 vddb vddb idlen2 sky130_fd_sc_hd__buf_2
RIDLEN3 sidlen3 bidlen3 1k
XBIDLEN3 bidlen3 0 0 vddb vddb idlen3 sky130_fd_sc_hd__buf_2
RIDLEN4 sidlen4 bidlen4 1k
XBIDLEN4 bidlen4 0 0 vddb vddb idlen4 sky130_fd_sc_hd__buf_2
RIDLEN5 sidlen5 bidlen5 1k
XBIDLEN5 bidlen5 0 0 vddb vddb idlen5 sky130_fd_sc_hd__buf_2
RIDLEN6 sidlen6 bidlen6 1k
XBIDLEN6 bidlen6 0 0 vddb vddb idlen6 sky130_fd_sc_hd__buf_2
RIDLEN7 sidlen7 bidlen7 1k
XBIDLEN7 bidlen7 0 0 vddb vddb idlen7 sky130_fd_sc_hd__buf_2

XDUT vdd 0 vref ib pd rst clk amp0 amp1 amp2 amp3
+ actp0 actp1 actp2 actp3 actp4 actp5 actp6 actp7
+ idlep0 idlep1 idlep2 idlep3 idlep4 idlep5 idlep6 idlep7
+ actn0 actn1 actn2 actn3 actn4 actn5 actn6 actn7
+ idlen0 idlen1 idlen2 idlen3 idlen4 idlen5 idlen6 idlen7
+ outp outn clk_lost stivra_scgen

.control
* measurement window: three whole periods after the first
save v(outp) v(outn) i(vdd) v(xdut.sump) v(xdut.sumn) v(vref)
let f0 = 50e3
let tck = 625e-9
let t1 = 2e-6 + 32*tck
let t2 = t1 + 3*32*tck
let width = t2 - t1
foreach code 7 0 15
  alterparam amp = $code
  reset
  tran 1n 82u 0 4n

  * harmonics 1 to 9 by correlation over the window
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn))/2
  let hmax = 0
  foreach h 1 2 3 4 5 6 7 8 9
    let cw = vd*cos(2*pi*$h*f0*time)
    let sw = vd*sin(2*pi*$h*f0*time)
    meas tran ic integ cw from=$&t1 to=$&t2
    meas tran is integ sw from=$&t1 to=$&t2
    let mag = 2*sqrt(ic^2 + is^2)/width
    if $h = 1
      let fund = mag
    else
      if mag > hmax
        let hmax = mag
      end
    end
  end
  meas tran vcm avg vc from=$&t1 to=$&t2
  let sumdiff = abs(v(xdut.sump)-v(xdut.sumn))
  meas tran sumpeak max sumdiff from=$&t1 to=$&t2
  meas tran iavg avg i(vdd) from=$&t1 to=$&t2
  let sfdr = 20*log10(fund/hmax)

  * ideal amplifier: fundamental of the table after the hold (63.537 units) times VREF over C_F in units
  meas tran vrefavg avg v(vref) from=$&t1 to=$&t2
  meas tran vdc avg vd from=$&t1 to=$&t2
  let bits = $code
  let b1 = floor(bits/2)
  let b2 = floor(bits/4)
  let b3 = floor(bits/8)
  let cf = 163 + 5*(bits-2*b1) + 11*(b1-2*b2) + 22*(b2-2*b3) + 43*b3
  let ideal = 63.537*vrefavg/cf
  let error_pct = 100*(fund/ideal - 1)
  let idd = -iavg*1e6
  if $code = 7
    echo "amp_vpk = $&fund"
    echo "sfdr_db = $&sfdr"
    echo "vcm_out_v = $&vcm"
    echo "idd_ua = $&idd"
    let sumpeak_mv = sumpeak*1e3
    echo "sum_diff_peak_mv = $&sumpeak_mv"
    echo "ideal_vpk = $&ideal"
    echo "gain_error_pct = $&error_pct"
    let vdc_mv = vdc*1e3
    echo "out_dc_mv = $&vdc_mv"
  end
  if $code = 0
    echo "amp_code0_vpk = $&fund"
    echo "sfdr_code0_db = $&sfdr"
    echo "gain_error_code0_pct = $&error_pct"
    set amp0 = "$&fund"
  end
  if $code = 15
    echo "amp_code15_vpk = $&fund"
    echo "sfdr_code15_db = $&sfdr"
    echo "gain_error_code15_pct = $&error_pct"
    set amp15 = "$&fund"
  end
end
let ratio = $amp0/$amp15
echo "trim_ratio = $&ratio"
.endc
.end
