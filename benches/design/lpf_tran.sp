* lpf_tran: stivra_lpf cascade with a 50 kHz sine, amplitude and spurs

.options reltol=1e-5

* supply, reference and bias
vsup VDD 0 {vdd}
vref VREF_SRC 0 {vref}
rref VREF_SRC VREF 1k
vcmd VCMD_SRC 0 1.27
rcmd VCMD_SRC VCMD 10k
* both sections start from power-down, released at 2 us
vpd PD 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
ibias1 IB1 0 10u
ibias2 IB2 0 10u

* generator, 0.29 V differential peak, 1 kOhm per side
vinp SRCP 0 sin({vref} 0.145 50k)
vinn SRCN 0 sin({vref} -0.145 50k)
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
save v(MIDP) v(MIDN) v(OUTP) v(OUTN) i(vsup)

* start-up and two periods to settle, three periods kept, 1000 points a period
tran 20n 100u 40u 20n
fourier 50k v(OUTP)

* Spectrum by direct DFT over exactly three periods of the uniform grid.
linearize v(MIDP) v(MIDN) v(OUTP) v(OUTN) i(vsup)
let npts = 3000
let t = time[0,npts-1]
let out = v(OUTP)[0,npts-1] - v(OUTN)[0,npts-1]
let w = 2*pi*50e3
let harmonics = vector(10)
let k = 1
while k < 10
  let re = 2*mean(out*cos(k*w*t))
  let im = 2*mean(out*sin(k*w*t))
  let harmonics[k] = sqrt(re*re+im*im)
  let k = k+1
end
let out_amp_v = harmonics[1]
let spur = vecmax(harmonics[2,9])
let sfdr_db = 20*log10(out_amp_v/spur)
let h2_dbc = 20*log10(harmonics[2]/out_amp_v)
let h3_dbc = 20*log10(harmonics[3]/out_amp_v)
let mid = v(MIDP)[0,npts-1] - v(MIDN)[0,npts-1]
let re = 2*mean(mid*cos(w*t))
let im = 2*mean(mid*sin(w*t))
let mid_amp_v = sqrt(re*re+im*im)
let lpf1_cm_v = mean(v(MIDP)[0,npts-1] + v(MIDN)[0,npts-1])/2
let lpf2_cm_v = mean(v(OUTP)[0,npts-1] + v(OUTN)[0,npts-1])/2
let idd_avg_ua = -mean(i(vsup)[0,npts-1])*1e6
echo "mid_amp_v = $&mid_amp_v"
echo "out_amp_v = $&out_amp_v"
echo "sfdr_db = $&sfdr_db"
echo "h2_dbc = $&h2_dbc"
echo "h3_dbc = $&h3_dbc"
echo "lpf1_cm_v = $&lpf1_cm_v"
echo "lpf2_cm_v = $&lpf2_cm_v"
echo "idd_avg_ua = $&idd_avg_ua"
.endc

.end
