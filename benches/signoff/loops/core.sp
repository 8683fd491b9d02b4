* Stivra core stability: driver, reference and common-mode loops, at rest and at both ends of the swing

.param vd_hi0=0.25 vd_lo0=-0.25 vd_hi31=0.25 vd_lo31=-0.25

VDD vdd 0 {vdd}
VPD pd 0 0
VHI hi 0 {vdd}

* bias block as at the top, its other outputs into the diodes of the generator and filters
.subckt bias_block vdd pd ib
XBIAS vdd 0 pd ib_scgen ib_lpf1 ib_lpf2 ib stivra_bias
XLGEN ib_scgen ib_scgen 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XLLPF1 ib_lpf1 ib_lpf1 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87
XLLPF2 ib_lpf2 ib_lpf2 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87
.ends

.subckt load outp outn body
RSP outp lp1 200
RBP lp1 body 1k
CBP lp1 body 10n
RSN outn ln1 200
RBN ln1 body 1k
CBN ln1 body 10n
RBODY body 0 1G
.ends

* one core with a DC differential input; dp/sp and dn/sn take the AC stimulus or are tied
.subckt swing vdd pd ofs0 ofs1 ofs2 ofs3 ofs4 dp sp dn sn op on b vd=0
VR vr 0 DC {vref}
RV vr vref 1k
XB vdd pd ib bias_block
ECM cm 0 vcmd 0 1
VDP dp cm DC {vd/2}
VDN dn cm DC {-vd/2}
RIP sp inp 1k
RIN sn inn 1k
XDUT vdd 0 vref ib pd inp inn vcmd ofs0 ofs1 ofs2 ofs3 ofs4 op on stivra_core
XL op on b load
.ends

* A_P, A_N, then common mode with the body floating and with 100 pF, each closed and broken at nc
.subckt loops vdd pd ofs0 ofs1 ofs2 ofs3 ofs4 vd=0
XP vdd pd ofs0 ofs1 ofs2 ofs3 ofs4 dp_p sp_p dn_p dn_p op_p on_p b_p swing vd={vd}
VSP sp_p dp_p DC 0 AC 1
XN vdd pd ofs0 ofs1 ofs2 ofs3 ofs4 dp_n dp_n dn_n sn_n op_n on_n b_n swing vd={vd}
VSN sn_n dn_n DC 0 AC 1
XF vdd pd ofs0 ofs1 ofs2 ofs3 ofs4 dp_f dp_f dn_f dn_f op_f on_f b_f swing vd={vd}
ITFP 0 op_f DC 0 AC 1
ITFN 0 on_f DC 0 AC 1
XFO vdd pd ofs0 ofs1 ofs2 ofs3 ofs4 dp_fo dp_fo dn_fo dn_fo op_fo on_fo b_fo swing vd={vd}
ITFOP 0 op_fo DC 0 AC 1
ITFON 0 on_fo DC 0 AC 1
* 1 F on nc breaks the common-mode loop and keeps the DC point
CBREAKFO xfo.xdut.nc 0 1
XC vdd pd ofs0 ofs1 ofs2 ofs3 ofs4 dp_c dp_c dn_c dn_c op_c on_c b_c swing vd={vd}
ITCP 0 op_c DC 0 AC 1
ITCN 0 on_c DC 0 AC 1
CBC b_c 0 100p
XCO vdd pd ofs0 ofs1 ofs2 ofs3 ofs4 dp_co dp_co dn_co dn_co op_co on_co b_co swing vd={vd}
ITCOP 0 op_co DC 0 AC 1
ITCON 0 on_co DC 0 AC 1
CBCO b_co 0 100p
CBREAKCO xco.xdut.nc 0 1
.ends

* at rest, the reference branch broken at its mirrors' gates (voltage, then current
* injection), then +50 and -50 uA at OFS 0 and 31: each output PMOS near one end of its
* swing (30 or 130 uA); 32 copies of the core in all
XREST vdd pd hi hi hi hi 0 loops
XREFV vdd pd hi hi hi hi 0 dp_rv dp_rv dn_rv dn_rv op_rv on_rv b_rv swing
XREFI vdd pd hi hi hi hi 0 dp_ri dp_ri dn_ri dn_ri op_ri on_ri b_ri swing
XH0 vdd pd 0 0 0 0 0 loops vd={vd_hi0}
XL0 vdd pd 0 0 0 0 0 loops vd={vd_lo0}
XH31 vdd pd hi hi hi hi hi loops vd={vd_hi31}
XL31 vdd pd hi hi hi hi hi loops vd={vd_lo31}

.options klu

.control
* only the nodes the loop gains need
set cases = ( rest h0 l0 h31 l31 )
foreach case $cases
  save v(x{$case}.xp.inp) v(x{$case}.xp.xdut.a) v(x{$case}.xn.inn) v(x{$case}.xn.xdut.b)
  save v(x{$case}.op_p) v(x{$case}.on_p) v(x{$case}.op_f) v(x{$case}.on_f) v(x{$case}.op_fo) v(x{$case}.on_fo)
  save v(x{$case}.op_c) v(x{$case}.on_c) v(x{$case}.op_co) v(x{$case}.on_co)
end
save v(xrefv.xdut.pg_mirrors) i(v.xrefv.xdut.vprobe_ref) v(xrefi.xdut.pg_mirrors) i(v.xrefi.xdut.vprobe_ref)

* DC input for +50 and -50 uA: one linear correction at each OFS code, so the currents
* do not depend on R_S or the DAC
op
let g0 = (v(xh0.op_p) - v(xh0.on_p) - v(xl0.op_p) + v(xl0.on_p)) / 2400 / 0.5
let g31 = (v(xh31.op_p) - v(xh31.on_p) - v(xl31.op_p) + v(xl31.on_p)) / 2400 / 0.5
let i0 = (v(xh0.op_p) - v(xh0.on_p) + v(xl0.op_p) - v(xl0.on_p)) / 2400 / 2
let i31 = (v(xh31.op_p) - v(xh31.on_p) + v(xl31.op_p) - v(xl31.on_p)) / 2400 / 2
let hi0 = (50u - i0) / g0
let lo0 = (-50u - i0) / g0
let hi31 = (50u - i31) / g31
let lo31 = (-50u - i31) / g31
alterparam vd_hi0 = $&hi0
alterparam vd_lo0 = $&lo0
alterparam vd_hi31 = $&hi31
alterparam vd_lo31 = $&lo31
reset

op
let load_h0 = 1e6 * (v(xh0.op_p) - v(xh0.on_p)) / 2400
let load_l0 = 1e6 * (v(xl0.op_p) - v(xl0.on_p)) / 2400
let load_h31 = 1e6 * (v(xh31.op_p) - v(xh31.on_p)) / 2400
let load_l31 = 1e6 * (v(xl31.op_p) - v(xl31.on_p)) / 2400
echo "iload_plus_ofs0_ua = $&load_h0"
echo "iload_minus_ofs0_ua = $&load_l0"
echo "iload_plus_ofs31_ua = $&load_h31"
echo "iload_minus_ofs31_ua = $&load_l31"

alter @v.xrefv.xdut.vprobe_ref[acmag] = 1
alter @i.xrefi.xdut.iprobe_ref[acmag] = 1
ac dec 40 1k 1g

* loop gain of each copy: T = v(-)/(v(+) - v(-)), broken at a gate, which carries no current;
* common mode T = Z_open/Z_closed - 1
* Every measure gets its own name, because a failed one would keep the value of the copy before it.
foreach case $cases
  let t_p_{$case} = v(x{$case}.xp.xdut.a)/(v(x{$case}.xp.inp) - v(x{$case}.xp.xdut.a))
  let t_n_{$case} = v(x{$case}.xn.xdut.b)/(v(x{$case}.xn.inn) - v(x{$case}.xn.xdut.b))
  let t_f_{$case} = (v(x{$case}.op_fo) + v(x{$case}.on_fo))/(v(x{$case}.op_f) + v(x{$case}.on_f)) - 1
  let t_c_{$case} = (v(x{$case}.op_co) + v(x{$case}.on_co))/(v(x{$case}.op_c) + v(x{$case}.on_c)) - 1
  foreach loop p n f c
    let db_{$loop}_{$case} = db(t_{$loop}_{$case})
    let ph_{$loop}_{$case} = 180/pi*cph(t_{$loop}_{$case})
    meas ac ugf_{$loop}_{$case} when db_{$loop}_{$case}=0 fall=1
    meas ac phase_{$loop}_{$case} find ph_{$loop}_{$case} at=ugf_{$loop}_{$case}
    let pm_{$loop}_{$case} = 180 + phase_{$loop}_{$case}
    let f_{$loop}_{$case} = ugf_{$loop}_{$case}/1e6
    let pm = pm_{$loop}_{$case}
    let fc = f_{$loop}_{$case}
    echo "$loop $case: $&pm deg at $&fc MHz"
  end
end
* the reference branch's injections, for the bench's return ratio
let ref_v1_re = real(v(xrefv.xdut.pg_mirrors))
let ref_v1_im = imag(v(xrefv.xdut.pg_mirrors))
let ref_i1_re = -real(i(v.xrefv.xdut.vprobe_ref))
let ref_i1_im = -imag(i(v.xrefv.xdut.vprobe_ref))
let ref_v2_re = real(v(xrefi.xdut.pg_mirrors))
let ref_v2_im = imag(v(xrefi.xdut.pg_mirrors))
let ref_i2_re = -real(i(v.xrefi.xdut.vprobe_ref))
let ref_i2_im = -imag(i(v.xrefi.xdut.vprobe_ref))
set wr_singlescale
set wr_vecnames
wrdata core_reference.txt ref_v1_re ref_v1_im ref_i1_re ref_i1_im ref_v2_re ref_v2_im ref_i2_re ref_i2_im
meas ac g50k_p find db_p_rest at=50k
meas ac g50k_n find db_n_rest at=50k

* worst over both ends of the swing and both OFS ends
let driver_pm = pm_p_h0
let driver_fc = f_p_h0
let cm_pm = pm_f_h0
let cm_fc = f_f_h0
foreach case h0 l0 h31 l31
  foreach loop p n
    let pm = pm_{$loop}_{$case}
    if pm < driver_pm
      let driver_pm = pm
      let driver_fc = f_{$loop}_{$case}
    end
  end
  foreach loop f c
    let pm = pm_{$loop}_{$case}
    if pm < cm_pm
      let cm_pm = pm
      let cm_fc = f_{$loop}_{$case}
    end
  end
end

echo "pm_driver_deg = $&pm_p_rest"
echo "pm_driver_deg = $&pm_n_rest"
echo "pm_cm_deg = $&pm_f_rest"
echo "pm_cm_deg = $&pm_c_rest"
echo "fc_driver_p_mhz = $&f_p_rest"
echo "fc_driver_n_mhz = $&f_n_rest"
echo "fc_cm_floating_mhz = $&f_f_rest"
echo "fc_cm_body_100p_mhz = $&f_c_rest"
echo "loop_gain_50k_p_db = $&g50k_p"
echo "loop_gain_50k_n_db = $&g50k_n"
echo "pm_driver_deg = $&driver_pm"
echo "pm_cm_deg = $&cm_pm"
echo "fc_driver_swing_mhz = $&driver_fc"
echo "fc_cm_swing_mhz = $&cm_fc"
.endc
.end
