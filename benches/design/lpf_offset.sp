* lpf offset: DC at each section's output with its input at rest

* supply, reference and bias
vsup VDD 0 {vdd}
vref VREF_SRC 0 {vref}
rref VREF_SRC VREF 1k
vcmd VCMD_SRC 0 1.27
rcmd VCMD_SRC VCMD 10k
vpd PD 0 0
ibias1 IB1 0 10u
ibias2 IB2 0 10u

* generator at rest, 1 kOhm per side at VREF
vinp SRCP 0 {vref}
vinn SRCN 0 {vref}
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

.control
save v(INP) v(INN) v(MIDP) v(MIDN) v(OUTP) v(OUTN)
op
let lpf1_offset_mv = (v(MIDP)-v(MIDN))*1e3
let lpf2_offset_mv = (v(OUTP)-v(OUTN)-v(MIDP)+v(MIDN))*1e3
echo "lpf1_offset_mv = $&lpf1_offset_mv"
echo "lpf2_offset_mv = $&lpf2_offset_mv"
.endc

.end
