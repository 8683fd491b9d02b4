Stivra output impedance of one side against frequency, at rest, bench load in place, body floating

* the case at rest (OFS 15, OUTP) of the sign-off zout bench, unchanged
VDD vdd 0 {vdd}
VPD pd 0 0
VHI hi 0 {vdd}

.subckt side_load out body
RS out mid 200
RB mid body 1k
CB mid body 10n
.ends

.subckt zcase outp outn body vdd pd ofs0 ofs1 ofs2 ofs3 ofs4 vd=0
VREF vref_source 0 {vref}
RVREF vref_source vref 1k
IIB ib 0 10u
ECM cm 0 vcmd 0 1
VDP dp cm DC {vd/2}
VDN dn cm DC {-vd/2}
RINP dp inp 1k
RINN dn inn 1k
XDUT vdd 0 vref ib pd inp inn vcmd ofs0 ofs1 ofs2 ofs3 ofs4 outp outn stivra_core
XLP outp body side_load
XLN outn body side_load
RBODY body 0 1G
CRP outp 0 200f
CRN outn 0 200f
.ends

XQP op_qp on_qp b_qp vdd pd hi hi hi hi 0 zcase
ITQP b_qp op_qp DC 0 AC 1

.control
save v(op_qp) v(b_qp)
ac dec 20 1k 10meg

let s = 2 * pi * frequency * j(1)
let zload = 200 + 1 / (1 / 1000 + s * 10e-9)
* the side's share is half the core's differential impedance, as in the zout bench
let zcore = 1 / (1 / (v(op_qp) - v(b_qp)) - 1 / zload) - zload
let zout_mohm = mag(zcore) / 2e6
let zout_deg = 180 / pi * cph(zcore)

set wr_singlescale
set wr_vecnames
wrdata zout_sweep.dat zout_mohm zout_deg

meas ac zout_1k_mohm find zout_mohm at=1k
meas ac zout_50k_mohm find zout_mohm at=50k
meas ac zout_1meg_mohm find zout_mohm at=1meg
.endc
.end
