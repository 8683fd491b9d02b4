Stivra bias start-up: supply ramps of 1 us and 1 ms and a pd step

.param tramp=1u
* Gear integration: the trapezoidal rule rings point to point on the diode loads at 50 ns steps
.option method=gear

* each case's own bias block sees the blocks' diodes: NMOS on the generator's sourcing
* output, PMOS on the sinking ones
.subckt load_diodes VDD IB1 IB2 IB3 IB4
XL1 IB1 IB1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL2 IB2 IB2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3 IB3 IB3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4 IB4 IB4 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* supply ramp
VDD1 vdd1 0 PWL(0 0 {tramp} {vdd})
VPD1 pd1 0 0
XB1 vdd1 0 pd1 a1 a2 a3 m1 stivra_bias
VM1 l1 m1 0
XLD1 vdd1 a1 a2 a3 l1 load_diodes

* pd falling with the supply up, through a gate's edge
VDD3 vdd3 0 {vdd}
VPD3 pd3 0 PWL(0 {vdd} 20u {vdd} 20.002u 0)
XB3 vdd3 0 pd3 c1 c2 c3 m3 stivra_bias
VM3 l3 m3 0
XLD3 vdd3 c1 c2 c3 l3 load_diodes

.control
save i(vm1) i(vm3)

* fast ramp and pd step
tran 20n 100u 0 50n
let fin1 = i(vm1)[length(i(vm1)) - 1]
let fin3 = i(vm3)[length(i(vm3)) - 1]
* t_start_us runs from the later of the ramp's end and the pd edge to the last exit from
* a 2% band around the settled current, clipped at zero
let dev1 = abs(i(vm1) - fin1) / abs(fin1) - 0.02
let dev3 = abs(i(vm3) - fin3) / abs(fin3) - 0.02
meas tran exit1 when dev1=0 cross=last
meas tran exit3 when dev3=0 cross=last
let t1 = (exit1 - 1u) * 1e6
let t3 = (exit3 - 20.002u) * 1e6
let t1 = (t1 + abs(t1)) / 2
let t3 = (t3 + abs(t3)) / 2
let ib1 = abs(fin1) * 1e6
let ib3 = abs(fin3) * 1e6
echo "t_start_us = $&t1"
echo "t_start_us = $&t3"
* A bias resting at a false point settles quickly too, so the settled current is printed.
echo "ib_settled_ua = $&ib1"
echo "ib_settled_ua = $&ib3"

* slow ramp
* It runs as a transient of its own. In the same circuit it held the constant-supply copy
* about 1% off its settled value until the ramp ended.
alterparam tramp=1m
reset
tran 20n 1.1m 0 100n
let fin2 = i(vm1)[length(i(vm1)) - 1]
let dev2 = abs(i(vm1) - fin2) / abs(fin2) - 0.02
meas tran exit2 when dev2=0 cross=last
let t2 = (exit2 - 1m) * 1e6
let t2 = (t2 + abs(t2)) / 2
let ib2 = abs(fin2) * 1e6
echo "t_start_us = $&t2"
echo "ib_settled_ua = $&ib2"
.endc
.end
