* stivra_lpf loops: differential and common-mode loop gain of both sections

vsup VDD 0 {vdd}
vref VREF_SRC 0 {vref}
vcmd VCMD_SRC 0 1.27
vpd PD 0 0
vinp SRCP 0 {vref}
vinn SRCN 0 {vref}

* Each copy has its own bias block as at the top, with its generator and core outputs
* into the diodes of those blocks.
.subckt open_first VDD PD VREF_SRC VCMD_SRC SRCP SRCN vp=0 vn=0 ip=0 in=0
rref VREF_SRC VREF 1k
rcmd VCMD_SRC VCMD 10k
xbias VDD 0 PD IBS IB1 IB2 IBC stivra_bias
xlgen IBS IBS 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xlcore IBC IBC VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
rinp SRCP INP 1k
rinn SRCN INN 1k
xamp1 VDD 0 IB1 PD VREF CMS1 SUMP1 SUMN1 DRIVEN DRIVEP stivra_lpf_opamp
* Tian probes: 0 V in series and 0 A shunt, so the operating point stays as in use
vprobep MIDP DRIVEP dc 0 ac {vp}
vproben MIDN DRIVEN dc 0 ac {vn}
iprobep 0 MIDP dc 0 ac {ip}
iproben 0 MIDN dc 0 ac {in}
xrc1 0 INP INN SUMP1 SUMN1 MIDP MIDN CMS1 stivra_lpf_rc
xlpf2 VDD 0 IB2 PD VCMD MIDP MIDN OUTP OUTN stivra_lpf
xloadp 0 OUTP 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xloadn 0 OUTN 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
Cw_loadp OUTP 0 30f
Cw_loadn OUTN 0 30f
.ends open_first

.subckt open_second VDD PD VREF_SRC VCMD_SRC SRCP SRCN vp=0 vn=0 ip=0 in=0
rref VREF_SRC VREF 1k
rcmd VCMD_SRC VCMD 10k
xbias VDD 0 PD IBS IB1 IB2 IBC stivra_bias
xlgen IBS IBS 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xlcore IBC IBC VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
rinp SRCP INP 1k
rinn SRCN INN 1k
xlpf1 VDD 0 IB1 PD VREF INP INN MIDP MIDN stivra_lpf
xamp2 VDD 0 IB2 PD VCMD CMS2 SUMP2 SUMN2 DRIVEN DRIVEP stivra_lpf_opamp
vprobep OUTP DRIVEP dc 0 ac {vp}
vproben OUTN DRIVEN dc 0 ac {vn}
iprobep 0 OUTP dc 0 ac {ip}
iproben 0 OUTN dc 0 ac {in}
xrc2 0 MIDP MIDN SUMP2 SUMN2 OUTP OUTN CMS2 stivra_lpf_rc
xloadp 0 OUTP 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xloadn 0 OUTN 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
Cw_loadp OUTP 0 30f
Cw_loadn OUTN 0 30f
.ends open_second

* lpf1 differential, voltage then current injection
xdv1 VDD PD VREF_SRC VCMD_SRC SRCP SRCN open_first vp=1 vn=-1
xdi1 VDD PD VREF_SRC VCMD_SRC SRCP SRCN open_first ip=1 in=-1
* lpf1 common mode
xcv1 VDD PD VREF_SRC VCMD_SRC SRCP SRCN open_first vp=1 vn=1
xci1 VDD PD VREF_SRC VCMD_SRC SRCP SRCN open_first ip=1 in=1
* lpf2 differential
xdv2 VDD PD VREF_SRC VCMD_SRC SRCP SRCN open_second vp=1 vn=-1
xdi2 VDD PD VREF_SRC VCMD_SRC SRCP SRCN open_second ip=1 in=-1
* lpf2 common mode
xcv2 VDD PD VREF_SRC VCMD_SRC SRCP SRCN open_second vp=1 vn=1
xci2 VDD PD VREF_SRC VCMD_SRC SRCP SRCN open_second ip=1 in=1

.control
save v(xdv1.MIDP) v(xdv1.MIDN) v(xdi1.MIDP) v(xdi1.MIDN) v(xcv1.MIDP) v(xcv1.MIDN) v(xci1.MIDP) v(xci1.MIDN)
save v(xdv2.OUTP) v(xdv2.OUTN) v(xdi2.OUTP) v(xdi2.OUTN) v(xcv2.OUTP) v(xcv2.OUTN) v(xci2.OUTP) v(xci2.OUTN)
save i(v.xdv1.vprobep) i(v.xdv1.vproben) i(v.xdi1.vprobep) i(v.xdi1.vproben)
save i(v.xcv1.vprobep) i(v.xcv1.vproben) i(v.xci1.vprobep) i(v.xci1.vproben)
save i(v.xdv2.vprobep) i(v.xdv2.vproben) i(v.xdi2.vprobep) i(v.xdi2.vproben)
save i(v.xcv2.vprobep) i(v.xcv2.vproben) i(v.xci2.vprobep) i(v.xci2.vproben)
ac dec 50 10 1g

* Half-circuit quantities: node voltage on the load side and probe current into it.
* The return ratio follows from both injections, T = -v1 (i2 + v1) / (v2 i1 + v1^2).
let v1 = (v(xdv1.MIDP)-v(xdv1.MIDN))/2
let i1 = -(i(v.xdv1.vprobep)-i(v.xdv1.vproben))/2
let v2 = (v(xdi1.MIDP)-v(xdi1.MIDN))/2
let i2 = -(i(v.xdi1.vprobep)-i(v.xdi1.vproben))/2
let t_lpf1_dm = -v1*(i2+v1)/(v2*i1+v1*v1)

let v1 = (v(xcv1.MIDP)+v(xcv1.MIDN))/2
let i1 = -(i(v.xcv1.vprobep)+i(v.xcv1.vproben))/2
let v2 = (v(xci1.MIDP)+v(xci1.MIDN))/2
let i2 = -(i(v.xci1.vprobep)+i(v.xci1.vproben))/2
let t_lpf1_cm = -v1*(i2+v1)/(v2*i1+v1*v1)

let v1 = (v(xdv2.OUTP)-v(xdv2.OUTN))/2
let i1 = -(i(v.xdv2.vprobep)-i(v.xdv2.vproben))/2
let v2 = (v(xdi2.OUTP)-v(xdi2.OUTN))/2
let i2 = -(i(v.xdi2.vprobep)-i(v.xdi2.vproben))/2
let t_lpf2_dm = -v1*(i2+v1)/(v2*i1+v1*v1)

let v1 = (v(xcv2.OUTP)+v(xcv2.OUTN))/2
let i1 = -(i(v.xcv2.vprobep)+i(v.xcv2.vproben))/2
let v2 = (v(xci2.OUTP)+v(xci2.OUTN))/2
let i2 = -(i(v.xci2.vprobep)+i(v.xci2.vproben))/2
let t_lpf2_cm = -v1*(i2+v1)/(v2*i1+v1*v1)

* gain at 10 Hz and 50 kHz, crossover and phase margin of each loop
let tdb = db(t_lpf1_dm)
let tph = cph(t_lpf1_dm)*180/pi
meas ac lpf1_dm_loop_dc_db find tdb at=10
meas ac lpf1_dm_loop_50k_db find tdb at=50k
meas ac ugf when tdb=0 fall=1
meas ac phase find tph at=$&ugf
let lpf1_dm_ugf_mhz = ugf/1e6
let pm = 180+phase
echo "lpf1_dm_ugf_mhz = $&lpf1_dm_ugf_mhz"
echo "pm_lpf_deg = $&pm"

let tdb = db(t_lpf1_cm)
let tph = cph(t_lpf1_cm)*180/pi
meas ac lpf1_cm_loop_dc_db find tdb at=10
meas ac lpf1_cm_loop_50k_db find tdb at=50k
meas ac ugf when tdb=0 fall=1
meas ac phase find tph at=$&ugf
let lpf1_cm_ugf_mhz = ugf/1e6
let pm = 180+phase
echo "lpf1_cm_ugf_mhz = $&lpf1_cm_ugf_mhz"
echo "pm_lpf_deg = $&pm"

let tdb = db(t_lpf2_dm)
let tph = cph(t_lpf2_dm)*180/pi
meas ac lpf2_dm_loop_dc_db find tdb at=10
meas ac lpf2_dm_loop_50k_db find tdb at=50k
meas ac ugf when tdb=0 fall=1
meas ac phase find tph at=$&ugf
let lpf2_dm_ugf_mhz = ugf/1e6
let pm = 180+phase
echo "lpf2_dm_ugf_mhz = $&lpf2_dm_ugf_mhz"
echo "pm_lpf_deg = $&pm"

let tdb = db(t_lpf2_cm)
let tph = cph(t_lpf2_cm)*180/pi
meas ac lpf2_cm_loop_dc_db find tdb at=10
meas ac lpf2_cm_loop_50k_db find tdb at=50k
meas ac ugf when tdb=0 fall=1
meas ac phase find tph at=$&ugf
let lpf2_cm_ugf_mhz = ugf/1e6
let pm = 180+phase
echo "lpf2_cm_ugf_mhz = $&lpf2_cm_ugf_mhz"
echo "pm_lpf_deg = $&pm"

.endc

.end
