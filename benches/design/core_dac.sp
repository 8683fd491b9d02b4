Stivra core trim DAC: DC load current at offset codes 0, 1, 15, 16, 30 and 31

.param ofs=0

* supply, reference and bias
VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RVREF vref_src vref 1k
IIB ib 0 10u
VPD pd 0 0

* inputs at VCMD through 1 kOhm, no signal
ECM cm 0 vcmd 0 1
RINP cm inp 1k
RINN cm inn 1k

* offset code, static levels
VOFS0 ofs0 0 {vdd*(ofs-2*floor(ofs/2))}
VOFS1 ofs1 0 {vdd*(floor(ofs/2)-2*floor(ofs/4))}
VOFS2 ofs2 0 {vdd*(floor(ofs/4)-2*floor(ofs/8))}
VOFS3 ofs3 0 {vdd*(floor(ofs/8)-2*floor(ofs/16))}
VOFS4 ofs4 0 {vdd*floor(ofs/16)}

XDUT vdd 0 vref ib pd inp inn vcmd ofs0 ofs1 ofs2 ofs3 ofs4 outp outn stivra_core

* bench load, body floating with a 1 GOhm DC path
VMP outp lp0 0
RSP lp0 lp1 200
RBP lp1 body 1k
CBP lp1 body 10n
VMN outn ln0 0
RSN ln0 ln1 200
RBN ln1 body 1k
CBN ln1 body 10n
RBODY body 0 1G

.control
foreach code 0 1 15 16 30 31
  alterparam ofs = $code
  reset
  op
  let i_ua = i(vmp)*1e6
  echo "i_ofs$code = $&i_ua"
  set i$code = "$&i_ua"
end

let dac_step_ua = ($i31 - $i0)/31
let dac_min_ua = $i0
let dac_max_ua = $i31
let dac_mid_ua = ($i15 + $i16)/2
echo "dac_step_ua = $&dac_step_ua"
echo "dac_min_ua = $&dac_min_ua"
echo "dac_max_ua = $&dac_max_ua"
echo "dac_mid_ua = $&dac_mid_ua"
.endc
.end
