Stivra core power-down: current out of each output with PD high

VDD vdd 0 {vdd}
VPD pd 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
* body held at 0.9 V so each output has a defined level
VBODY body 0 0.9

.subckt load outp outn body
RSP outp lp1 200
RBP lp1 body 1k
CBP lp1 body 10n
RSN outn ln1 200
RBN ln1 body 1k
CBN ln1 body 10n
.ends

* VREF present
VREFS1 vref_src1 0 {vref}
RVREF1 vref_src1 vref1 1k
ECM1 cm1 0 vcmd1 0 1
RINP1 cm1 inp1 1k
RINN1 cm1 inn1 1k
X1 vdd 0 vref1 ib1 pd inp1 inn1 vcmd1 hi lo hi lo hi outp1 outn1 stivra_core
VMP1 outp1 lp1 0
VMN1 outn1 ln1 0
XL1 lp1 ln1 body load

* VREF at 0 V
RVREF2 lo vref2 1k
ECM2 cm2 0 vcmd2 0 1
RINP2 cm2 inp2 1k
RINN2 cm2 inn2 1k
X2 vdd 0 vref2 ib2 pd inp2 inn2 vcmd2 hi lo hi lo hi outp2 outn2 stivra_core
VMP2 outp2 lp2 0
VMN2 outn2 ln2 0
XL2 lp2 ln2 body load

.control
save i(vmp1) i(vmn1) i(vmp2) i(vmn2) i(vdd)
tran 10n 2u
let n = length(time) - 1
let ip1 = abs(i(vmp1)[n])
let in1 = abs(i(vmn1)[n])
let ip2 = abs(i(vmp2)[n])
let in2 = abs(i(vmn2)[n])
let off1 = 1e9*ip1
if in1 > ip1
  let off1 = 1e9*in1
end
let off2 = 1e9*ip2
if in2 > ip2
  let off2 = 1e9*in2
end
let idd = -1e9*i(vdd)[n]
echo "i_off_na = $&off1"
echo "i_off_na = $&off2"
echo "idd_off_na = $&idd"
.endc
.end
