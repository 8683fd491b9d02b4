Stivra generator output impedance at 50 kHz in the hold state

* The default sparse solver is named because ngspice refuses .noise under KLU.
.options sparse

* supply, reference and bias
VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RVREF vref_src vref 1k
VPD spd 0 0
RPD spd pd 1k
XBIAS vdd 0 pd ib ib_lpf1 ib_lpf2 ib_core stivra_bias
* the other bias outputs sink into PMOS diodes, as in the startup bench
XL2 ib_lpf1 ib_lpf1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3 ib_lpf2 ib_lpf2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4 ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* static lines through 1 kOhm
VLO lo_src 0 0
VHI hi_src 0 {vdd}
RLO lo_src lo 1k
RHI hi_src hi 1k

* step 0 after the reset has opened: rst low, every segment idle, AMP code 7
* The lpf1 input resistors are left off, so the figure is the generator's own impedance.
XDUT vdd 0 vref ib pd lo lo hi hi hi lo
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ outp outn clk_lost stivra_scgen

* The summing nodes have no DC path in the hold state, and at ff_hot junction leakage
* left the outputs at 1.48 V common mode. 1 GOhm across each C_F stands in for the periodic
* reset and is 0.1% of C_F's admittance at 50 kHz. It is kept out of the noise.
RDCP xdut.sump outn 1G noisy=0
RDCN xdut.sumn outp 1G noisy=0

* differential test current
ITP 0 outp DC 0 AC 1
ITN outn 0 DC 0 AC 1

.control
op
let vcm = (v(outp) + v(outn)) / 2
let vdiff_mv = (v(outp) - v(outn)) * 1e3
let ib_ua = -i(vdd) * 1e6
echo "out_cm_v = $&vcm"
echo "out_diff_mv = $&vdiff_mv"

ac lin 1 50k 50k
let zdiff = (v(outp) - v(outn))
let zside = mag(zdiff) / 2
let rside = real(zdiff) / 2
let xside = imag(zdiff) / 2
echo "zout_side_ohm = $&zside"
echo "zout_side_real_ohm = $&rside"
echo "zout_side_imag_ohm = $&xside"

* hold-state output noise, the OTA and switches in continuous time
noise v(outp, outn) ITP lin 1 50k 50k
let gen_noise_nv = onoise_spectrum * 1e9
echo "gen_hold_noise_nv = $&gen_noise_nv"
.endc
.end
