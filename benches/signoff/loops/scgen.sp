* scgen loop gains: differential loop in reset and in transfer, common-mode loop
.param amp=15 rst=0

VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 1k
VPD spd 0 0
RPD spd pd 1k

* bias block as at the top, its other outputs into the diodes of the filters and core
XBIAS vdd 0 pd ib ib_lpf1 ib_lpf2 ib_core stivra_bias
XLLPF1 ib_lpf1 ib_lpf1 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87
XLLPF2 ib_lpf2 ib_lpf2 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87
XLCORE ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
VPDB spdb 0 {vdd}
RPDB spdb pdb 1k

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

* static lines: all segments idle, reset and AMP code from parameters
VLO slo 0 0
VHI shi 0 {vdd}
RLO slo lo 1k
RHI shi hi 1k
VRST srst 0 {vdd*rst}
VRSTB srstb 0 {vdd*(1-rst)}
RRST srst rstl 1k
RRSTB srstb rstb 1k
VAMP0 samp0 0 {vdd*(amp-2*floor(amp/2))}
VAMP1 samp1 0 {vdd*(floor(amp/2)-2*floor(amp/4))}
VAMP2 samp2 0 {vdd*(floor(amp/4)-2*floor(amp/8))}
VAMP3 samp3 0 {vdd*floor(amp/8)}
VAMPB0 sampb0 0 {vdd*(1-amp+2*floor(amp/2))}
VAMPB1 sampb1 0 {vdd*(1-floor(amp/2)+2*floor(amp/4))}
VAMPB2 sampb2 0 {vdd*(1-floor(amp/4)+2*floor(amp/8))}
VAMPB3 sampb3 0 {vdd*(1-floor(amp/8))}
RAMP0 samp0 amp0 1k
RAMPB0 sampb0 ampb0 1k
RAMP1 samp1 amp1 1k
RAMPB1 sampb1 ampb1 1k
RAMP2 samp2 amp2 1k
RAMPB2 sampb2 ampb2 1k
RAMP3 samp3 amp3 1k
RAMPB3 sampb3 ampb3 1k

* both halves of the generator around the OTA
XHP vdd 0 vref sump outn rstl rstb amp0 amp1 amp2 amp3 ampb0 ampb1 ampb2 ampb3
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi stivra_scgen_half
XHN vdd 0 vref sumn outp rstl rstb amp0 amp1 amp2 amp3 ampb0 ampb1 ampb2 ampb3
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi stivra_scgen_half
XOTA vdd 0 gp gn outp outn senp senn vref ib pd pdb stivra_scgen_ota

* The summing nodes float in transfer. 1 GOhm gives them a DC point far below the loop's
* frequencies. A larger value lets junction leakage at 85 C pull them away.
RDCP sump outn 1G
RDCN sumn outp 1G

* differential break at the OTA inputs
LBP sump gp 1e6
LBN sumn gn 1e6
CIP gp injp 1
CIN gn injn 1
VIP injp 0 DC 0 AC {0.5*dm}
VIN injn 0 DC 0 AC {-0.5*dm}

* common-mode break at the sense inputs
LSP outp senp 1e6
LSN outn senn 1e6
CSP senp injc 1
CSN senn injc 1
VIC injc 0 DC 0 AC {cm}
.param dm=1 cm=0

.control
* loops: 1 differential in reset, 2 and 3 differential in transfer at codes 0 and 15,
* 4 and 5 common mode in reset and in transfer
foreach loop 1 2 3 4 5
  if $loop = 1
    alterparam rst = 1
    alterparam amp = 15
    alterparam dm = 1
    alterparam cm = 0
  end
  if $loop = 2
    alterparam rst = 0
    alterparam amp = 0
  end
  if $loop = 3
    alterparam amp = 15
  end
  if $loop = 4
    alterparam rst = 1
    alterparam dm = 0
    alterparam cm = 1
  end
  if $loop = 5
    alterparam rst = 0
  end
  reset
  ac dec 40 1k 2G
  if $loop < 4
    let loopgain = -(v(sump)-v(sumn))/(v(gp)-v(gn))
  else
    let loopgain = -(v(outp)+v(outn))/(v(senp)+v(senn))
  end
  let mag = db(loopgain)
  let ph = 180/pi*cph(loopgain)
  let ph = ph - 360*floor((ph[0]+180)/360)
  meas ac ugf_loop$loop when mag=0 fall=1
  meas ac phu_loop$loop find ph when mag=0 fall=1
  let pm = 180 + phu_loop$loop
  let fu = ugf_loop$loop/1e6
  let a0 = mag[0]
  echo "pm_scgen_deg = $&pm"
  echo "ugf_mhz_loop$loop = $&fu"
  echo "gain_db_loop$loop = $&a0"
end
.endc
.end
