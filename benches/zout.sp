Stivra core output impedance at 50 kHz, bench load in place, body floating

* A differential test current flows between the outputs. The load (two sides in series
* through the body) is taken out of the measured impedance, and each side is given half
* of what remains.

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RVREF vref_src vref 1k
IIB ib 0 10u
VPD pd 0 0
VHI hi 0 {vdd}

ECM cm 0 vcmd 0 1
RINP cm inp 1k
RINN cm inn 1k

XDUT vdd 0 vref ib pd inp inn vcmd hi hi hi hi 0 outp outn stivra_core

RSP outp lp1 200
RBP lp1 body 1k
CBP lp1 body 10n
RSN outn ln1 200
RBN ln1 body 1k
CBN ln1 body 10n
RBODY body 0 1G

ITEST outn outp DC 0 AC 1

.control
save v(outp) v(outn)
ac lin 1 50k 50k
let zt = v(outp) - v(outn)
let s = 2*pi*50e3*j(1)
let zside = 200 + 1/(1/1000 + s*10e-9)
let zload = 2*zside
let zcore = 1/(1/zt - 1/zload)
let zp = mag(zcore)/2
let rp = real(1/(1/zcore))/2
let zout_min_mohm = zp/1e6
let rout_mohm = 1/real(1/zcore)*0.5e-6
echo "zout_min_mohm = $&zout_min_mohm"
echo "rout_parallel_mohm = $&rout_mohm"
.endc
.end
