Stivra core stability: driver, reference and common-mode loops

* Every copy of the core holds the same operating point. The driver and reference loops
* are measured by their amplifier's input difference: with the AC stimulus on one input
* gate, T = v(-)/(v(+) - v(-)), which is the return ratio broken at that gate, because
* a gate carries no current. The common-mode loop is broken at the gate line nc of the
* correction devices by a 1 F capacitor, which keeps the DC point, and T = Z_open/Z_closed - 1
* for a common-mode test current into both outputs.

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

.control
save v(inp1) v(x1.a) v(inn2) v(x2.b) v(vref3) v(x3.ref) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7)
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
.endc
.end
