Stivra common-mode loop: the imbalance it absorbs and the correction it has left

.param rbody=1G
.param shift=0

VDD vdd 0 {vdd}
VPD pd 0 0
VHI hi 0 {vdd}
VREFS vref_src 0 {vref}
RVREF vref_src vref 1k

* bias block as at the top, its other outputs into the diodes of the generator and filters
XBIAS vdd 0 pd ib_scgen ib_lpf1 ib_lpf2 ib stivra_bias
XLGEN ib_scgen ib_scgen 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XLLPF1 ib_lpf1 ib_lpf1 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87
XLLPF2 ib_lpf2 ib_lpf2 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87

ECM cm 0 vcmd 0 1
RINP cm inp 1k
RINN cm inn 1k

* OFS at mid range (15)
XDUT vdd 0 vref ib pd inp inn vcmd hi hi hi hi 0 outp outn stivra_core

VMP outp lp0 0
RSP lp0 lp1 200
RBP lp1 body 1k
CBP lp1 body 10n
VMN outn ln0 0
RSN ln0 ln1 200
RBN ln1 body 1k
CBN ln1 body 10n
* body floating first, then tied 0.3 V above and below VREF
RBODY body tie {rbody}
VBODY tie 0 {vref + shift}

.control
op
let mean_mv = abs((v(outp) + v(outn))/2 - v(vref))*1e3
echo "cm_mean_mv = $&mean_mv"

* Tied, the DDA sits at one end of its range, and the body current is what the sources
* and sinks leave unbalanced.
alterparam rbody = 1
alterparam shift = 0.3
reset
op
let high_ua = (i(vmp) + i(vmn))*1e6/2
set high = "$&high_ua"

alterparam shift = -0.3
reset
op
let low_ua = (i(vmp) + i(vmn))*1e6/2
let high_ua = $high

* per sink, half range of the correction and the part in use
let range_ua = abs(high_ua - low_ua)/2
let use_ua = abs(high_ua + low_ua)/2
let spare_ua = range_ua - 2*use_ua
echo "cm_high_ua = $&high_ua"
echo "cm_low_ua = $&low_ua"
echo "cm_range_ua = $&range_ua"
echo "cm_use_ua = $&use_ua"
echo "cm_spare_ua = $&spare_ua"
.endc
.end
