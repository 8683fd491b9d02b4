Stivra model parameters: driver response to a clean 50 kHz sine

.param vamp=0.25 ofs=15

* supply, reference and bias
VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RVREF vref_src vref 1k
IIB ib 0 10u
VPD pd 0 0

* lpf2 outputs about VCMD, through their closed-loop output impedance
ECM cm 0 vcmd 0 1
VDP dp cm DC 0 SIN(0 {vamp/2} 50k)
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
save i(vmp) i(vmn) v(dp) v(dn) v(xdut.a) v(xdut.b)
tran 10n 60u 0 10n
wrdata core_sine.dat i(vmp) i(vmn) v(dp) v(dn) v(xdut.a) v(xdut.b)
.endc
.end
