Stivra model parameters: gain and pole of each filter section, loaded by the next stage

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RVREF vref_src vref 1k
VPD pd 0 0

* generator output about VREF, through its hold-state output impedance
VGP gp_src vref DC 0 AC 0.5
VGN gn_src vref DC 0 AC -0.5
RGP gp_src gen_p 1.35k
RGN gn_src gen_n 1.35k

XBIAS vdd 0 pd ib_scgen ib_lpf1 ib_lpf2 ib_core stivra_bias
Xibscgen ib_scgen ib_scgen 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XLPF1 vdd 0 ib_lpf1 pd vref gen_p gen_n lpf1_p lpf1_n stivra_lpf
XLPF2 vdd 0 ib_lpf2 pd vcmd lpf1_p lpf1_n lpf2_p lpf2_n stivra_lpf
XCORE vdd 0 vref ib_core pd lpf2_p lpf2_n vcmd 0 vdd vdd vdd vdd outp outn stivra_core

* wiring, as in the top netlist
Cw_gen_p gen_p 0 20f
Cw_gen_n gen_n 0 20f
Cw_lpf1_p lpf1_p 0 20f
Cw_lpf1_n lpf1_n 0 20f
Cw_lpf2_p lpf2_p 0 20f
Cw_lpf2_n lpf2_n 0 20f
Cw_vcmd vcmd 0 120f

* bench load, body floating
RSP outp lp1 200
RBP lp1 body 1k
CBP lp1 body 10n
RSN outn ln1 200
RBN ln1 body 1k
CBN ln1 body 10n
RBODY body 0 1G

.control
ac lin 3 50k 150k
let gen = v(gen_p) - v(gen_n)
let first = (v(lpf1_p) - v(lpf1_n)) / gen
let second = (v(lpf2_p) - v(lpf2_n)) / (v(lpf1_p) - v(lpf1_n))
let first_re = real(first)
let first_im = imag(first)
let second_re = real(second)
let second_im = imag(second)
let first_re50 = first_re[0]
let first_im50 = first_im[0]
let second_re50 = second_re[0]
let second_im50 = second_im[0]
let first_re150 = first_re[2]
let first_im150 = first_im[2]
let second_re150 = second_re[2]
let second_im150 = second_im[2]
echo "first_50k $&first_re50 $&first_im50"
echo "second_50k $&second_re50 $&second_im50"
echo "first_150k $&first_re150 $&first_im150"
echo "second_150k $&second_re150 $&second_im150"
.endc
.end
