Stivra model parameters: feedback capacitance at every AMP code and the unit array

VDD vdd 0 {vdd}
VLO lo 0 0
VHI hi 0 {vdd}
VRSTB rstb 0 {vdd}
* summing nodes held at VREF; OUT carries the AC drive
VOUT out 0 DC {vref} AC 1
VREFA vref_array 0 DC {vref} AC 1
VREFD vref_dc 0 DC {vref}

* feedback capacitor at each AMP code, every segment idle
VSUM0 sum0 0 DC {vref}
XF0 vdd 0 vref_dc sum0 out lo rstb lo lo lo lo hi hi hi hi
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM1 sum1 0 DC {vref}
XF1 vdd 0 vref_dc sum1 out lo rstb hi lo lo lo lo hi hi hi
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM2 sum2 0 DC {vref}
XF2 vdd 0 vref_dc sum2 out lo rstb lo hi lo lo hi lo hi hi
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM3 sum3 0 DC {vref}
XF3 vdd 0 vref_dc sum3 out lo rstb hi hi lo lo lo lo hi hi
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM4 sum4 0 DC {vref}
XF4 vdd 0 vref_dc sum4 out lo rstb lo lo hi lo hi hi lo hi
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM5 sum5 0 DC {vref}
XF5 vdd 0 vref_dc sum5 out lo rstb hi lo hi lo lo hi lo hi
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM6 sum6 0 DC {vref}
XF6 vdd 0 vref_dc sum6 out lo rstb lo hi hi lo hi lo lo hi
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM7 sum7 0 DC {vref}
XF7 vdd 0 vref_dc sum7 out lo rstb hi hi hi lo lo lo lo hi
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM8 sum8 0 DC {vref}
XF8 vdd 0 vref_dc sum8 out lo rstb lo lo lo hi hi hi hi lo
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM9 sum9 0 DC {vref}
XF9 vdd 0 vref_dc sum9 out lo rstb hi lo lo hi lo hi hi lo
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM10 sum10 0 DC {vref}
XF10 vdd 0 vref_dc sum10 out lo rstb lo hi lo hi hi lo hi lo
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM11 sum11 0 DC {vref}
XF11 vdd 0 vref_dc sum11 out lo rstb hi hi lo hi lo lo hi lo
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM12 sum12 0 DC {vref}
XF12 vdd 0 vref_dc sum12 out lo rstb lo lo hi hi hi hi lo lo
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM13 sum13 0 DC {vref}
XF13 vdd 0 vref_dc sum13 out lo rstb hi lo hi hi lo hi lo lo
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM14 sum14 0 DC {vref}
XF14 vdd 0 vref_dc sum14 out lo rstb lo hi hi hi hi lo lo lo
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half
VSUM15 sum15 0 DC {vref}
XF15 vdd 0 vref_dc sum15 out lo rstb hi hi hi hi lo lo lo lo
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi stivra_scgen_half

* unit array: every segment active on a VREF that carries the AC drive
VSUMA suma 0 DC {vref}
VOUTA outa 0 DC {vref}
XA vdd 0 vref_array suma outa lo rstb lo lo lo lo hi hi hi hi
+ hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo stivra_scgen_half

.control
ac lin 1 10k 10k
let cf = mag(i(vsum0)) / (2*pi*10e3)
echo "feedback_f0 $&cf"
let cf = mag(i(vsum1)) / (2*pi*10e3)
echo "feedback_f1 $&cf"
let cf = mag(i(vsum2)) / (2*pi*10e3)
echo "feedback_f2 $&cf"
let cf = mag(i(vsum3)) / (2*pi*10e3)
echo "feedback_f3 $&cf"
let cf = mag(i(vsum4)) / (2*pi*10e3)
echo "feedback_f4 $&cf"
let cf = mag(i(vsum5)) / (2*pi*10e3)
echo "feedback_f5 $&cf"
let cf = mag(i(vsum6)) / (2*pi*10e3)
echo "feedback_f6 $&cf"
let cf = mag(i(vsum7)) / (2*pi*10e3)
echo "feedback_f7 $&cf"
let cf = mag(i(vsum8)) / (2*pi*10e3)
echo "feedback_f8 $&cf"
let cf = mag(i(vsum9)) / (2*pi*10e3)
echo "feedback_f9 $&cf"
let cf = mag(i(vsum10)) / (2*pi*10e3)
echo "feedback_f10 $&cf"
let cf = mag(i(vsum11)) / (2*pi*10e3)
echo "feedback_f11 $&cf"
let cf = mag(i(vsum12)) / (2*pi*10e3)
echo "feedback_f12 $&cf"
let cf = mag(i(vsum13)) / (2*pi*10e3)
echo "feedback_f13 $&cf"
let cf = mag(i(vsum14)) / (2*pi*10e3)
echo "feedback_f14 $&cf"
let cf = mag(i(vsum15)) / (2*pi*10e3)
echo "feedback_f15 $&cf"
let ca = mag(i(vsuma)) / (2*pi*10e3)
echo "array_f $&ca"
.endc
.end
