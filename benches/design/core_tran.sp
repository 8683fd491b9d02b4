Stivra core transient: 50 kHz sine at 0.25 V differential peak into the bench load

.param ofs=16

* supply, reference and bias
VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RVREF vref_src vref 1k
IIB ib 0 10u
VPD pd 0 0

* lpf2 stand-in: a buffer of the core's own VCMD plus the signal, 1 kOhm a side
ECM cm 0 vcmd 0 1
VSP sp cm SIN(0 0.125 50k)
VSN sn cm SIN(0 -0.125 50k)
RINP sp inp 1k
RINN sn inn 1k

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
save i(vmp) i(vdd) v(outp) v(outn) v(vref)
foreach code 16 15
  alterparam ofs = $code
  reset

* four periods: three to settle, the last one measured
  tran 20n 80u 60u 20n
  linearize
  let n = length(time)
  let last = n - 2
  let t = time[0,last]
  let i = i(vmp)[0,last]
  let w = 2*pi*50e3

* harmonics by direct Fourier sums over exactly one period
  let a1 = 2*mean(i*cos(w*t))
  let b1 = 2*mean(i*sin(w*t))
  let h1 = sqrt(a1^2 + b1^2)
  let hmax = 0
  let k = 2
  while k < 10
    let ak = 2*mean(i*cos(k*w*t))
    let bk = 2*mean(i*sin(k*w*t))
    let hk = sqrt(ak^2 + bk^2)
    if hk > hmax
      let hmax = hk
    end
    let k = k + 1
  end
  let amp_ua = h1*1e6
  let sfdr_db = 20*log10(h1/hmax)
  let dc_ua = mean(i)*1e6
  let cm_mv = 1e3*(mean(v(outp)[0,last] + v(outn)[0,last])/2 - mean(v(vref)[0,last]))
  let idd_ua = -mean(i(vdd)[0,last])*1e6
  echo "amp_ua_ofs$code = $&amp_ua"
  echo "sfdr_db_ofs$code = $&sfdr_db"
  echo "dc_ua_ofs$code = $&dc_ua"
  echo "cm_offset_mv_ofs$code = $&cm_mv"
  echo "idd_ua_ofs$code = $&idd_ua"
end
.endc
.end
