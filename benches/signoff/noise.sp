Stivra output current noise at 50 kHz, estimated from .noise with the generator's kT/C by hand

* The default sparse solver is named because ngspice refuses .noise under KLU.
.options sparse

* supply, reference and power-down
VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RVREF vref_src vref 1k
VPD spd 0 0
RPD spd pd 1k

* bias block as at the top, with the generator's NMOS diode on its sourcing output
XBIAS vdd 0 pd ib_scgen ib_lpf1 ib_lpf2 ib_core_bias stivra_bias
VMIB ib_core ib_core_bias 0
XLGEN ib_scgen ib_scgen 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* generator at rest, 1347 Ohm a side from make scgen-zout (tt, hold state)
* Its noise is the kT/C figure below, so the resistors are kept out of .noise.
VGENP gen_src_p 0 DC {vref} AC 0.5
VGENN gen_src_n 0 DC {vref} AC -0.5
RGENP gen_src_p gen_p 1347 noisy=0
RGENN gen_src_n gen_n 1347 noisy=0

* filters and the drawn core, wired as in the top netlist
XLPF1 vdd 0 ib_lpf1 pd vref gen_p gen_n lpf1_p lpf1_n stivra_lpf
XLPF2 vdd 0 ib_lpf2 pd vcmd lpf1_p lpf1_n lpf2_p lpf2_n stivra_lpf
* OFS 15
XCORE vdd 0 vref ib_core pd lpf2_p lpf2_n vcmd hi hi hi hi lo outp outn stivra_core
Cw_gen_p gen_p 0 20f
Cw_gen_n gen_n 0 20f
Cw_lpf1_p lpf1_p 0 20f
Cw_lpf1_n lpf1_n 0 20f
Cw_lpf2_p lpf2_p 0 20f
Cw_lpf2_n lpf2_n 0 20f
Cw_vcmd vcmd 0 120f
Cw_outp outp 0 200f
Cw_outn outn 0 200f

* static code lines through 1 kOhm
VHI hi_src 0 {vdd}
VLO lo_src 0 0
RHI hi_src hi 1k
RLO lo_src lo 1k

* bench load per side, body floating
VMP outp load_p 0
VMN outn load_n 0
RSP load_p mid_p 200
RBP mid_p body 1k
CBP mid_p body 10n
RSN load_n mid_n 200
RBN mid_n body 1k
CBN mid_n body 10n
RBODY body 0 1G

* load current (i(OUTP) - i(OUTN))/2 as a voltage, 1e6 V/A, so 1 uV/sqrt(Hz) reads
* 1 pA/sqrt(Hz). Every current figure below is this load current.
HP iout_half 0 VMP 0.5e6
HN iout iout_half VMN -0.5e6

* one unit capacitor alone, to read C_u at the corner
VCU cu 0 DC 0 AC 1
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* run temperature, for kT
BTEMP temperature 0 V=temper

.control
op
let iout_dc_ua = v(iout)
let ib_core_ua = i(VMIB) * 1e6
let kelvin = v(temperature) + 273.15
echo "ib_core_ua = $&ib_core_ua"
echo "iout_dc_ua = $&iout_dc_ua"
set kelvin = "$&kelvin"

* filter gain and C_u at 50 kHz
ac lin 1 50k 50k
let lpf_gain = mag((v(lpf2_p) - v(lpf2_n)) / (v(gen_p) - v(gen_n)))
let driver_us = mag(v(iout) / (v(lpf2_p) - v(lpf2_n)))
let c_unit = mag(i(VCU)) / (2 * pi * 50e3)
set lpf_gain = "$&lpf_gain"
set c_unit = "$&c_unit"
echo "lpf_gain_50k = $&lpf_gain"
echo "driver_gm_us = $&driver_us"

* .noise on the load current over 49 to 51 kHz in 10 Hz steps
noise v(iout) VGENP lin 201 49k 51k
setplot noise1
let psd = onoise_spectrum^2
let density = onoise_spectrum[100]
let low = psd[0,99]
let high = psd[101,200]
let band_low = 10 * (mean(low) * length(low) - (low[0] + low[99]) / 2)
let band_high = 10 * (mean(high) * length(high) - (high[0] + high[99]) / 2)
let in_density_pa = density * 1e6
let in_band_na = sqrt(band_low + band_high) * 1e3
echo "in_density_pa = $&in_density_pa"
echo "in_band_na = $&in_band_na"
set in_band = "$&in_band_na"

* kT/C: capacitances, clock and kT
let r_sense = 5e3
let f_clock = 1.6e6
let c_units_array = 64
let c_units_feedback = 203.75
let c_u = $c_unit
let c_array = c_units_array * c_u
let c_feedback = c_units_feedback * c_u
let kt = 1.380649e-23 * $kelvin
let c_u_ff = c_u * 1e15
echo "c_unit_ff = $&c_u_ff"

* array: kT C_array on C_F each half clock, folded into 0 to f_clock/2
* We count all 64 units at every half clock, which is pessimistic, because at most 13
* units change in a step.
let array_sample = kt * c_array / c_feedback^2
let array_side = 2 * array_sample / (f_clock / 2)

* reset: kT/C_F twice a period, each held half a period
* The held sample has a sinc of the hold, which is 0.64 at 50 kHz.
let f_reset = f_clock / 16
let hold_sinc = sin(pi * 50e3 / f_reset) / (pi * 50e3 / f_reset)
let reset_side = 2 * (kt / c_feedback) / f_reset * hold_sinc^2

* differential, through the filters and 1/R_S
* The two sides are independent, and the density is flat over the two 990 Hz bands.
let ktc_vdiff = 2 * (array_side + reset_side)
let ktc_psd = ktc_vdiff * ($lpf_gain / r_sense)^2
let ktc_density_pa = sqrt(ktc_psd) * 1e12
let ktc_band_na = sqrt(ktc_psd * 1980) * 1e9
let array_nv = sqrt(array_side) * 1e9
let reset_nv = sqrt(reset_side) * 1e9
echo "ktc_array_side_nv = $&array_nv"
echo "ktc_reset_side_nv = $&reset_nv"
echo "ktc_density_pa = $&ktc_density_pa"
echo "ktc_band_na = $&ktc_band_na"

* both together
let total_band_na = sqrt($in_band^2 + ktc_band_na^2)
echo "total_band_na = $&total_band_na"
.endc
.end
