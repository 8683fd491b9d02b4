Stivra output impedance at 50 kHz, each side in turn, bench load in place, body floating

* DC input for +50 and -50 uA, first guesses that the control block corrects
.param vd_hi0=0.25 vd_lo0=-0.25 vd_hi31=0.25 vd_lo31=-0.25

VDD vdd 0 {vdd}
VPD pd 0 0
VHI hi 0 {vdd}

* The core configuration supplies only stivra_core, so the bias schematic comes from here.
* Where signoff supplies stivra_bias itself, it drops this copy.
.include $ROOT/spice/stivra_bias.spice

* bias block as at the top, its other outputs into the diodes of the generator and filters
.subckt bias_block vdd pd ib
XBIAS vdd 0 pd ib_scgen ib_lpf1 ib_lpf2 ib stivra_bias
XLGEN ib_scgen ib_scgen 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XLLPF1 ib_lpf1 ib_lpf1 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87
XLLPF2 ib_lpf2 ib_lpf2 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87
.ends

.subckt side_load out body
RS out mid 200
RB mid body 1k
CB mid body 10n
.ends

* one core, its bias and input network, and the bench load with the body floating
.subckt zcase outp outn body vdd pd ofs0 ofs1 ofs2 ofs3 ofs4 vd=0
VREF vref_source 0 {vref}
RVREF vref_source vref 1k
XB vdd pd ib bias_block
ECM cm 0 vcmd 0 1
VDP dp cm DC {vd/2}
VDN dn cm DC {-vd/2}
RINP dp inp 1k
RINN dn inn 1k
XDUT vdd 0 vref ib pd inp inn vcmd ofs0 ofs1 ofs2 ofs3 ofs4 outp outn stivra_core
XLP outp body side_load
XLN outn body side_load
RBODY body 0 1G
* route from the core to the macro edge, the top netlist's estimate, counted as part of
* each side
CRP outp 0 200f
CRN outn 0 200f
.ends

* at rest, OFS 15
XQP op_qp on_qp b_qp vdd pd hi hi hi hi 0 zcase
ITQP b_qp op_qp DC 0 AC 1
XQN op_qn on_qn b_qn vdd pd hi hi hi hi 0 zcase
ITQN b_qn on_qn DC 0 AC 1

* +50 uA and -50 uA at OFS 0
XH0P op_h0p on_h0p b_h0p vdd pd 0 0 0 0 0 zcase vd={vd_hi0}
ITH0P b_h0p op_h0p DC 0 AC 1
XH0N op_h0n on_h0n b_h0n vdd pd 0 0 0 0 0 zcase vd={vd_hi0}
ITH0N b_h0n on_h0n DC 0 AC 1
XL0P op_l0p on_l0p b_l0p vdd pd 0 0 0 0 0 zcase vd={vd_lo0}
ITL0P b_l0p op_l0p DC 0 AC 1
XL0N op_l0n on_l0n b_l0n vdd pd 0 0 0 0 0 zcase vd={vd_lo0}
ITL0N b_l0n on_l0n DC 0 AC 1

* +50 uA and -50 uA at OFS 31
XH31P op_h31p on_h31p b_h31p vdd pd hi hi hi hi hi zcase vd={vd_hi31}
ITH31P b_h31p op_h31p DC 0 AC 1
XH31N op_h31n on_h31n b_h31n vdd pd hi hi hi hi hi zcase vd={vd_hi31}
ITH31N b_h31n on_h31n DC 0 AC 1
XL31P op_l31p on_l31p b_l31p vdd pd hi hi hi hi hi zcase vd={vd_lo31}
ITL31P b_l31p op_l31p DC 0 AC 1
XL31N op_l31n on_l31n b_l31n vdd pd hi hi hi hi hi zcase vd={vd_lo31}
ITL31N b_l31n on_l31n DC 0 AC 1

* common mode: both outputs driven together
XCM op_cm on_cm b_cm vdd pd hi hi hi hi 0 zcase
ITCMP 0 op_cm DC 0 AC 1
ITCMN 0 on_cm DC 0 AC 1

.control
save all

* DC input for +50 and -50 uA: one linear correction at each OFS code
* The correction comes from a first operating point, so the load currents do not depend
* on R_S or the DAC.
op
let g0 = (v(op_h0p) - v(on_h0p) - v(op_l0p) + v(on_l0p)) / 2400 / 0.5
let g31 = (v(op_h31p) - v(on_h31p) - v(op_l31p) + v(on_l31p)) / 2400 / 0.5
let i0 = (v(op_h0p) - v(on_h0p) + v(op_l0p) - v(on_l0p)) / 2400 / 2
let i31 = (v(op_h31p) - v(on_h31p) + v(op_l31p) - v(on_l31p)) / 2400 / 2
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
let load_h0 = 1e6 * (v(op_h0p) - v(on_h0p)) / 2400
let load_l0 = 1e6 * (v(op_l0p) - v(on_l0p)) / 2400
let load_h31 = 1e6 * (v(op_h31p) - v(on_h31p)) / 2400
let load_l31 = 1e6 * (v(op_l31p) - v(on_l31p)) / 2400
echo "iload_plus_ofs0_ua = $&load_h0"
echo "iload_minus_ofs0_ua = $&load_l0"
echo "iload_plus_ofs31_ua = $&load_h31"
echo "iload_minus_ofs31_ua = $&load_l31"

ac lin 1 50k 50k
let s = 2 * pi * 50e3 * j(1)
let zload = 200 + 1 / (1 / 1000 + s * 10e-9)

* each side: half the core's differential impedance
* With the body floating, the test current returns through the other side's load and the
* common-mode loop carries none of it. Both loads are taken out, and half of what is left
* is the side's share.
let zp_q = mag(1 / (1 / (v(op_qp) - v(b_qp)) - 1 / zload) - zload) / 2e6
let zn_q = mag(1 / (1 / (v(on_qn) - v(b_qn)) - 1 / zload) - zload) / 2e6
let zp_h0 = mag(1 / (1 / (v(op_h0p) - v(b_h0p)) - 1 / zload) - zload) / 2e6
let zn_h0 = mag(1 / (1 / (v(on_h0n) - v(b_h0n)) - 1 / zload) - zload) / 2e6
let zp_l0 = mag(1 / (1 / (v(op_l0p) - v(b_l0p)) - 1 / zload) - zload) / 2e6
let zn_l0 = mag(1 / (1 / (v(on_l0n) - v(b_l0n)) - 1 / zload) - zload) / 2e6
let zp_h31 = mag(1 / (1 / (v(op_h31p) - v(b_h31p)) - 1 / zload) - zload) / 2e6
let zn_h31 = mag(1 / (1 / (v(on_h31n) - v(b_h31n)) - 1 / zload) - zload) / 2e6
let zp_l31 = mag(1 / (1 / (v(op_l31p) - v(b_l31p)) - 1 / zload) - zload) / 2e6
let zn_l31 = mag(1 / (1 / (v(on_l31n) - v(b_l31n)) - 1 / zload) - zload) / 2e6
* common-mode voltage over the total current
let zcm = mag(v(op_cm) + v(on_cm)) / 4e6

let sides = vector(10)
let sides[0] = zp_q
let sides[1] = zn_q
let sides[2] = zp_h0
let sides[3] = zn_h0
let sides[4] = zp_l0
let sides[5] = zn_l0
let sides[6] = zp_h31
let sides[7] = zn_h31
let sides[8] = zp_l31
let sides[9] = zn_l31
let zout_min_mohm = vecmin(sides)

echo "zout_p_mohm = $&zp_q"
echo "zout_n_mohm = $&zn_q"
echo "zout_plus_ofs0_p_mohm = $&zp_h0"
echo "zout_plus_ofs0_n_mohm = $&zn_h0"
echo "zout_minus_ofs0_p_mohm = $&zp_l0"
echo "zout_minus_ofs0_n_mohm = $&zn_l0"
echo "zout_plus_ofs31_p_mohm = $&zp_h31"
echo "zout_plus_ofs31_n_mohm = $&zn_h31"
echo "zout_minus_ofs31_p_mohm = $&zp_l31"
echo "zout_minus_ofs31_n_mohm = $&zn_l31"
echo "zout_min_mohm = $&zout_min_mohm"
echo "zout_cm_mohm = $&zcm"
.endc
.end
