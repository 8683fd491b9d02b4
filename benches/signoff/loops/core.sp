Stivra core stability: driver, reference and common-mode loops

* Every copy of the core holds the same operating point. The driver and reference loops
* are measured by their amplifier's input difference: with the AC stimulus on one input
* gate, T = v(-)/(v(+) - v(-)), which is the return ratio broken at that gate, because
* a gate carries no current. The common-mode loop is broken at the gate line nc of the
* correction devices by a 1 F capacitor, which keeps the DC point, and T = Z_open/Z_closed - 1
* for a common-mode test current into both outputs.
* The swing copies add a DC differential input, through the bench's 1 kOhm input
* resistors, that sets the load current to +50 and -50 uA at OFS 0 and 31, so each output
* PMOS sits near one end of its swing (30 or 130 uA). The input starts at +/-0.25 V and is
* corrected once from a first operating point, so the currents do not depend on R_S or the
* DAC. pm_driver_deg and pm_cm_deg are printed at rest and then as the worst of the swing.

.param vd_hi0=0.25 vd_lo0=-0.25 vd_hi31=0.25 vd_lo31=-0.25

VDD vdd 0 {vdd}
IIB1 ib1 0 10u
IIB2 ib2 0 10u
IIB3 ib3 0 10u
IIB4 ib4 0 10u
IIB5 ib5 0 10u
IIB6 ib6 0 10u
IIB7 ib7 0 10u
VPD pd 0 0
VHI hi 0 {vdd}

.subckt load outp outn body
RSP outp lp1 200
RBP lp1 body 1k
CBP lp1 body 10n
RSN outn ln1 200
RBN ln1 body 1k
CBN ln1 body 10n
RBODY body 0 1G
.ends

* one core with a DC differential input; dp/sp and dn/sn take the AC stimulus or are tied
.subckt swing vdd pd ofs0 ofs1 ofs2 ofs3 ofs4 dp sp dn sn op on b vd=0
VR vr 0 {vref}
RV vr vref 1k
IIB ib 0 10u
ECM cm 0 vcmd 0 1
VDP dp cm DC {vd/2}
VDN dn cm DC {-vd/2}
RIP sp inp 1k
RIN sn inn 1k
XDUT vdd 0 vref ib pd inp inn vcmd ofs0 ofs1 ofs2 ofs3 ofs4 op on stivra_core
XL op on b load
.ends

* A_P: stimulus at INP
VR1 vr1 0 {vref}
RV1 vr1 vref1 1k
ECM1 cm1 0 vcmd1 0 1
VS1 s1 cm1 DC 0 AC 1
RIP1 s1 inp1 1k
RIN1 cm1 inn1 1k
X1 vdd 0 vref1 ib1 pd inp1 inn1 vcmd1 hi hi hi hi 0 op1 on1 stivra_core
XL1 op1 on1 b1 load

* A_N: stimulus at INN
VR2 vr2 0 {vref}
RV2 vr2 vref2 1k
ECM2 cm2 0 vcmd2 0 1
VS2 s2 cm2 DC 0 AC 1
RIP2 cm2 inp2 1k
RIN2 s2 inn2 1k
X2 vdd 0 vref2 ib2 pd inp2 inn2 vcmd2 hi hi hi hi 0 op2 on2 stivra_core
XL2 op2 on2 b2 load

* reference amplifier: stimulus at VREF
VR3 vr3 0 DC {vref} AC 1
RV3 vr3 vref3 1k
ECM3 cm3 0 vcmd3 0 1
RIP3 cm3 inp3 1k
RIN3 cm3 inn3 1k
X3 vdd 0 vref3 ib3 pd inp3 inn3 vcmd3 hi hi hi hi 0 op3 on3 stivra_core
XL3 op3 on3 b3 load

* common-mode loop, body floating: closed (X4) and broken at nc (X5)
VR4 vr4 0 {vref}
RV4 vr4 vref4 1k
ECM4 cm4 0 vcmd4 0 1
RIP4 cm4 inp4 1k
RIN4 cm4 inn4 1k
X4 vdd 0 vref4 ib4 pd inp4 inn4 vcmd4 hi hi hi hi 0 op4 on4 stivra_core
XL4 op4 on4 b4 load
IT4P 0 op4 DC 0 AC 1
IT4N 0 on4 DC 0 AC 1

VR5 vr5 0 {vref}
RV5 vr5 vref5 1k
ECM5 cm5 0 vcmd5 0 1
RIP5 cm5 inp5 1k
RIN5 cm5 inn5 1k
X5 vdd 0 vref5 ib5 pd inp5 inn5 vcmd5 hi hi hi hi 0 op5 on5 stivra_core
XL5 op5 on5 b5 load
IT5P 0 op5 DC 0 AC 1
IT5N 0 on5 DC 0 AC 1
CBREAK5 x5.nc 0 1

* common-mode loop, 100 pF from the body to ground: closed (X6) and broken (X7)
VR6 vr6 0 {vref}
RV6 vr6 vref6 1k
ECM6 cm6 0 vcmd6 0 1
RIP6 cm6 inp6 1k
RIN6 cm6 inn6 1k
X6 vdd 0 vref6 ib6 pd inp6 inn6 vcmd6 hi hi hi hi 0 op6 on6 stivra_core
XL6 op6 on6 b6 load
CB6 b6 0 100p
IT6P 0 op6 DC 0 AC 1
IT6N 0 on6 DC 0 AC 1

VR7 vr7 0 {vref}
RV7 vr7 vref7 1k
ECM7 cm7 0 vcmd7 0 1
RIP7 cm7 inp7 1k
RIN7 cm7 inn7 1k
X7 vdd 0 vref7 ib7 pd inp7 inn7 vcmd7 hi hi hi hi 0 op7 on7 stivra_core
XL7 op7 on7 b7 load
CB7 b7 0 100p
IT7P 0 op7 DC 0 AC 1
IT7N 0 on7 DC 0 AC 1
CBREAK7 x7.nc 0 1

* +50 uA at OFS 0: A_P, A_N, common mode floating (closed, broken) and with 100 pF (closed, broken)
XSph0 vdd pd 0 0 0 0 0 dp_ph0 sp_ph0 dn_ph0 dn_ph0 op_ph0 on_ph0 b_ph0 swing vd={vd_hi0}
VSph0 sp_ph0 dp_ph0 DC 0 AC 1
XSnh0 vdd pd 0 0 0 0 0 dp_nh0 dp_nh0 dn_nh0 sn_nh0 op_nh0 on_nh0 b_nh0 swing vd={vd_hi0}
VSnh0 sn_nh0 dn_nh0 DC 0 AC 1
XSfh0 vdd pd 0 0 0 0 0 dp_fh0 dp_fh0 dn_fh0 dn_fh0 op_fh0 on_fh0 b_fh0 swing vd={vd_hi0}
ITfh0P 0 op_fh0 DC 0 AC 1
ITfh0N 0 on_fh0 DC 0 AC 1
XSfoh0 vdd pd 0 0 0 0 0 dp_foh0 dp_foh0 dn_foh0 dn_foh0 op_foh0 on_foh0 b_foh0 swing vd={vd_hi0}
ITfoh0P 0 op_foh0 DC 0 AC 1
ITfoh0N 0 on_foh0 DC 0 AC 1
CBREAKfoh0 xsfoh0.xdut.nc 0 1
XSch0 vdd pd 0 0 0 0 0 dp_ch0 dp_ch0 dn_ch0 dn_ch0 op_ch0 on_ch0 b_ch0 swing vd={vd_hi0}
ITch0P 0 op_ch0 DC 0 AC 1
ITch0N 0 on_ch0 DC 0 AC 1
CBch0 b_ch0 0 100p
XScoh0 vdd pd 0 0 0 0 0 dp_coh0 dp_coh0 dn_coh0 dn_coh0 op_coh0 on_coh0 b_coh0 swing vd={vd_hi0}
ITcoh0P 0 op_coh0 DC 0 AC 1
ITcoh0N 0 on_coh0 DC 0 AC 1
CBcoh0 b_coh0 0 100p
CBREAKcoh0 xscoh0.xdut.nc 0 1

* -50 uA at OFS 0: A_P, A_N, common mode floating (closed, broken) and with 100 pF (closed, broken)
XSpl0 vdd pd 0 0 0 0 0 dp_pl0 sp_pl0 dn_pl0 dn_pl0 op_pl0 on_pl0 b_pl0 swing vd={vd_lo0}
VSpl0 sp_pl0 dp_pl0 DC 0 AC 1
XSnl0 vdd pd 0 0 0 0 0 dp_nl0 dp_nl0 dn_nl0 sn_nl0 op_nl0 on_nl0 b_nl0 swing vd={vd_lo0}
VSnl0 sn_nl0 dn_nl0 DC 0 AC 1
XSfl0 vdd pd 0 0 0 0 0 dp_fl0 dp_fl0 dn_fl0 dn_fl0 op_fl0 on_fl0 b_fl0 swing vd={vd_lo0}
ITfl0P 0 op_fl0 DC 0 AC 1
ITfl0N 0 on_fl0 DC 0 AC 1
XSfol0 vdd pd 0 0 0 0 0 dp_fol0 dp_fol0 dn_fol0 dn_fol0 op_fol0 on_fol0 b_fol0 swing vd={vd_lo0}
ITfol0P 0 op_fol0 DC 0 AC 1
ITfol0N 0 on_fol0 DC 0 AC 1
CBREAKfol0 xsfol0.xdut.nc 0 1
XScl0 vdd pd 0 0 0 0 0 dp_cl0 dp_cl0 dn_cl0 dn_cl0 op_cl0 on_cl0 b_cl0 swing vd={vd_lo0}
ITcl0P 0 op_cl0 DC 0 AC 1
ITcl0N 0 on_cl0 DC 0 AC 1
CBcl0 b_cl0 0 100p
XScol0 vdd pd 0 0 0 0 0 dp_col0 dp_col0 dn_col0 dn_col0 op_col0 on_col0 b_col0 swing vd={vd_lo0}
ITcol0P 0 op_col0 DC 0 AC 1
ITcol0N 0 on_col0 DC 0 AC 1
CBcol0 b_col0 0 100p
CBREAKcol0 xscol0.xdut.nc 0 1

* +50 uA at OFS 31: A_P, A_N, common mode floating (closed, broken) and with 100 pF (closed, broken)
XSph31 vdd pd hi hi hi hi hi dp_ph31 sp_ph31 dn_ph31 dn_ph31 op_ph31 on_ph31 b_ph31 swing vd={vd_hi31}
VSph31 sp_ph31 dp_ph31 DC 0 AC 1
XSnh31 vdd pd hi hi hi hi hi dp_nh31 dp_nh31 dn_nh31 sn_nh31 op_nh31 on_nh31 b_nh31 swing vd={vd_hi31}
VSnh31 sn_nh31 dn_nh31 DC 0 AC 1
XSfh31 vdd pd hi hi hi hi hi dp_fh31 dp_fh31 dn_fh31 dn_fh31 op_fh31 on_fh31 b_fh31 swing vd={vd_hi31}
ITfh31P 0 op_fh31 DC 0 AC 1
ITfh31N 0 on_fh31 DC 0 AC 1
XSfoh31 vdd pd hi hi hi hi hi dp_foh31 dp_foh31 dn_foh31 dn_foh31 op_foh31 on_foh31 b_foh31 swing vd={vd_hi31}
ITfoh31P 0 op_foh31 DC 0 AC 1
ITfoh31N 0 on_foh31 DC 0 AC 1
CBREAKfoh31 xsfoh31.xdut.nc 0 1
XSch31 vdd pd hi hi hi hi hi dp_ch31 dp_ch31 dn_ch31 dn_ch31 op_ch31 on_ch31 b_ch31 swing vd={vd_hi31}
ITch31P 0 op_ch31 DC 0 AC 1
ITch31N 0 on_ch31 DC 0 AC 1
CBch31 b_ch31 0 100p
XScoh31 vdd pd hi hi hi hi hi dp_coh31 dp_coh31 dn_coh31 dn_coh31 op_coh31 on_coh31 b_coh31 swing vd={vd_hi31}
ITcoh31P 0 op_coh31 DC 0 AC 1
ITcoh31N 0 on_coh31 DC 0 AC 1
CBcoh31 b_coh31 0 100p
CBREAKcoh31 xscoh31.xdut.nc 0 1

* -50 uA at OFS 31: A_P, A_N, common mode floating (closed, broken) and with 100 pF (closed, broken)
XSpl31 vdd pd hi hi hi hi hi dp_pl31 sp_pl31 dn_pl31 dn_pl31 op_pl31 on_pl31 b_pl31 swing vd={vd_lo31}
VSpl31 sp_pl31 dp_pl31 DC 0 AC 1
XSnl31 vdd pd hi hi hi hi hi dp_nl31 dp_nl31 dn_nl31 sn_nl31 op_nl31 on_nl31 b_nl31 swing vd={vd_lo31}
VSnl31 sn_nl31 dn_nl31 DC 0 AC 1
XSfl31 vdd pd hi hi hi hi hi dp_fl31 dp_fl31 dn_fl31 dn_fl31 op_fl31 on_fl31 b_fl31 swing vd={vd_lo31}
ITfl31P 0 op_fl31 DC 0 AC 1
ITfl31N 0 on_fl31 DC 0 AC 1
XSfol31 vdd pd hi hi hi hi hi dp_fol31 dp_fol31 dn_fol31 dn_fol31 op_fol31 on_fol31 b_fol31 swing vd={vd_lo31}
ITfol31P 0 op_fol31 DC 0 AC 1
ITfol31N 0 on_fol31 DC 0 AC 1
CBREAKfol31 xsfol31.xdut.nc 0 1
XScl31 vdd pd hi hi hi hi hi dp_cl31 dp_cl31 dn_cl31 dn_cl31 op_cl31 on_cl31 b_cl31 swing vd={vd_lo31}
ITcl31P 0 op_cl31 DC 0 AC 1
ITcl31N 0 on_cl31 DC 0 AC 1
CBcl31 b_cl31 0 100p
XScol31 vdd pd hi hi hi hi hi dp_col31 dp_col31 dn_col31 dn_col31 op_col31 on_col31 b_col31 swing vd={vd_lo31}
ITcol31P 0 op_col31 DC 0 AC 1
ITcol31N 0 on_col31 DC 0 AC 1
CBcol31 b_col31 0 100p
CBREAKcol31 xscol31.xdut.nc 0 1

.control
save v(inp1) v(x1.a) v(inn2) v(x2.b) v(vref3) v(x3.ref) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7)
save v(xsph0.inp) v(xsph0.xdut.a) v(xsnh0.inn) v(xsnh0.xdut.b) v(op_ph0) v(on_ph0) v(op_fh0) v(on_fh0) v(op_foh0) v(on_foh0) v(op_ch0) v(on_ch0) v(op_coh0) v(on_coh0)
save v(xspl0.inp) v(xspl0.xdut.a) v(xsnl0.inn) v(xsnl0.xdut.b) v(op_pl0) v(on_pl0) v(op_fl0) v(on_fl0) v(op_fol0) v(on_fol0) v(op_cl0) v(on_cl0) v(op_col0) v(on_col0)
save v(xsph31.inp) v(xsph31.xdut.a) v(xsnh31.inn) v(xsnh31.xdut.b) v(op_ph31) v(on_ph31) v(op_fh31) v(on_fh31) v(op_foh31) v(on_foh31) v(op_ch31) v(on_ch31) v(op_coh31) v(on_coh31)
save v(xspl31.inp) v(xspl31.xdut.a) v(xsnl31.inn) v(xsnl31.xdut.b) v(op_pl31) v(on_pl31) v(op_fl31) v(on_fl31) v(op_fol31) v(on_fol31) v(op_cl31) v(on_cl31) v(op_col31) v(on_col31)

* DC input for +50 and -50 uA: one linear correction at each OFS code
op
let g0 = (v(op_ph0) - v(on_ph0) - v(op_pl0) + v(on_pl0)) / 2400 / 0.5
let g31 = (v(op_ph31) - v(on_ph31) - v(op_pl31) + v(on_pl31)) / 2400 / 0.5
let i0 = (v(op_ph0) - v(on_ph0) + v(op_pl0) - v(on_pl0)) / 2400 / 2
let i31 = (v(op_ph31) - v(on_ph31) + v(op_pl31) - v(on_pl31)) / 2400 / 2
let hi0 = (50u - i0) / g0
let lo0 = (-50u - i0) / g0
let hi31 = (50u - i31) / g31
let lo31 = (-50u - i31) / g31
alterparam vd_hi0 = $&hi0
alterparam vd_lo0 = $&lo0
alterparam vd_hi31 = $&hi31
alterparam vd_lo31 = $&lo31
reset

op
let load_h0 = 1e6 * (v(op_ph0) - v(on_ph0)) / 2400
let load_l0 = 1e6 * (v(op_pl0) - v(on_pl0)) / 2400
let load_h31 = 1e6 * (v(op_ph31) - v(on_ph31)) / 2400
let load_l31 = 1e6 * (v(op_pl31) - v(on_pl31)) / 2400
echo "iload_plus_ofs0_ua = $&load_h0"
echo "iload_minus_ofs0_ua = $&load_l0"
echo "iload_plus_ofs31_ua = $&load_h31"
echo "iload_minus_ofs31_ua = $&load_l31"

ac dec 40 1k 1g

let t1 = v(x1.a)/(v(inp1) - v(x1.a))
let t2 = v(x2.b)/(v(inn2) - v(x2.b))
let t3 = v(x3.ref)/(v(vref3) - v(x3.ref))
let t4 = (v(op5) + v(on5))/(v(op4) + v(on4)) - 1
let t5 = (v(op7) + v(on7))/(v(op6) + v(on6)) - 1

let db1 = db(t1)
let db2 = db(t2)
let db3 = db(t3)
let db4 = db(t4)
let db5 = db(t5)
let ph1 = 180/pi*cph(t1)
let ph2 = 180/pi*cph(t2)
let ph3 = 180/pi*cph(t3)
let ph4 = 180/pi*cph(t4)
let ph5 = 180/pi*cph(t5)

meas ac fc1 when db1=0 fall=1
meas ac fc2 when db2=0 fall=1
meas ac fc3 when db3=0 fall=1
meas ac fc4 when db4=0 fall=1
meas ac fc5 when db5=0 fall=1
meas ac pc1 find ph1 at=fc1
meas ac pc2 find ph2 at=fc2
meas ac pc3 find ph3 at=fc3
meas ac pc4 find ph4 at=fc4
meas ac pc5 find ph5 at=fc5
meas ac g50k1 find db1 at=50k
meas ac g50k2 find db2 at=50k

let pm1 = 180 + pc1
let pm2 = 180 + pc2
let pm3 = 180 + pc3
let pm4 = 180 + pc4
let pm5 = 180 + pc5
let f1 = fc1/1e6
let f2 = fc2/1e6
let f3 = fc3/1e6
let f4 = fc4/1e6
let f5 = fc5/1e6

* swing: the worst over both ends and both OFS ends
let tph0 = v(xsph0.xdut.a)/(v(xsph0.inp) - v(xsph0.xdut.a))
let tnh0 = v(xsnh0.xdut.b)/(v(xsnh0.inn) - v(xsnh0.xdut.b))
let tfh0 = (v(op_foh0) + v(on_foh0))/(v(op_fh0) + v(on_fh0)) - 1
let tch0 = (v(op_coh0) + v(on_coh0))/(v(op_ch0) + v(on_ch0)) - 1
let tpl0 = v(xspl0.xdut.a)/(v(xspl0.inp) - v(xspl0.xdut.a))
let tnl0 = v(xsnl0.xdut.b)/(v(xsnl0.inn) - v(xsnl0.xdut.b))
let tfl0 = (v(op_fol0) + v(on_fol0))/(v(op_fl0) + v(on_fl0)) - 1
let tcl0 = (v(op_col0) + v(on_col0))/(v(op_cl0) + v(on_cl0)) - 1
let tph31 = v(xsph31.xdut.a)/(v(xsph31.inp) - v(xsph31.xdut.a))
let tnh31 = v(xsnh31.xdut.b)/(v(xsnh31.inn) - v(xsnh31.xdut.b))
let tfh31 = (v(op_foh31) + v(on_foh31))/(v(op_fh31) + v(on_fh31)) - 1
let tch31 = (v(op_coh31) + v(on_coh31))/(v(op_ch31) + v(on_ch31)) - 1
let tpl31 = v(xspl31.xdut.a)/(v(xspl31.inp) - v(xspl31.xdut.a))
let tnl31 = v(xsnl31.xdut.b)/(v(xsnl31.inn) - v(xsnl31.xdut.b))
let tfl31 = (v(op_fol31) + v(on_fol31))/(v(op_fl31) + v(on_fl31)) - 1
let tcl31 = (v(op_col31) + v(on_col31))/(v(op_cl31) + v(on_cl31)) - 1

let dbph0 = db(tph0)
let phph0 = 180/pi*cph(tph0)
meas ac fcph0 when dbph0=0 fall=1
meas ac pcph0 find phph0 at=fcph0
let pmph0 = 180 + pcph0
let fph0 = fcph0/1e6
echo "swing ph0: $&pmph0 deg at $&fph0 MHz"
let dbnh0 = db(tnh0)
let phnh0 = 180/pi*cph(tnh0)
meas ac fcnh0 when dbnh0=0 fall=1
meas ac pcnh0 find phnh0 at=fcnh0
let pmnh0 = 180 + pcnh0
let fnh0 = fcnh0/1e6
echo "swing nh0: $&pmnh0 deg at $&fnh0 MHz"
let dbfh0 = db(tfh0)
let phfh0 = 180/pi*cph(tfh0)
meas ac fcfh0 when dbfh0=0 fall=1
meas ac pcfh0 find phfh0 at=fcfh0
let pmfh0 = 180 + pcfh0
let ffh0 = fcfh0/1e6
echo "swing fh0: $&pmfh0 deg at $&ffh0 MHz"
let dbch0 = db(tch0)
let phch0 = 180/pi*cph(tch0)
meas ac fcch0 when dbch0=0 fall=1
meas ac pcch0 find phch0 at=fcch0
let pmch0 = 180 + pcch0
let fch0 = fcch0/1e6
echo "swing ch0: $&pmch0 deg at $&fch0 MHz"
let dbpl0 = db(tpl0)
let phpl0 = 180/pi*cph(tpl0)
meas ac fcpl0 when dbpl0=0 fall=1
meas ac pcpl0 find phpl0 at=fcpl0
let pmpl0 = 180 + pcpl0
let fpl0 = fcpl0/1e6
echo "swing pl0: $&pmpl0 deg at $&fpl0 MHz"
let dbnl0 = db(tnl0)
let phnl0 = 180/pi*cph(tnl0)
meas ac fcnl0 when dbnl0=0 fall=1
meas ac pcnl0 find phnl0 at=fcnl0
let pmnl0 = 180 + pcnl0
let fnl0 = fcnl0/1e6
echo "swing nl0: $&pmnl0 deg at $&fnl0 MHz"
let dbfl0 = db(tfl0)
let phfl0 = 180/pi*cph(tfl0)
meas ac fcfl0 when dbfl0=0 fall=1
meas ac pcfl0 find phfl0 at=fcfl0
let pmfl0 = 180 + pcfl0
let ffl0 = fcfl0/1e6
echo "swing fl0: $&pmfl0 deg at $&ffl0 MHz"
let dbcl0 = db(tcl0)
let phcl0 = 180/pi*cph(tcl0)
meas ac fccl0 when dbcl0=0 fall=1
meas ac pccl0 find phcl0 at=fccl0
let pmcl0 = 180 + pccl0
let fcl0 = fccl0/1e6
echo "swing cl0: $&pmcl0 deg at $&fcl0 MHz"
let dbph31 = db(tph31)
let phph31 = 180/pi*cph(tph31)
meas ac fcph31 when dbph31=0 fall=1
meas ac pcph31 find phph31 at=fcph31
let pmph31 = 180 + pcph31
let fph31 = fcph31/1e6
echo "swing ph31: $&pmph31 deg at $&fph31 MHz"
let dbnh31 = db(tnh31)
let phnh31 = 180/pi*cph(tnh31)
meas ac fcnh31 when dbnh31=0 fall=1
meas ac pcnh31 find phnh31 at=fcnh31
let pmnh31 = 180 + pcnh31
let fnh31 = fcnh31/1e6
echo "swing nh31: $&pmnh31 deg at $&fnh31 MHz"
let dbfh31 = db(tfh31)
let phfh31 = 180/pi*cph(tfh31)
meas ac fcfh31 when dbfh31=0 fall=1
meas ac pcfh31 find phfh31 at=fcfh31
let pmfh31 = 180 + pcfh31
let ffh31 = fcfh31/1e6
echo "swing fh31: $&pmfh31 deg at $&ffh31 MHz"
let dbch31 = db(tch31)
let phch31 = 180/pi*cph(tch31)
meas ac fcch31 when dbch31=0 fall=1
meas ac pcch31 find phch31 at=fcch31
let pmch31 = 180 + pcch31
let fch31 = fcch31/1e6
echo "swing ch31: $&pmch31 deg at $&fch31 MHz"
let dbpl31 = db(tpl31)
let phpl31 = 180/pi*cph(tpl31)
meas ac fcpl31 when dbpl31=0 fall=1
meas ac pcpl31 find phpl31 at=fcpl31
let pmpl31 = 180 + pcpl31
let fpl31 = fcpl31/1e6
echo "swing pl31: $&pmpl31 deg at $&fpl31 MHz"
let dbnl31 = db(tnl31)
let phnl31 = 180/pi*cph(tnl31)
meas ac fcnl31 when dbnl31=0 fall=1
meas ac pcnl31 find phnl31 at=fcnl31
let pmnl31 = 180 + pcnl31
let fnl31 = fcnl31/1e6
echo "swing nl31: $&pmnl31 deg at $&fnl31 MHz"
let dbfl31 = db(tfl31)
let phfl31 = 180/pi*cph(tfl31)
meas ac fcfl31 when dbfl31=0 fall=1
meas ac pcfl31 find phfl31 at=fcfl31
let pmfl31 = 180 + pcfl31
let ffl31 = fcfl31/1e6
echo "swing fl31: $&pmfl31 deg at $&ffl31 MHz"
let dbcl31 = db(tcl31)
let phcl31 = 180/pi*cph(tcl31)
meas ac fccl31 when dbcl31=0 fall=1
meas ac pccl31 find phcl31 at=fccl31
let pmcl31 = 180 + pccl31
let fcl31 = fccl31/1e6
echo "swing cl31: $&pmcl31 deg at $&fcl31 MHz"

let driver_pm = pmph0
let driver_fc = fph0
if pmnh0 < driver_pm
  let driver_pm = pmnh0
  let driver_fc = fnh0
end
if pmpl0 < driver_pm
  let driver_pm = pmpl0
  let driver_fc = fpl0
end
if pmnl0 < driver_pm
  let driver_pm = pmnl0
  let driver_fc = fnl0
end
if pmph31 < driver_pm
  let driver_pm = pmph31
  let driver_fc = fph31
end
if pmnh31 < driver_pm
  let driver_pm = pmnh31
  let driver_fc = fnh31
end
if pmpl31 < driver_pm
  let driver_pm = pmpl31
  let driver_fc = fpl31
end
if pmnl31 < driver_pm
  let driver_pm = pmnl31
  let driver_fc = fnl31
end
let cm_pm = pmfh0
let cm_fc = ffh0
if pmch0 < cm_pm
  let cm_pm = pmch0
  let cm_fc = fch0
end
if pmfl0 < cm_pm
  let cm_pm = pmfl0
  let cm_fc = ffl0
end
if pmcl0 < cm_pm
  let cm_pm = pmcl0
  let cm_fc = fcl0
end
if pmfh31 < cm_pm
  let cm_pm = pmfh31
  let cm_fc = ffh31
end
if pmch31 < cm_pm
  let cm_pm = pmch31
  let cm_fc = fch31
end
if pmfl31 < cm_pm
  let cm_pm = pmfl31
  let cm_fc = ffl31
end
if pmcl31 < cm_pm
  let cm_pm = pmcl31
  let cm_fc = fcl31
end

echo "pm_driver_deg = $&pm1"
echo "pm_driver_deg = $&pm2"
echo "pm_driver_deg = $&pm3"
echo "pm_cm_deg = $&pm4"
echo "pm_cm_deg = $&pm5"
echo "fc_driver_p_mhz = $&f1"
echo "fc_driver_n_mhz = $&f2"
echo "fc_reference_mhz = $&f3"
echo "fc_cm_floating_mhz = $&f4"
echo "fc_cm_body_100p_mhz = $&f5"
echo "loop_gain_50k_p_db = $&g50k1"
echo "loop_gain_50k_n_db = $&g50k2"
echo "pm_driver_deg = $&driver_pm"
echo "pm_cm_deg = $&cm_pm"
echo "fc_driver_swing_mhz = $&driver_fc"
echo "fc_cm_swing_mhz = $&cm_fc"
.endc
.end
