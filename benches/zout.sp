Stivra output impedance at 50 kHz, each side in turn, bench load in place, body floating

* Each copy of the core takes an AC test current between one output and the body. With
* the body floating, the test current returns through the other side's load and both
* outputs of the core, so the core's differential impedance is what remains after the two
* loads are taken out, and each side's share is half of it. A common-mode loop carries
* no current in this condition.

VDD vdd 0 {vdd}
VPD pd 0 0
VHI hi 0 {vdd}

.subckt side_load out body
RS out mid 200
RB mid body 1k
CB mid body 10n
.ends

* test at OUTP
VREFP vref_src_p 0 {vref}
RVREFP vref_src_p vref_p 1k
IIBP ib_p 0 10u
ECMP cm_p 0 vcmd_p 0 1
RINPP cm_p inp_p 1k
RINNP cm_p inn_p 1k
XP vdd 0 vref_p ib_p pd inp_p inn_p vcmd_p hi hi hi hi 0 outp_p outn_p stivra_core
XLPP outp_p body_p side_load
XLNP outn_p body_p side_load
RBODYP body_p 0 1G
ITESTP body_p outp_p DC 0 AC 1

* test at OUTN
VREFN vref_src_n 0 {vref}
RVREFN vref_src_n vref_n 1k
IIBN ib_n 0 10u
ECMN cm_n 0 vcmd_n 0 1
RINPN cm_n inp_n 1k
RINNN cm_n inn_n 1k
XN vdd 0 vref_n ib_n pd inp_n inn_n vcmd_n hi hi hi hi 0 outp_n outn_n stivra_core
XLPN outp_n body_n side_load
XLNN outn_n body_n side_load
RBODYN body_n 0 1G
ITESTN body_n outn_n DC 0 AC 1

.control
save v(outp_p) v(body_p) v(outn_n) v(body_n)
ac lin 1 50k 50k
let s = 2 * pi * 50e3 * j(1)
let zload = 200 + 1 / (1 / 1000 + s * 10e-9)
let zmeas_p = v(outp_p) - v(body_p)
let zmeas_n = v(outn_n) - v(body_n)
let zcore_p = 1 / (1 / zmeas_p - 1 / zload) - zload
let zcore_n = 1 / (1 / zmeas_n - 1 / zload) - zload
let side_p = mag(zcore_p) / 2e6
let side_n = mag(zcore_n) / 2e6
let zout_min_mohm = side_p
if side_n < side_p
  let zout_min_mohm = side_n
end
echo "zout_p_mohm = $&side_p"
echo "zout_n_mohm = $&side_n"
echo "zout_min_mohm = $&zout_min_mohm"
.endc
.end
