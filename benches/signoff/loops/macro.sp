* Stivra loops in the whole macro: reference branch and driver common mode, broken at the core's gates

* The bench writes .param ofs_b0..ofs_b4 (the OFS code's bits) and idc for each case.
VDD vdd 0 {vdd}
VHI hi 0 {vdd}
VVREF vref_source 0 {vref}
RVREF vref_source vref 1k
VOFS0 ofs0 0 {vdd*ofs_b0}
VOFS1 ofs1 0 {vdd*ofs_b1}
VOFS2 ofs2 0 {vdd*ofs_b2}
VOFS3 ofs3 0 {vdd*ofs_b3}
VOFS4 ofs4 0 {vdd*ofs_b4}

* sequencer's lines held in the reset state: integrator in reset, every segment idle,
* powered, AMP 7; CLK low and EN high
XM vdd 0 vref 0 hi hi 0 ofs0 ofs1 ofs2 ofs3 ofs4 hi hi hi 0
+ 0 0 0 0 0 0 0 0 hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 0 hi hi hi hi hi hi hi hi
+ outp outn clk_lost fault stivra_analog

* DC input: lpf1's summing nodes take +idc and -idc, so both filters and the core carry
* the DC of a waveform peak
IDCP 0 xm.xlpf1.sump DC {idc}
IDCN 0 xm.xlpf1.sumn DC {-idc}

* bench load, body floating
RSP outp mid_p 200
RBP mid_p body 1k
CBP mid_p body 10n
RSN outn mid_n 200
RBN mid_n body 1k
CBN mid_n body 10n
RBODY body 0 1G

* loop of known gain, probed like the core: T = 500 / ((1 + jf/1 kHz) (1 + jf/1 MHz))
GKNOWN known_first 0 known_load 0 5m
RKNOWN1 known_first 0 200k
CKNOWN1 known_first 0 795.775p
EKNOWN1 known_buffer 0 known_first 0 1
RKNOWN2 known_buffer known_second 1k
CKNOWN2 known_second 0 159.155p
EKNOWN2 known_out 0 known_second 0 1
RKNOWNOUT known_out known_drive 10k
VPROBE_known known_load known_drive DC 0 AC 0
IPROBE_known 0 known_load DC 0 AC 0
RKNOWNLOAD known_load 0 10k

.options klu

.control
save v(outp) v(outn) v(known_load) i(vprobe_known)
save v(xm.xcore.pg_mirrors) i(v.xm.xcore.vprobe_ref)
save v(xm.xcore.gp_device) v(xm.xcore.gn_device) i(v.xm.xcore.vprobe_p) i(v.xm.xcore.vprobe_n)
set wr_singlescale
set wr_vecnames

op
let load_ua = 1e6 * (v(outp) - v(outn)) / 2400
echo "load_ua = $&load_ua"

* one run a probe: the reference break with the known loop beside it, then both driver
* gates in phase; each writes its load-side voltages and probe currents
alter @v.xm.xcore.vprobe_ref[acmag] = 1
alter @vprobe_known[acmag] = 1
ac dec 20 10k 100meg
alter @v.xm.xcore.vprobe_ref[acmag] = 0
alter @vprobe_known[acmag] = 0
let ref_v_re = real(v(xm.xcore.pg_mirrors))
let ref_v_im = imag(v(xm.xcore.pg_mirrors))
let ref_i_re = -real(i(v.xm.xcore.vprobe_ref))
let ref_i_im = -imag(i(v.xm.xcore.vprobe_ref))
let known_v_re = real(v(known_load))
let known_v_im = imag(v(known_load))
let known_i_re = -real(i(vprobe_known))
let known_i_im = -imag(i(vprobe_known))
wrdata reference_voltage.txt ref_v_re ref_v_im ref_i_re ref_i_im known_v_re known_v_im known_i_re known_i_im

alter @i.xm.xcore.iprobe_ref[acmag] = 1
alter @iprobe_known[acmag] = 1
ac dec 20 10k 100meg
alter @i.xm.xcore.iprobe_ref[acmag] = 0
alter @iprobe_known[acmag] = 0
let ref_v_re = real(v(xm.xcore.pg_mirrors))
let ref_v_im = imag(v(xm.xcore.pg_mirrors))
let ref_i_re = -real(i(v.xm.xcore.vprobe_ref))
let ref_i_im = -imag(i(v.xm.xcore.vprobe_ref))
let known_v_re = real(v(known_load))
let known_v_im = imag(v(known_load))
let known_i_re = -real(i(vprobe_known))
let known_i_im = -imag(i(vprobe_known))
wrdata reference_current.txt ref_v_re ref_v_im ref_i_re ref_i_im known_v_re known_v_im known_i_re known_i_im

alter @v.xm.xcore.vprobe_p[acmag] = 1
alter @v.xm.xcore.vprobe_n[acmag] = 1
ac dec 20 10k 100meg
alter @v.xm.xcore.vprobe_p[acmag] = 0
alter @v.xm.xcore.vprobe_n[acmag] = 0
let drv_v_re = real(v(xm.xcore.gp_device) + v(xm.xcore.gn_device)) / 2
let drv_v_im = imag(v(xm.xcore.gp_device) + v(xm.xcore.gn_device)) / 2
let drv_i_re = -real(i(v.xm.xcore.vprobe_p) + i(v.xm.xcore.vprobe_n)) / 2
let drv_i_im = -imag(i(v.xm.xcore.vprobe_p) + i(v.xm.xcore.vprobe_n)) / 2
wrdata driver_voltage.txt drv_v_re drv_v_im drv_i_re drv_i_im

alter @i.xm.xcore.iprobe_p[acmag] = 1
alter @i.xm.xcore.iprobe_n[acmag] = 1
ac dec 20 10k 100meg
let drv_v_re = real(v(xm.xcore.gp_device) + v(xm.xcore.gn_device)) / 2
let drv_v_im = imag(v(xm.xcore.gp_device) + v(xm.xcore.gn_device)) / 2
let drv_i_re = -real(i(v.xm.xcore.vprobe_p) + i(v.xm.xcore.vprobe_n)) / 2
let drv_i_im = -imag(i(v.xm.xcore.vprobe_p) + i(v.xm.xcore.vprobe_n)) / 2
wrdata driver_current.txt drv_v_re drv_v_im drv_i_re drv_i_im
.endc
.end
