* lpf_ac: two stivra_lpf sections in cascade, small-signal response

* supply, reference and bias
vsup VDD 0 {vdd}
vref VREF_SRC 0 {vref}
rref VREF_SRC VREF 1k
vcmd VCMD_SRC 0 1.27
rcmd VCMD_SRC VCMD 10k
vpd PD 0 0
ibias1 IB1 0 10u
ibias2 IB2 0 10u

* generator, 1 kOhm per side at VREF common mode
vinp SRCP 0 dc {vref} ac 0.5
vinn SRCN 0 dc {vref} ac 0.5 180
rinp SRCP INP 1k
rinn SRCN INN 1k

* cascade as at the top level
xlpf1 VDD 0 IB1 PD VREF INP INN MIDP MIDN stivra_lpf
xlpf2 VDD 0 IB2 PD VCMD MIDP MIDN OUTP OUTN stivra_lpf

* driver amplifier gates and their wiring
xloadp 0 OUTP 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xloadn 0 OUTN 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
Cw_loadp OUTP 0 30f
Cw_loadn OUTN 0 30f

* ideal reference: the same passives around ideal amplifiers, output common mode at VREF
vcmref RCM 0 {vref}
xrc1ref 0 INP INN RS1P RS1N RMIDP RMIDN RCMS1 stivra_lpf_rc
eo1p RMIDN RCM RS1P RS1N 5e5
eo1n RMIDP RCM RS1N RS1P 5e5
xrc2ref 0 RMIDP RMIDN RS2P RS2N ROUTP ROUTN RCMS2 stivra_lpf_rc
eo2p ROUTN RCM RS2P RS2N 5e5
eo2n ROUTP RCM RS2N RS2P 5e5

.control
save v(VDD) v(INP) v(INN) v(MIDP) v(MIDN) v(OUTP) v(OUTN) i(vsup) v(RMIDP) v(RMIDN) v(ROUTP) v(ROUTN)
op
let idd_ua = -i(vsup)*1e6
let vsupply = v(VDD)
set vsupply = $&vsupply
let cm1 = (v(MIDP)+v(MIDN))/2
let cm2 = (v(OUTP)+v(OUTN))/2
echo "idd_ua = $&idd_ua"
echo "lpf1_cm_v = $&cm1"
echo "lpf2_cm_v = $&cm2"
let offset_mv = (v(OUTP)-v(OUTN))*1e3
echo "out_offset_mv = $&offset_mv"

ac dec 100 10 10meg
let g1 = mag((v(MIDP)-v(MIDN))/(v(INP)-v(INN)))
let g2 = mag((v(OUTP)-v(OUTN))/(v(MIDP)-v(MIDN)))
let gc = mag((v(OUTP)-v(OUTN))/(v(INP)-v(INN)))
meas ac lpf1_dc_gain find g1 at=100
meas ac lpf2_dc_gain find g2 at=100
let half1 = lpf1_dc_gain/sqrt(2)
let half2 = lpf2_dc_gain/sqrt(2)
meas ac lpf1_pole_hz when g1=$&half1
meas ac lpf2_pole_hz when g2=$&half2
meas ac lpf1_gain_50k find g1 at=50k
meas ac lpf2_gain_50k find g2 at=50k
meas ac cascade_gain_50k find gc at=50k

* gain error at 50 kHz against the ideal reference
let r1 = mag((v(RMIDP)-v(RMIDN))/(v(INP)-v(INN)))
let r2 = mag((v(ROUTP)-v(ROUTN))/(v(RMIDP)-v(RMIDN)))
let e1 = 100*(g1/r1 - 1)
let e2 = 100*(g2/r2 - 1)
let eref = r1
meas ac ideal_gain_50k find eref at=50k
meas ac lpf1_gain_error_pct find e1 at=50k
meas ac lpf2_gain_error_pct find e2 at=50k
let half0 = r1[0]/sqrt(2)
meas ac ideal_pole_hz when r1=$&half0

* power-down: the bias sink is off as well
alter vpd dc = $vsupply
alter ibias1 dc = 0
alter ibias2 dc = 0
op
let idd_pd_na = -i(vsup)*1e9
echo "idd_pd_na = $&idd_pd_na"
.endc

.end
