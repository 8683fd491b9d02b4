Stivra output guard: fault line with the body floating and tied, and its trip points

.param ofs=15

VDD vdd 0 {vdd}
VPD pd 0 0
VREFS vref_src 0 {vref}
RVREF vref_src vref 1k

* bias block, with the other blocks' input diodes on its other outputs
XBIAS vdd 0 pd ib_scgen ib_lpf1 ib_lpf2 ib_core stivra_bias
XLG ib_scgen ib_scgen 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1 ib_lpf1 ib_lpf1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2 ib_lpf2 ib_lpf2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lpf2 at rest: its outputs sit at the core's VCMD, 1 kOhm a side
RINP vcmd inp 1k
RINN vcmd inn 1k

* offset code, static levels
VOFS0 ofs0 0 {vdd*(ofs-2*floor(ofs/2))}
VOFS1 ofs1 0 {vdd*(floor(ofs/2)-2*floor(ofs/4))}
VOFS2 ofs2 0 {vdd*(floor(ofs/4)-2*floor(ofs/8))}
VOFS3 ofs3 0 {vdd*(floor(ofs/8)-2*floor(ofs/16))}
VOFS4 ofs4 0 {vdd*floor(ofs/16)}

XCORE vdd 0 vref ib_core pd inp inn vcmd ofs0 ofs1 ofs2 ofs3 ofs4 outp outn stivra_core
* the guard's own supply, for its current
VDDG vddg 0 {vdd}
XGUARD vddg 0 pd vddg ib_core outp outn fault stivra_guard
CRP outp 0 200f
CRN outn 0 200f

* bench load; the body floats through 1 GOhm, then is tied through 1 Ohm
RSP outp mid_p 200
RBP mid_p body 1k
CBP mid_p body 10n
RSN outn mid_n 200
RBN mid_n body 1k
CBN mid_n body 10n
RBODY body tie 1G
VBODY tie 0 0

* two more guards on the same bias line read the trip points from inputs ramped over each
* side's range in 200 us, slow enough that the comparators follow within a few mV
VSWP swp 0 PWL(0 0.2 200u 0.46 201u 1.3 401u 1.76)
VFIX fix 0 {vref}
XPROBE1 vdd 0 pd vdd ib_core swp fix fault_one stivra_guard
XPROBE2 vdd 0 pd vdd ib_core swp swp fault_both stivra_guard

.control
save v(vdd) v(vref) v(swp) v(outp) v(outn) v(fault) v(fault_one) v(fault_both) v(xguard.vlo) v(xguard.vhi) i(vbody) i(vddg)
* Each analysis makes a new plot that hides the vectors of the last, so figures carried
* from one analysis to the next are kept in variables.

* trip points: one input ramped with the other at VREF, then both together
* A DC sweep here falls back to gmin stepping at every point and costs ten times as much.
tran 1u 401u 0 1u
let vdd_now = v(vdd)[0]
let half = vdd_now/2
let window_low = v(vref)[0] - 0.3
let window_high = v(vref)[0] + 0.3
set vdd_v = "$&vdd_now"
set half = "$&half"
set window_low = "$&window_low"
set window_high = "$&window_high"
meas tran trip_low_one find v(swp) when v(fault_one)=$half fall=1
meas tran trip_low_both find v(swp) when v(fault_both)=$half fall=1
meas tran trip_high_one find v(swp) when v(fault_one)=$half rise=1
meas tran trip_high_both find v(swp) when v(fault_both)=$half rise=1
set trip_low_one = "$&trip_low_one"
set trip_low_both = "$&trip_low_both"
set trip_high_one = "$&trip_high_one"
set trip_high_both = "$&trip_high_both"
echo "trip_low_one_v = $trip_low_one"
echo "trip_low_both_v = $trip_low_both"
echo "trip_high_one_v = $trip_high_one"
echo "trip_high_both_v = $trip_high_both"

* body floating, then tied to VSS, VREF and VDD, at OFS 15
* Each case alters the tie and solves again from the last point, which takes a tenth of the
* time of a reset. A failed op keeps the last good vectors, so each case prints its body
* current, which must follow its own tie.
set quiet_faults = 0
set tied_trips = 1
set low_tied_max = -1
set high_tied_min = 10
foreach tie 0 1 2 3
  set name = floating
  if $tie = 1
    set name = vss
    alter rbody = 1
  end
  if $tie = 2
    set name = vref
    alter vbody = $window_low + 0.3
  end
  if $tie = 3
    set name = vdd
    alter vbody = $vdd_v
  end
  op
  let flag = 0
  if v(fault) gt $half
    let flag = 1
  end
  let outp_v = v(outp)
  let outn_v = v(outn)
  let body_ua = 1e6*i(vbody)
  if $tie = 0
    let vlo_v = v(xguard.vlo)
    let vhi_v = v(xguard.vhi)
    let guard_ua = -1e6*i(vddg)
    echo "vlo_v = $&vlo_v"
    echo "vhi_v = $&vhi_v"
    echo "guard_supply_ua = $&guard_ua"
  end
  echo "fault_$name = $&flag"
  echo "outp_v_$name = $&outp_v"
  echo "outn_v_$name = $&outn_v"
  echo "body_ua_$name = $&body_ua"
  let highest = outp_v
  if outn_v gt highest
    let highest = outn_v
  end
  let lowest = outp_v + outn_v - highest
  if $tie = 0
    let quiet = $quiet_faults + flag
    set quiet_faults = "$&quiet"
  end
  if $tie = 2
    let quiet = $quiet_faults + flag
    set quiet_faults = "$&quiet"
  end
  if $tie = 1
    let trips = $tied_trips * flag
    set tied_trips = "$&trips"
    set low_tied_max = "$&highest"
  end
  if $tie = 3
    let trips = $tied_trips * flag
    set tied_trips = "$&trips"
    set high_tied_min = "$&lowest"
  end
end

* powered down, body floating
alter rbody = 1G
alter vpd = $vdd_v
op
let guard_off_na = -1e9*i(vddg)
let fault_off = v(fault)
echo "guard_supply_off_na = $&guard_off_na"
echo "fault_off_v = $&fault_off"

* margins: trip points outside the normal window, tied outputs beyond the trip points
let trip_low_max = $trip_low_one
let trip_low_min = $trip_low_both
if $trip_low_both gt $trip_low_one
  let trip_low_max = $trip_low_both
  let trip_low_min = $trip_low_one
end
let trip_high_min = $trip_high_one
let trip_high_max = $trip_high_both
if $trip_high_both lt $trip_high_one
  let trip_high_min = $trip_high_both
  let trip_high_max = $trip_high_one
end
let window_margin = $window_low - trip_low_max
if trip_high_min - $window_high lt window_margin
  let window_margin = trip_high_min - $window_high
end
let tied_margin = trip_low_min - $low_tied_max
if $high_tied_min - trip_high_max lt tied_margin
  let tied_margin = $high_tied_min - trip_high_max
end
let window_margin_mv = 1e3*window_margin
let tied_margin_mv = 1e3*tied_margin
echo "quiet_faults = $quiet_faults"
echo "tied_trips = $tied_trips"
echo "window_margin_mv = $&window_margin_mv"
echo "tied_margin_mv = $&tied_margin_mv"
.endc
.end
