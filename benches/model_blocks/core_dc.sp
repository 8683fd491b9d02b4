Stivra model parameters: driver transfer, trim DAC and output admittance of the core

.param vd=0 ofs=15

* supply, reference and bias
VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RVREF vref_src vref 1k
VPD pd 0 0
XBIAS vdd 0 pd ib_scgen ib_lpf1 ib_lpf2 ib stivra_bias
* the other blocks' bias inputs: the generator's NMOS diode, the filters' PMOS diodes
Xibscgen ib_scgen ib_scgen 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
Xiblpf1 ib_lpf1 ib_lpf1 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87
Xiblpf2 ib_lpf2 ib_lpf2 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87

* lpf2 outputs about VCMD, through their closed-loop output impedance
ECM cm 0 vcmd 0 1
VDP dp cm DC {vd/2}
EDN dn cm dp cm -1
RINP dp inp 100
RINN dn inn 100

* offset code, static levels
VOFS0 ofs0 0 {vdd*(ofs-2*floor(ofs/2))}
VOFS1 ofs1 0 {vdd*(floor(ofs/2)-2*floor(ofs/4))}
VOFS2 ofs2 0 {vdd*(floor(ofs/4)-2*floor(ofs/8))}
VOFS3 ofs3 0 {vdd*(floor(ofs/8)-2*floor(ofs/16))}
VOFS4 ofs4 0 {vdd*floor(ofs/16)}

XDUT vdd 0 vref ib pd inp inn vcmd ofs0 ofs1 ofs2 ofs3 ofs4 outp outn stivra_core

* bench load, body floating; the AC source probes the output admittance of OUTP
VMP outp lp0 0
RSP lp0 lp1 200
RBP lp1 body 1k
CBP lp1 body 10n
VMN outn ln0 0
RSN ln0 ln1 200
RBN ln1 body 1k
CBN ln1 body 10n
RBODY body 0 1G
CRP outp 0 200f
CRN outn 0 200f
ITP body outp DC 0 AC 1

.control
set wr_singlescale
set wr_vecnames
* transfer at the trim point code
alterparam ofs = 15
reset
dc vdp -0.2 0.2 0.005
let vdiff = v(dp) - v(dn)
let idiff = (i(vmp) - i(vmn)) / 2
let gp = v(xdut.gp)
let gn = v(xdut.gn)
wrdata core_transfer.dat vdiff idiff gp gn

* DAC at zero input, every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam ofs = $code
  reset
  op
  let i_ua = (i(vmp) - i(vmn)) * 0.5e6
  echo "dac_code $code $&i_ua"
end

* output admittance at 50 kHz, OFS 15, less the bench load's own
alterparam ofs = 15
reset
ac lin 1 50k 50k
let yside = 1 / (v(outp) - v(body)) - 1 / (200 + 1 / (1e-3 + j(2 * pi * 50e3 * 10e-9)))
let yre = real(yside)
let yim = imag(yside)
echo "output_admittance $&yre $&yim"

* loop error over gate drive at the third harmonic, differential drive
* Across +/-0.3 V of input the ratio moves by 5% at most, so one point serves.
alter @itp[acmag] = 0
alter @vdp[acmag] = 0.5
ac lin 1 150k 150k
let ratio = ((v(dp) - v(xdut.a)) - (v(dn) - v(xdut.b))) / (v(xdut.gp) - v(xdut.gn))
let rre = real(ratio)
let rim = imag(ratio)
echo "loop_ratio $&rre $&rim"
.endc
.end
